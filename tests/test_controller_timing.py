import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "controller" / "controller_timing.inc"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches" / "controller"))
from controller_drive import DriveError, read_params as read_include  # noqa: E402


def controller_edges(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"),
                    str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "tests" / "rtl" / "tb_timing.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "timeout" not in result.stdout
    edges = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            edges[name] = float(value)
    return edges


def differences(include, controller):
    wrong = {name: (value, controller.get(name)) for name, value in include.items()
             if controller.get(name) is None or abs(controller[name] - value) > 1e-6}
    missing = sorted(set(controller) - set(include))
    return wrong, missing


@pytest.fixture(scope="module")
def controller(tmp_path_factory):
    return controller_edges(tmp_path_factory.mktemp("timing"))


def test_include_follows_the_controller(controller):
    wrong, missing = differences(read_include(INCLUDE), controller)
    assert wrong == {} and missing == []


def test_a_late_edge_is_found(controller, tmp_path):
    late = tmp_path / "late.inc"
    late.write_text(INCLUDE.read_text().replace(".param edge_rst_top_fall=2.5", ".param edge_rst_top_fall=3.5"))
    wrong, _ = differences(read_include(late), controller)
    assert wrong == {"edge_rst_top_fall": (3.5, 2.5)}


def test_a_dropped_edge_is_found(controller, tmp_path):
    short = tmp_path / "short.inc"
    short.write_text(INCLUDE.read_text().replace(".param edge_sample_fall=3\n", ""))
    _, missing = differences(read_include(short), controller)
    assert missing == ["edge_sample_fall"]


def test_garbled_include_fails():
    with pytest.raises(DriveError):
        read_include(CASES / "controller_timing_garbled.inc")


def test_missing_include_fails(tmp_path):
    with pytest.raises(DriveError):
        read_include(tmp_path / "absent.inc")
