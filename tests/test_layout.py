import re
import shutil
import subprocess
from pathlib import Path

from klayout_run import klayout

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "faults" / "b8_centre_feed.patch"

# metal3, via3, metal4, via4 and metal5 carry the feeds, which are drawn mirrored in the right halves
FEED_LAYERS = ["30/0", "49/0", "50/0", "66/0", "67/0"]


def draw(scripts, target):
    done = klayout(scripts / "draw_cdac_half.py", gds=target)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def turned(gds):
    return klayout(ROOT / "tests" / "turned_layout.py", gds=gds)


def test_drawn_half_is_its_own_turned_image_with_right_halves_mirrored_back(tmp_path):
    done = turned(draw(ROOT / "scripts", tmp_path / "cdac_half.gds"))
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert not [line for line in lines if line.startswith(("asymmetric", "labels"))]
    assert {line for line in lines if line.startswith("mirrored")} == {f"mirrored {layer}" for layer in FEED_LAYERS}
    assert int(re.search(r"^checked (\d+) shapes$", done.stdout, re.M)[1]) > 5000


def test_drawn_units_are_the_schematic_units(tmp_path):
    done = turned(draw(ROOT / "scripts", tmp_path / "cdac_half.gds"))
    units = int(re.search(r"^mim units (\d+)$", done.stdout, re.M)[1])
    schematic = (ROOT / "circuits" / "cdac_half.spice").read_text()
    assert units == len(re.findall(r"^XC\w+ .* cap_cmim ", schematic, re.M)) == 612


def test_planted_feed_is_found(tmp_path):
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    done = turned(draw(tmp_path / "scripts", tmp_path / "cdac_half.gds"))
    assert "asymmetric 50/0" in done.stdout.splitlines()


def test_missing_layout_fails(tmp_path):
    done = turned(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "checked" not in done.stdout
