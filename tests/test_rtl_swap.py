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


def simulate(folder, sources, arguments=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + [str(ROOT / source) for source in sources],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp"] + list(arguments), cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


SWAP = ["rtl/sar_ctrl.sv", "tests/rtl/tb_swap.sv"]
EARLIER = ["rtl/sar_ctrl.sv", "tests/cases/sar_ctrl_sixteen_cycle.sv", "tests/rtl/tb_corr2_low.sv"]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_swap")
    found = simulate(folder, SWAP)
    return found, (folder / "tb_swap_misses.txt").read_text().splitlines()


@pytest.fixture(scope="module")
def run_corr2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_swap_corr2")
    found = simulate(folder, SWAP, ["+corr2=1"])
    return found, (folder / "tb_swap_corr2_misses.txt").read_text().splitlines()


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


def test_two_lsb_mode_gives_both_roles_within_its_reach(run_corr2):
    found, misses = run_corr2
    assert found["checked"] == 6 * 7 * 81
    assert misses == []
    assert found["flagged"] == 0 and found["overlap_errors"] == 0


def test_two_lsb_mode_reaches_two_codes_and_saturates(run_corr2):
    # the 1.5-unit skew lies beyond the reach of 1 unit a half, so C' saturates there
    found, _ = run_corr2
    assert found["reach_two"] > 0 and found["saturated"] > 0


def test_corr2_low_repeats_the_sixteen_cycle_controller(tmp_path):
    found = simulate(tmp_path, EARLIER)
    assert found["mismatches"] == 0
    assert found["conversions"] > 1000 and found["compared"] > 2 * 20000


def test_the_comparison_with_the_sixteen_cycle_controller_sees_corr2(tmp_path):
    found = simulate(tmp_path, EARLIER, ["+corr2=1"])
    assert found["mismatches"] > 1000
