import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from klayout_run import klayout

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CONFIG = ROOT / "signoff" / "cdac_half.toml"
TOPMETAL1 = (126, 0)
SHIFTS_NM = (50, -50)
LIMIT_UNITS = 0.05

# the schematic unit is 2.353 fF, so a smaller unit means the wiring was not extracted
LEAST_EXTRACTED_UNIT_FF = 2.5

SHIFT = """
import klayout.db as db

layout = db.Layout()
layout.read(source)
layer = layout.find_layer({layer}, {datatype})
moved = 0
if layer is not None:
    for cell in layout.each_cell():
        moved += cell.shapes(layer).size()
        cell.shapes(layer).transform(db.Trans(0, int(shift)))
layout.write(target)
print(f"moved {{moved}}")
"""


def shifted(gds, shift, folder):
    script = folder / "shift.py"
    script.write_text(SHIFT.format(layer=TOPMETAL1[0], datatype=TOPMETAL1[1]))
    target = folder / "cdac_half.gds"
    done = klayout(script, source=gds, target=target, shift=shift)
    assert done.returncode == 0, done.stdout + done.stderr
    assert int(re.search(r"^moved (\d+)$", done.stdout, re.M)[1]) > 0
    return target


def bank_sums(gds, folder):
    """Extract the layout as signoff does and run the bank_sums bench on that netlist at tt."""
    text = CONFIG.read_text()
    text, count = re.subn(r'^layout = ".*"$', f'layout = "{gds}"', text, flags=re.M)
    assert count == 1
    extraction = folder / "extraction.toml"
    extraction.write_text(text)
    extracted = folder / "extracted"
    done = subprocess.run(
        ["signoff", "extract", str(extraction), "cdac_half", "--to", str(extracted), "--out", str(folder / "extract")],
        cwd=ROOT, capture_output=True, text=True,
    )
    netlist = extracted / "cdac_half.spice"
    if done.returncode != 0 or not netlist.exists():
        return done.returncode or 1, {}

    deck = next(bench["deck"] for bench in tomllib.loads(text)["bench"] if bench["name"] == "bank_sums")
    bench = folder / "bank_sums.toml"
    bench.write_text(
        'include = "signoff/sar_adc.limits.toml"\n'
        f'name = "test_mask_shift_{folder.name}"\n'
        "[[cell]]\n"
        'name = "cdac_half"\n'
        f'schematic = "{netlist}"\n'
        "[[bench]]\n"
        'name = "bank_sums"\n'
        f'deck = "{deck}"\n'
    )
    done = subprocess.run(
        ["signoff", "sim", str(bench), "bank_sums", "--corner", "tt", "--out", str(folder / "out")],
        cwd=ROOT, capture_output=True, text=True,
    )
    log = folder / "out" / "spec" / "bank_sums" / "tt" / "run.log"
    figures = {}
    if log.exists():
        for name, value in re.findall(r"^(\w+) += ([-+0-9.eE]+)$", log.read_text(), re.M):
            figures[name] = float(value)
    return done.returncode, figures


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    target = tmp_path_factory.mktemp("drawn") / "cdac_half.gds"
    done = klayout(SCRIPTS / "draw_cdac_half.py", gds=target)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


@pytest.fixture(scope="module")
def runs(tmp_path_factory, drawn):
    folders = {shift: tmp_path_factory.mktemp(f"shift_{shift:+d}nm".replace("+", "up").replace("-", "down"))
               for shift in SHIFTS_NM}
    gds = {shift: shifted(drawn, shift, folder) for shift, folder in folders.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {shift: pool.submit(bank_sums, gds[shift], folders[shift]) for shift in SHIFTS_NM}
        return {shift: future.result() for shift, future in futures.items()}


@pytest.mark.parametrize("shift", SHIFTS_NM)
def test_topmetal1_shift_moves_both_banks_alike(runs, shift):
    code, figures = runs[shift]
    assert code == 0
    for name in ("sum_a_ff", "sum_b_ff", "unit_ff", "sum_diff_units"):
        assert name in figures, name
    print(f"topmetal1 {shift:+d} nm: sum A {figures['sum_a_ff']:.3f} fF, sum B {figures['sum_b_ff']:.3f} fF, "
          f"unit {figures['unit_ff']:.4f} fF, sum A - sum B {figures['sum_diff_units']:+.4f} unit")
    assert figures["unit_ff"] > LEAST_EXTRACTED_UNIT_FF
    assert abs(figures["sum_diff_units"]) < LIMIT_UNITS


def test_missing_layout_fails(tmp_path):
    code, figures = bank_sums(tmp_path / "absent.gds", tmp_path)
    assert code != 0
    assert "sum_diff_units" not in figures
