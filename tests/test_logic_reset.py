import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic_reset.sh"
PATCH = ROOT / "tests" / "cases" / "reset_keeps_flag.patch"


def run(rtl, folder):
    result = subprocess.run([str(SCRIPT), str(rtl)], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_controller_resets_every_output(tmp_path):
    code, figures = run(ROOT / "rtl" / "sar_ctrl.sv", tmp_path)
    assert code == 0
    assert figures == {"reset_checks": 5, "not_parked": 0, "unknown_outputs": 0}


def test_an_output_left_out_of_reset_is_counted(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    code, figures = run(copy / "rtl" / "sar_ctrl.sv", tmp_path)
    assert code == 0
    assert figures["unknown_outputs"] >= 1


def test_missing_source_fails(tmp_path):
    code, figures = run(tmp_path / "absent.sv", tmp_path)
    assert code != 0 and "unknown_outputs" not in figures


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module sar_ctrl (input logic CLK;\n")
    code, figures = run(garbled, tmp_path)
    assert code != 0 and "unknown_outputs" not in figures
