import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_in_both_directions_join_with_their_areas(tmp_path):
    done = run(CASES / "two_fingers.spice", tmp_path / "out.spice")
    assert done.returncode == 0, done.stderr
    merged = devices(tmp_path / "out.spice")
    assert sorted(merged) == ["X0", "X3", "X5"]
    terminals, params = merged["X0"]
    assert terminals == ["A", "G", "B", "VSS"]
    assert params["w"] == "1.2u" and params["m"] == "2" and "ng" not in params
    # X1 is drawn from B to A, so its source area lies on X0's drain side; each finger has the mean
    assert float(params["ad"]) == pytest.approx((0.2e-12 + 0.6e-12) / 2)
    assert float(params["as"]) == pytest.approx((0.4e-12 + 0.1e-12) / 2)
    assert float(params["pd"]) == pytest.approx((1e-6 + 6e-6) / 2)
    assert float(params["ps"]) == pytest.approx((3e-6 + 2e-6) / 2)
    assert merged["X3"][1]["l"] == "0.3u" and merged["X3"][1]["m"] == "1"
    assert merged["X5"][1]["w"] == "0.15u" and merged["X5"][1]["m"] == "1"


def test_dummy_goes_and_other_lines_stay(tmp_path):
    run(CASES / "two_fingers.spice", tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert "X2 " not in text
    assert "X4 A VSS cap_cmim w=4u l=4u" in text and "Cw0 A B 1.5e-15" in text
    assert re.search(r"4 fingers joined into 3 devices, 1 dummies dropped", text)


@pytest.mark.parametrize("case", ["continued", "joined"])
def test_lines_it_cannot_join_fail(tmp_path, case):
    done = run(CASES / f"{case}.spice", tmp_path / "out.spice")
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_value_fails(tmp_path):
    done = run(CASES / "garbled.spice", tmp_path / "out.spice")
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert done.returncode != 0
