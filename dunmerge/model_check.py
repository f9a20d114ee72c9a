"""Model against the transistor record."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

from dunmerge import record, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "adc.sp")
NOISE_SEED = 1


def compose_deck(header, netlist, deck=DECK, root=ROOT):
    """Return the adc deck with the corner's header and cells in place of signoff's."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{deck}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])


def run_transistors(folder, header, netlist, vdd):
    """Simulate the adc record on transistors in folder and return its figures."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "adc.sp")
    with open(path, "w") as handle:
        handle.write(compose_deck(header, netlist))
    print(f"simulating the transistor record in {folder}", flush=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {folder}/run.log")
    figures = record.figures(folder, vdd)
    figures["reference_charge_c"] = record.reference_charge_c(folder)
    return figures


def run_model(measurements):
    """Convert the same record with the nominal model converter, noise on.

    The record enters as the samplers hold it in the characterisation, with their gain,
    delay and distortion.
    """
    from dunmerge import model

    converter = model.nominal_converter(measurements)
    codes = model.record_codes(converter, np.random.default_rng(NOISE_SEED))
    inputs = model.record_held(converter)
    return {
        "sndr_db": spectrum.sndr_db(codes, record.SIGNAL_BIN),
        "reference_charge_c": model.reference_charge(converter, inputs),
    }


def compare(transistors, modelled):
    """Return the SNDR difference in dB and the Vref charge difference in percent."""
    figures = (transistors["sndr_db"], modelled["sndr_db"], transistors["reference_charge_c"],
               modelled["reference_charge_c"])
    if not all(math.isfinite(value) for value in figures):
        raise ValueError(f"a compared figure is not finite: {figures}")
    if transistors["reference_charge_c"] <= 0:
        raise ValueError("the transistor record drew no charge from Vref")
    delta = abs(modelled["sndr_db"] - transistors["sndr_db"])
    charge = (100 * abs(modelled["reference_charge_c"] - transistors["reference_charge_c"])
              / transistors["reference_charge_c"])
    return delta, charge


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    # Characterise the blocks without mismatch, as the record runs
    from dunmerge import characterise

    print(f"characterising the blocks at {corner}, mismatch off", flush=True)
    measurements = characterise.characterise(os.path.join(options.folder, "blocks"),
                                             mismatch=False)

    # Simulate the record on transistors
    transistors = run_transistors(os.path.join(options.folder, "transistors"), header,
                                  netlist, vdd)

    # Convert the same record in the model
    modelled = run_model(measurements)
    delta, charge = compare(transistors, modelled)

    # Print the figures, with the CPU time of the record and of the block decks
    from dunmerge import bench_times

    record_cpu = bench_times.analysis_seconds(
        os.path.join(options.folder, "transistors", "run.log"))
    if record_cpu is not None:
        print(f"record_cpu_s = {record_cpu:.4g}")
    print(f"block_decks_cpu_s = {sum(characterise.CPU_SECONDS.values()):.4g}")
    print(f"transistor_sndr_db = {transistors['sndr_db']:.4g}")
    print(f"model_sndr_db = {modelled['sndr_db']:.4g}")
    print(f"sndr_delta_db = {delta:.4g}")
    print(f"transistor_reference_charge_pc = {transistors['reference_charge_c'] * 1e12:.4g}")
    print(f"model_reference_charge_pc = {modelled['reference_charge_c'] * 1e12:.4g}")
    print(f"charge_error_pct = {charge:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"model_check: {error}")
