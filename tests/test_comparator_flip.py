from pathlib import Path

import pytest

from printed import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator" / "comparator_flip.py"
PERIOD = 62.5e-9
START = 1e-6


def write_table(path, offset, sense=1, cycles=64, span=8e-3, reset_every=16):
    lines = ["time v(clk) v(cmp_p) v(cmp_n) v(rst_top) v(force_diff) v(time_force)"]
    steps = 20
    decision = 0
    for n in range(int((START / PERIOD) + cycles + 3) * steps):
        time = n * PERIOD / steps
        phase = (n % steps) / steps
        clock = 1.2 if phase < 0.5 else 0.0
        ramp = min(max((time - START - PERIOD) / (cycles * PERIOD), 0.0), 1.0)
        force = -span + 2 * span * ramp
        cycle = int(time / PERIOD)
        reset = 1.2 if cycle % reset_every in (0, 1, 2) else 0.0
        if phase == 0.75:
            decision = 1 if sense * (offset - force) > 0 else 0
        lines.append(f"{time:.6e} {clock} {1.2 * (1 - decision)} {1.2 * decision} {reset} {force:.6e} {START:.6e}")
    path.write_text("\n".join(lines) + "\n")


def run(path):
    code, figures, _ = run_script(SCRIPT, path, only_figures=True)
    return code, figures


@pytest.mark.parametrize("offset", [1.3e-3, -2.1e-3, 6.4e-3])
def test_known_offset(tmp_path, offset):
    table = tmp_path / "flip.dat"
    write_table(table, offset)
    code, figures = run(table)
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=figures["flip_step_mv"])
    assert figures["flip_step_mv"] < 0.3


def test_reset_cycles_are_skipped(tmp_path):
    table = tmp_path / "flip.dat"
    write_table(table, 0.5e-3)
    _, figures = run(table)
    assert figures["flip_comparisons"] < 64 * 14 / 16 + 2


def test_reversed_sense_fails(tmp_path):
    table = tmp_path / "flip.dat"
    write_table(table, 1e-3, sense=-1)
    code, figures = run(table)
    assert code != 0 and "vos_mv" not in figures


def test_offset_beyond_the_ramp_fails(tmp_path):
    table = tmp_path / "flip.dat"
    write_table(table, 9e-3)
    code, figures = run(table)
    assert code != 0 and "vos_mv" not in figures


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "flip.dat"
    write_table(table, 1e-3)
    text = table.read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    table.write_text("\n".join(text) + "\n")
    code, figures = run(table)
    assert code != 0 and "vos_mv" not in figures


def test_missing_table_fails(tmp_path):
    code, figures = run(tmp_path / "absent.dat")
    assert code != 0 and "vos_mv" not in figures
