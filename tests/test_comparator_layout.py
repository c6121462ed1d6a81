import re
import shutil
import subprocess
from pathlib import Path

from klayout_run import klayout

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "faults" / "intn_track_to_edge.patch"
PORTS = ["CLK", "FAST", "INN", "INP", "OUTN", "OUTP", "VDD", "VSS"]


def facts(scripts, target):
    done = klayout(scripts / "draw_comparator.py", gds=target)
    assert done.returncode == 0 and "ERROR" not in done.stdout + done.stderr, done.stdout + done.stderr
    done = klayout(ROOT / "tests" / "comparator_layout_facts.py", gds=target)
    assert done.returncode == 0, done.stdout + done.stderr
    return dict(re.findall(r"(?m)^(\w+) (.*)$", done.stdout))


def test_every_port_is_labelled_on_metal(tmp_path):
    found = facts(ROOT / "scripts", tmp_path / "comparator.gds")
    assert found["cell"] == "comparator"
    assert found["labels"].split() == PORTS


def test_planted_track_adds_metal3_only(tmp_path):
    clean = facts(ROOT / "scripts", tmp_path / "clean.gds")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    planted = facts(tmp_path / "scripts", tmp_path / "planted.gds")
    # about 10 um of a 0.2 um wide track, in nm2
    assert 1.5e6 < int(planted["metal3"]) - int(clean["metal3"]) < 2.5e6
    assert planted["labels"] == clean["labels"]


def test_missing_layout_fails(tmp_path):
    done = klayout(ROOT / "tests" / "comparator_layout_facts.py", gds=tmp_path / "absent.gds")
    assert done.returncode != 0 or "ERROR" in done.stdout + done.stderr
    assert "labels" not in done.stdout
