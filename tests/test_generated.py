import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_dac_half_is_the_generated_one(tmp_path):
    target = tmp_path / "cdac_half.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_cdac_half.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "circuits" / "cdac_half.spice").read_text()


def test_every_unit_is_its_own_instance():
    text = (ROOT / "circuits" / "cdac_half.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("XC") and "DUMMY" not in line]
    assert len(units) == 512
    assert not any(" m=" in line.lower() for line in text.splitlines())
