import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_fails_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator" / "cmp_noise.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2


def test_fails_when_the_block_simulation_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator" / "cmp_noise.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert "block simulation failed" in result.stderr
