"""Figures of a converter record written by the adc deck."""

import os

import numpy as np

from dunmerge import spectrum

FRAME_S = 25e-9
RECORD_FRAMES = 64
WARM_UP_FRAMES = 2
SIGNAL_BIN = 17
SIGNAL_HZ = SIGNAL_BIN / RECORD_FRAMES / FRAME_S

# Sampling instant in a frame and effective LSB at typical, for the ideal-quantiser test
# Both come from the CI adc run at typical on the extracted DAC: its sample_time_ns and lsb_mv.
SAMPLE_TIME_S = 8.82e-9
LSB_V = 30.1e-3

# Differential input amplitude of the adc deck, -0.5 dBFS of the smallest full scale
# (ff_hot, effective LSB 27.9 mV in the adc run on the extracted DAC), for the effective LSB
INPUT_AMPLITUDE_V = 0.84


def codes(folder, vdd):
    """Return the 64 recorded codes of a run folder."""
    return codes_from_file(os.path.join(folder, "adc_codes.txt"), vdd)


def codes_from_file(path, vdd):
    """Return the 64 recorded codes, checking that every frame strobed dvalid."""
    table = spectrum.read_table(path, 9)
    frames = table[:, 0].astype(int)
    wanted = list(range(WARM_UP_FRAMES, WARM_UP_FRAMES + RECORD_FRAMES))
    rows = [np.flatnonzero(frames == frame) for frame in wanted]
    if any(len(row) != 1 for row in rows):
        raise ValueError("adc_codes.txt does not hold each recorded frame once")
    table = table[[row[0] for row in rows]]
    if np.any(table[:, 8] < 0.8 * vdd):
        raise ValueError("dvalid was low when a code was read")
    levels = table[:, 2:8]
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise ValueError("an output pin sat between the rails when read")
    return spectrum.codes_from_levels(levels, vdd / 2)


def charges(folder):
    """Return {source: (volts, start, stop, charge at start, charge at stop)} of adc_charge.txt."""
    path = os.path.join(folder, "adc_charge.txt")
    names, table = spectrum.read_table(path, 6, labelled=True, comments=False)
    if sorted(names) != ["common", "reference", "supply"]:
        raise ValueError(f"{path}: expected supply, reference and common rows, got {names}")
    return dict(zip(names, table))


def power_mw(folder):
    """Return the analog power from the charge each source gave over whole frames."""
    table = np.array(list(charges(folder).values()))
    watts = spectrum.charge_power(volts=table[:, 0], start=table[:, 1], stop=table[:, 2],
                                  charge_start=table[:, 3], charge_stop=table[:, 4])
    return watts * 1e3


def power_split_mw(folder):
    """Return each source's share of the analog power, {supply, reference, common}."""
    split = {}
    for name, (volts, start, stop, charge_start, charge_stop) in charges(folder).items():
        split[name] = spectrum.charge_power([volts], [start], [stop],
                                            [charge_start], [charge_stop]) * 1e3
    return split


def reference_charge_c(folder):
    """Return the charge that Vref gave per conversion over the recorded whole frames."""
    _, start, stop, charge_start, charge_stop = charges(folder)["reference"]
    frames = (stop - start) / FRAME_S
    if stop <= start or abs(frames - round(frames)) > 1e-6:
        raise ValueError(f"charge window {start} s to {stop} s is not a whole number of frames")
    return (charge_stop - charge_start) / round(frames)


def preshift_gap_ps(folder):
    """Return the smallest gap from the sampler turning off to the first pre-shift move."""
    table = spectrum.read_table(os.path.join(folder, "adc_gap.txt"), 4)
    if len(table) != RECORD_FRAMES:
        raise ValueError(f"adc_gap.txt holds {len(table)} frames, not {RECORD_FRAMES}")
    frames, gate_n, gate_p, move = table.T
    start = frames * FRAME_S
    for name, times in (("NMOS gate", gate_n), ("PMOS gate", gate_p), ("pre-shift", move)):
        if np.any(times <= start) or np.any(times >= start + FRAME_S):
            raise ValueError(f"{name} crossing missing in a frame")
    off = np.maximum(gate_n, gate_p)
    return float(np.min(move - off) * 1e12), float(np.mean(off - start) * 1e9)


def frame_timing(folder):
    """Return the pre-shift's margin to cycle 1 and the vref droop at each comparison.

    Each row of adc_timing.txt holds a frame, its three comparator-clock rises, the vref
    droop at each and the time at which each DAC's pre-shift came within a quarter LSB of
    its value at cycle 1's rise.
    """
    table = spectrum.read_table(os.path.join(folder, "adc_timing.txt"), 9)
    frames = table[:, 0].astype(int)
    wanted = np.arange(WARM_UP_FRAMES, WARM_UP_FRAMES + RECORD_FRAMES)
    if len(frames) != RECORD_FRAMES or np.any(np.sort(frames) != wanted):
        raise ValueError("adc_timing.txt does not hold each recorded frame once")
    start = frames * FRAME_S
    rises = table[:, 1:4]
    droops = table[:, 4:7]
    settled = table[:, 7:9]

    # Check each comparison in its own period and each settling before cycle 1
    for cycle in range(3):
        offset = rises[:, cycle] - start
        if np.any(offset < (2 * cycle + 3.5) * FRAME_S / 10) or \
                np.any(offset > (2 * cycle + 4.5) * FRAME_S / 10):
            raise ValueError(f"cycle {cycle + 1}'s comparison is missing or out of its period")
    if np.any(settled <= start[:, None]) or np.any(settled >= rises[:, :1]):
        raise ValueError("a pre-shift did not settle before cycle 1's comparison")
    if not np.all(np.isfinite(droops)) or np.any(np.abs(droops) > 0.5):
        raise ValueError("a vref droop is missing or beyond 0.5 V")

    margin = rises[:, :1] - settled
    figures = {"preshift_margin_ns": float(np.min(margin) * 1e9),
               "vref_droop_mv": float(np.max(droops) * 1e3)}
    for cycle in range(3):
        figures[f"vref_droop_c{cycle + 1}_mv"] = float(np.max(droops[:, cycle]) * 1e3)
    return figures


def plates(folder):
    """Return each recorded frame's differential top plates 50 ps before its three comparisons.

    The result is a (64, 3, 2) array in volts: frame, cycle, then DAC1 and DAC2. The low
    comparator reads DAC1, the high one DAC2 and the middle one their sum.
    """
    table = spectrum.read_table(os.path.join(folder, "adc_plates.txt"), 7)
    frames = table[:, 0].astype(int)
    wanted = np.arange(WARM_UP_FRAMES, WARM_UP_FRAMES + RECORD_FRAMES)
    if len(frames) != RECORD_FRAMES or np.any(frames != wanted):
        raise ValueError("adc_plates.txt does not hold each recorded frame once, in order")
    values = table[:, 1:].reshape(RECORD_FRAMES, 3, 2)
    if np.any(np.abs(values) > 2.0):
        raise ValueError("a plate voltage is missing or beyond 2 V")
    return values


def figures(folder, vdd):
    """Return every figure of one adc run."""
    gap, sample_time = preshift_gap_ps(folder)
    recorded = codes(folder, vdd)
    clipped = np.flatnonzero((recorded == 0) | (recorded == 63))
    amplitude, _, _ = spectrum.sine_fit(recorded, SIGNAL_BIN, clipped)
    return {
        "sndr_db": spectrum.sndr_db(recorded, SIGNAL_BIN),
        "lsb_mv": INPUT_AMPLITUDE_V / amplitude * 1e3,
        "power_mw": power_mw(folder),
        **{f"power_{name}_mw": value for name, value in power_split_mw(folder).items()},
        "preshift_gap_ps": gap,
        "sample_time_ns": sample_time,
        **frame_timing(folder),
    }
