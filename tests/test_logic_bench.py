import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic_bench.sh"
FAULTS = ROOT / "tests" / "cases" / "faults"
ONE_LSB_RUNS = ["nominal", "seed1", "seed2", "seed3", "skew_a", "skew_a_reversed", "skew_b", "skew_p", "noisy1",
                "noisy2"]


def patched(fault, folder):
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=copy, check=True, capture_output=True)
    return copy / "rtl" / "sar_ctrl.sv"


def count(folder, label, name):
    text = (folder / f"{label}.log").read_text()
    return int(text.split(f"{label} {name} = ")[1].split()[0])


def run(rtl, folder):
    result = subprocess.run([str(SCRIPT), str(rtl)], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})
    figures = {}
    failures = []
    for line in result.stdout.splitlines():
        if line.startswith("failure "):
            failures.append(line)
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures, failures


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_far_edge_fault_is_caught_both_ways(tmp_path):
    code, figures, failures = run(patched("far_edge_bit.patch", tmp_path), tmp_path)
    assert code == 0
    assert figures["failures"] > 0 and len(failures) == figures["failures"]
    assert any("replica" in line and "both roles" in line for line in failures)
    for log in tmp_path.glob("*.log"):
        text = log.read_text()
        if "role_failures = " in text and "noisy" not in log.name:
            assert int(text.split("role_failures = ")[1].split()[0]) > 0, log.name


def test_extra_edge_fault_is_caught_in_corr2_runs_only(tmp_path):
    code, figures, failures = run(patched("extra_edge_off_by_one.patch", tmp_path), tmp_path)
    assert code == 0
    assert figures["failures"] > 0 and len(failures) == figures["failures"]
    assert all(" corr2 1" in line for line in failures)
    for label in ONE_LSB_RUNS:
        assert count(tmp_path, label, "failures") == 0, label
    for label in ["p_a8_plus_1_5", "p_a8_minus_1_5", "a8_plus_1_5", "a8_minus_1_5"]:
        assert count(tmp_path, label, "role_failures") > 0, label
        assert count(tmp_path, label, "plate_failures") > 0, label


def test_missing_source_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.sv", tmp_path)
    assert code != 0 and "failures" not in figures


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module sar_ctrl (input logic CLK;\n")
    code, figures, _ = run(garbled, tmp_path)
    assert code != 0 and "failures" not in figures
