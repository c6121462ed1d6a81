import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_bench.sh"
FAULT = ROOT / "tests" / "cases" / "faults" / "far_edge_bit.patch"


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
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    code, figures, failures = run(copy / "rtl" / "sar_ctrl.sv", tmp_path)
    assert code == 0
    assert figures["failures"] > 0 and len(failures) == figures["failures"]
    assert any("replica" in line and "both roles" in line for line in failures)
    for log in tmp_path.glob("*.log"):
        text = log.read_text()
        if "role_failures = " in text and "noisy" not in log.name:
            assert int(text.split("role_failures = ")[1].split()[0]) > 0, log.name


def test_missing_source_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.sv", tmp_path)
    assert code != 0 and "failures" not in figures


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module sar_ctrl (input logic CLK;\n")
    code, figures, _ = run(garbled, tmp_path)
    assert code != 0 and "failures" not in figures
