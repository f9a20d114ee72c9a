"""Run the converter at one corner and plot its spectrum."""

import argparse
import os
import subprocess
import sys

import numpy as np

from dunmerge import kit, record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def plot_spectrum(codes, path, title):
    """Write a small PNG of the record's spectrum in dBFS."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    length = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) / (length / 2)
    full_scale = 32.0
    level = 20 * np.log10(np.maximum(spectrum / full_scale, 1e-6))
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(np.arange(1, len(level)), np.maximum(level[1:], -80), basefmt=" ", bottom=-80)
    axes.set_xlabel("bin (fs/64)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-80, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--png", default=os.path.join(ROOT, "build", "adc_spectrum.png"))
    parser.add_argument("--plot-only", action="store_true",
                        help="plot the last run's record without simulating again")
    parser.add_argument("--run-folder", help="read the record from this run folder instead")
    arguments = parser.parse_args()

    # Simulate the adc bench
    if not arguments.plot_only:
        print(f"running the adc bench at {arguments.corner}", flush=True)
        command = ["signoff", "sim", "signoff/dunmerge.toml", "adc", "--corner",
                   arguments.corner]
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            sys.exit(f"signoff sim failed with exit code {result.returncode}")

    # Read the record and plot it
    folder = arguments.run_folder or os.path.join(ROOT, "build", "signoff", "dunmerge.sim.adc",
                                                  "spec", "adc", arguments.corner)
    vdd = kit.CORNERS[arguments.corner]["vdd"]
    figures = record.figures(folder, vdd)
    codes = record.codes(folder, vdd)
    title = (f"dunmerge, extracted DAC, {arguments.corner}: SNDR {figures['sndr_db']:.1f} dB, "
             f"{figures['power_mw']:.2f} mW")
    os.makedirs(os.path.dirname(arguments.png), exist_ok=True)
    plot_spectrum(codes.astype(float), arguments.png, title)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"spectrum written to {arguments.png}")


if __name__ == "__main__":
    main()
