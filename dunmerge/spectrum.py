"""Spectrum and power of a converter record."""

import math

import numpy as np


def read_table(path, columns, labelled=False, comments=True):
    """Read a whitespace table of numbers with a fixed column count, failing on anything else.

    A labelled table has a name in its first field, which counts as a column, and the
    names come back with the table.
    """
    names = []
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or (comments and text.startswith("#")):
                continue
            fields = text.split()
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} fields, got {len(fields)}")
            if labelled:
                names.append(fields.pop(0))
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return (names, table) if labelled else table


def sndr_db(record, signal_bin):
    """Return the SNDR of a coherent record, from an unwindowed FFT without DC."""
    record = np.asarray(record, dtype=float)
    length = len(record)
    if length < 8 or length % 2:
        raise ValueError(f"record of {length} points is too short or odd")
    if not 0 < signal_bin < length // 2:
        raise ValueError(f"signal bin {signal_bin} is not inside (0, {length // 2})")
    if math.gcd(signal_bin, length) != 1:
        raise ValueError(f"signal bin {signal_bin} shares a factor with {length} points")
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:length // 2] *= 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def codes_from_levels(levels, threshold):
    """Turn pin voltages (one row a sample, MSB first) into offset-binary codes."""
    levels = np.asarray(levels, dtype=float)
    bits = levels > threshold
    weights = 1 << np.arange(levels.shape[1] - 1, -1, -1)
    return bits.astype(int) @ weights


def charge_power(volts, start, stop, charge_start, charge_stop):
    """Return the mean power of sources from the charge each gave between two times."""
    volts, start, stop = (np.asarray(x, dtype=float) for x in (volts, start, stop))
    charge = np.asarray(charge_stop, dtype=float) - np.asarray(charge_start, dtype=float)
    duration = stop - start
    if np.any(duration <= 0):
        raise ValueError("a charge window does not move forward in time")
    return float(np.sum(volts * charge / duration))


def sine_fit(record, signal_bin, skip=()):
    """Fit a coherent sine by least squares, returning amplitude, phase in radians and offset."""
    record = np.asarray(record, dtype=float)
    n = np.arange(len(record))
    keep = np.ones(len(record), dtype=bool)
    keep[list(skip)] = False
    if keep.sum() < 4:
        raise ValueError("too few points left to fit a sine")
    angle = 2 * np.pi * signal_bin * n / len(record)
    basis = np.vstack([np.sin(angle), np.cos(angle), np.ones(len(record))]).T
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis[keep], record[keep], rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)
