"""SKY130 model header for the project's own ngspice scripts."""

import os
import sys

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": 0, "rescap": "high"},
    "ss_hot": {"process": "ss", "vdd": 1.7, "temp": 85, "rescap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.9, "temp": 85, "rescap": "low"},
}

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


def combined_dir():
    """Return the kit's combined model folder, failing when the kit is missing."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no SKY130 combined models at {path}")
    return path


def header(corner="tt", mismatch=False, seed=1):
    """Return the model includes, options and corner parameters as deck lines."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    spec = CORNERS[corner]
    base = combined_dir()
    process = spec["process"]
    rescap = spec["rescap"]
    param_rc = "nom" if rescap == "typical" else rescap
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{param_rc}.spice",
        f".include {base}/continuous/parameters_cap_{param_rc}.spice",
    ]
    lines += [f".include {base}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']} vref=1.5 vcm=0.75",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
