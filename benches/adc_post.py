#!/usr/bin/env python3
"""SNDR, power and pre-shift gap of the adc record."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from dunmerge import record  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = record.figures(folder, vdd)
    for name in ("sndr_db", "power_mw", "power_supply_mw", "power_reference_mw",
                 "power_common_mw", "preshift_gap_ps", "sample_time_ns", "lsb_mv",
                 "preshift_margin_ns", "vref_droop_mv", "vref_droop_c1_mv", "vref_droop_c2_mv",
                 "vref_droop_c3_mv"):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
