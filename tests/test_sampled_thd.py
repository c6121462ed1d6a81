import math
from pathlib import Path

import pytest

from printed import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switches" / "sampled_thd.py"
CASES = ROOT / "tests" / "cases" / "sampled_thd"
COUNT = 16
CYCLES = 7


def write_samples(path, harmonics, count=COUNT, amplitude=0.9, offset=0.02):
    """harmonics: {order: amplitude relative to the fundamental}."""
    rows = [" samples samples"]
    for index in range(count):
        phase = 2 * math.pi * CYCLES * index / count + 0.3
        value = offset + amplitude * math.sin(phase)
        for order, relative in harmonics.items():
            value += amplitude * relative * math.sin(order * phase)
        rows.append(f" {value:.10e} {value:.10e}")
    path.write_text("\n".join(rows) + "\n")


def run(table, *extra):
    return run_script(SCRIPT, "--table", table, *extra)


def test_known_second_harmonic(tmp_path):
    table = tmp_path / "second.dat"
    write_samples(table, {2: 1e-3})
    code, figures, text = run(table)
    assert code == 0
    assert figures["amplitude_v"] == pytest.approx(0.9, rel=1e-6)
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["largest_spur_dbc"] == pytest.approx(-60.0, abs=0.01)
    # the second harmonic of bin 7 of 16 folds to bin 2
    assert "bin 2 of 8" in text


@pytest.mark.parametrize("larger, smaller", [(2, 3), (3, 2)])
def test_largest_spur_in_either_order(tmp_path, larger, smaller):
    table = tmp_path / "two.dat"
    write_samples(table, {larger: 2e-3, smaller: 1e-3})
    code, figures, _ = run(table)
    assert code == 0
    assert figures["largest_spur_dbc"] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(4e-6 + 1e-6), abs=0.01)


def test_offset_is_not_distortion(tmp_path):
    table = tmp_path / "clean.dat"
    write_samples(table, {}, offset=0.3)
    code, figures, _ = run(table)
    assert code == 0
    assert figures["thd_dbc"] < -200


def test_wrong_count_fails(tmp_path):
    table = tmp_path / "short.dat"
    write_samples(table, {}, count=15)
    code, figures, _ = run(table)
    assert code != 0 and figures == {}


def test_incoherent_period_count_fails(tmp_path):
    table = tmp_path / "clean.dat"
    write_samples(table, {})
    code, figures, _ = run(table, "--cycles", "8")
    assert code != 0 and figures == {}


def test_garbled_table_fails():
    code, figures, _ = run(CASES / "garbled.dat", "--count", "2", "--cycles", "1")
    assert code != 0 and figures == {}


def test_missing_table_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.dat")
    assert code != 0 and figures == {}
