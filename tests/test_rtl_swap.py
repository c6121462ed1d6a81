import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN_MISSES = ROOT / "tests" / "cases" / "tb_swap_known_misses.txt"


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = int(value)
    return found


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("tb_swap")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"),
                    str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "tests" / "rtl" / "tb_swap.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    misses = (folder / "tb_swap_misses.txt").read_text().splitlines()
    return figures(result.stdout), misses


def test_every_conversion_was_checked(run):
    found, _ = run
    assert found["checked"] == 6 * 7 * 81


def test_no_overlap_of_sampling_and_drivers(run):
    found, _ = run
    assert found["overlap_errors"] == 0


def test_swapped_role_acts(run):
    found, _ = run
    assert found["corrected"] > 0


def test_misses_are_the_listed_ones(run):
    # the listed misses all come from the 0.8-unit skew, beyond the one-lsb correction
    _, misses = run
    known = KNOWN_MISSES.read_text().splitlines()
    assert misses == known
    assert all(line.startswith("skew5 ") for line in known)
