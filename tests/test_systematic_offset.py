from pathlib import Path

import pytest

from printed import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator" / "systematic_offset.py"
CASES = ROOT / "tests" / "cases" / "systematic_offset"


def write_log(path, fast, slow, fast_first=True):
    lines = [f"vos_fast_mv = {fast}", f"vos_slow_mv = {slow}"]
    path.write_text("\n".join(lines if fast_first else lines[::-1]) + "\n")
    return path


def test_known_log_gives_the_slow_magnitude():
    code, figures, _ = run_script(SCRIPT, CASES / "known.log", only_figures=True)
    assert code == 0
    assert figures == {"vos_max_mv": pytest.approx(0.1640625, rel=1e-6)}


@pytest.mark.parametrize("fast, slow", [(0.25, -0.125), (-0.125, 0.25), (-0.25, 0.125), (0.125, -0.25)])
@pytest.mark.parametrize("fast_first", [True, False])
def test_larger_magnitude_in_either_mode_and_order(tmp_path, fast, slow, fast_first):
    log = write_log(tmp_path / "run.log", fast, slow, fast_first)
    code, figures, _ = run_script(SCRIPT, log, only_figures=True)
    assert code == 0
    assert figures["vos_max_mv"] == pytest.approx(0.25, rel=1e-6)


def test_log_from_signoff_folder(tmp_path, monkeypatch):
    write_log(tmp_path / "run.log", 0.05, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run_script(SCRIPT, only_figures=True)
    assert code == 0
    assert figures["vos_max_mv"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("case", ["out_of_range.log", "garbled.log", "one_mode.log"])
def test_unusable_log_fails(case):
    code, figures, _ = run_script(SCRIPT, CASES / case)
    assert code != 0
    assert figures == {}


def test_missing_log_fails(tmp_path):
    code, figures, _ = run_script(SCRIPT, tmp_path / "absent.log")
    assert code != 0
    assert figures == {}


def test_mode_printed_twice_fails(tmp_path):
    log = write_log(tmp_path / "run.log", 0.1, 0.2)
    log.write_text(log.read_text() + "vos_slow_mv = 0.3\n")
    code, figures, _ = run_script(SCRIPT, log)
    assert code != 0
    assert figures == {}
