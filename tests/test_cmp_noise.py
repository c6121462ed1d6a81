import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cmp_noise  # noqa: E402


def test_reads_the_block_figures():
    text = "vcm_v = 0.748\ncmp_integration_ns = 5.114239\ncmp_noise_mv = 0.1611372\nblocks_cpu_s = 4.0\n"
    figures = cmp_noise.read_figures(text)
    assert figures["cmp_noise_mv"] == 0.1611372
    assert figures["cmp_integration_ns"] == 5.114239


def test_garbled_figure_fails():
    try:
        cmp_noise.read_figures("cmp_noise_mv = nan-ish\n")
    except ValueError:
        return
    raise AssertionError("a garbled figure was read")


def test_fails_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_noise.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2


def test_fails_when_the_block_simulation_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_noise.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert "block simulation failed" in result.stderr
