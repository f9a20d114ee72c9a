"""d_cosim's Verilator shim, patched and as installed."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PATCHED_SHIM = os.path.join(ROOT, "build", "ngspice-src")
INSTALLED_SHIM = os.path.join(os.path.dirname(shutil.which("ngspice") or "/missing"),
                              "..", "share", "ngspice", "scripts", "src")

# First output's 50% point: input edge at 10.0005 ns, SPICE's step at the edge's corner
# 10.001 ns, the 10 ps input bridge, d_cosim's 320 ps and half the 100 ps output edge
FIRST_RISE_NS = 10.001 + 0.010 + 0.320 + 0.050
TOLERANCE_NS = 0.010


def build_pair(folder, shim):
    """Build the two-bit pass-through against a shim folder, returning the library."""
    folder.mkdir()
    if not os.path.isfile(os.path.join(shim, "verilator_shim.cpp")):
        raise FileNotFoundError(f"no shim in {shim}; run make logic first")
    shutil.copy(os.path.join(CASES, "cosim_pair.v"), folder / "cosim_pair.v")
    shim_path = os.path.abspath(shim)
    (folder / ".spiceinit").write_text(f"set sourcepath = ( {shim_path} $sourcepath )\n")
    print(f"building the pass-through against {shim}")
    subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "cosim_pair", "-Wno-fatal",
                    "cosim_pair.v"], cwd=folder, check=True, capture_output=True, text=True)
    depend = (folder / "cosim_pair_obj_dir" / "verilator_shim.d").read_text()
    assert shim_path in depend, "vlnggen compiled another shim"
    return folder / "cosim_pair.so"


def run_pair(folder, library, separation_ps, bridge_ps=10, step="100p"):
    """Run the two-input deck, returning ngspice's result and the rises in ns."""
    deck = open(os.path.join(CASES, "cosim_pair.sp")).read().format(
        separation_ps=separation_ps, bridge_ps=bridge_ps, library=library, step=step,
        second_start=f"{10 + separation_ps / 1000:.4f}n",
        second_end=f"{10.001 + separation_ps / 1000:.4f}n")
    path = folder / f"pair_{separation_ps}_{bridge_ps}_{step}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:])
    rises = {}
    for name in ("rise0", "rise1"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        rises[name] = float(match.group(1)) * 1e9 if match else None
    return result, rises


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    return folder, build_pair(folder / "patched", PATCHED_SHIM), \
        build_pair(folder / "installed", INSTALLED_SHIM)


@pytest.mark.parametrize("separation_ps", [3, 8, 40])
def test_patched_shim_passes_both_inputs(libraries, separation_ps):
    folder, patched, _ = libraries
    _, rises = run_pair(folder, patched, separation_ps)
    assert rises["rise0"] is not None and rises["rise1"] is not None
    assert abs(rises["rise1"] - FIRST_RISE_NS - separation_ps / 1000) < TOLERANCE_NS
    assert abs(rises["rise0"] - FIRST_RISE_NS) < TOLERANCE_NS


def test_installed_shim_loses_the_first_input(libraries):
    folder, _, installed = libraries
    _, rises = run_pair(folder, installed, 3)
    assert rises["rise1"] is not None
    assert rises["rise0"] is None


def test_installed_shim_passes_inputs_in_separate_timesteps(libraries):
    folder, _, installed = libraries
    _, rises = run_pair(folder, installed, 40)
    assert abs(rises["rise0"] - FIRST_RISE_NS) < TOLERANCE_NS
    assert abs(rises["rise1"] - FIRST_RISE_NS - 0.040) < TOLERANCE_NS


def test_patched_shim_fails_a_hold_past_its_limit(libraries):
    folder, patched, _ = libraries
    # A slow input bridge puts the input in a quiet stretch, where the next step is long
    result, rises = run_pair(folder, patched, 20, bridge_ps=600, step="500p")
    assert "longer than 2.5e-10 s" in result.stderr + result.stdout
    assert result.returncode != 0
    assert rises["rise0"] is None and rises["rise1"] is None


def test_missing_shim_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        build_pair(tmp_path / "none", str(tmp_path / "no_shim"))
