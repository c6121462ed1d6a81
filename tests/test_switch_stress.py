import subprocess
import sys
from pathlib import Path

import pytest

from printed import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switches" / "switch_stress.py"
CASES = ROOT / "tests" / "cases" / "switch_stress"
NODES = ["vin", "sample", "rst_top", "vcm", "vdd", "xdut.plate", "xdut.top", "xdut.xs.gate", "xdut.xs.cap_top",
         "xdut.xr.gate"]
QUIET = {"vin": 0.1, "sample": 0.0, "rst_top": 0.0, "vcm": 0.75, "vdd": 1.2, "xdut.plate": 0.1, "xdut.top": 0.75,
         "xdut.xs.gate": 0.0, "xdut.xs.cap_top": 1.2, "xdut.xr.gate": 0.0}


def write_table(path, events, order=NODES):
    """events: {sample index: {node: value}}; every other sample holds the quiet levels."""
    rows = [" ".join(["time"] + [f"v({node})" for node in order])]
    for index in range(6):
        levels = dict(QUIET, **events.get(index, {}))
        rows.append(" ".join([f"{index * 1e-9:.6e}"] + [f"{levels[node]:.6e}" for node in order]))
    path.write_text("\n".join(rows) + "\n")


def run(table, netlist=CASES / "netlist.spice"):
    return run_script(SCRIPT, "--table", table, "--netlist", netlist)


def test_known_voltages(tmp_path):
    # reset switch: gate 2.0 V over a plate kicked to 0.1 V; sampling switch: gate 2.3 V over an input of 1.0 V
    table = tmp_path / "known.dat"
    write_table(table, {2: {"xdut.xr.gate": 2.0, "xdut.top": 0.1}, 4: {"xdut.xs.gate": 2.3, "vin": 1.0,
                                                                         "xdut.plate": 1.0}})
    code, figures, _ = run(table)
    assert code == 0
    assert figures["reset_switch_gate_v"] == pytest.approx(1.9)
    assert figures["sampling_switch_gate_v"] == pytest.approx(1.3)
    assert figures["reset_booster_gate_v"] == pytest.approx(2.0)
    assert figures["sampling_booster_gate_v"] == pytest.approx(1.2)
    assert figures["switch_stress_v"] == pytest.approx(2.0)
    assert figures["drain_source_v"] == pytest.approx(2.0)


def test_gate_below_its_plate_counts(tmp_path):
    table = tmp_path / "below.dat"
    write_table(table, {3: {"xdut.top": 1.6}})
    code, figures, _ = run(table)
    assert code == 0
    assert figures["reset_switch_gate_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_worst_device_in_either_order(tmp_path, first, second):
    table = tmp_path / "order.dat"
    write_table(table, {first: {"xdut.top": 1.7}, second: {"xdut.plate": -0.2, "vin": -0.2}})
    code, figures, text = run(table)
    assert code == 0
    assert figures["switch_stress_v"] == pytest.approx(1.7)
    assert figures["sampling_switch_gate_v"] == pytest.approx(0.2)
    assert f"worst: xdut.xr.xreset1, gate to drain, 1.7000 V at {first * 1e-3:.4f} us" in text


@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_worst_sample_in_either_order(tmp_path, first, second):
    table = tmp_path / "time.dat"
    write_table(table, {first: {"xdut.xs.gate": 1.5}, second: {"xdut.xs.gate": 1.8}})
    code, figures, _ = run(table)
    assert code == 0
    assert figures["sampling_switch_gate_v"] == pytest.approx(1.8 - 0.1)


def test_columns_in_another_order(tmp_path):
    table = tmp_path / "shuffled.dat"
    write_table(table, {2: {"xdut.top": 1.6}}, order=list(reversed(NODES)))
    code, figures, _ = run(table)
    assert code == 0
    assert figures["reset_switch_gate_v"] == pytest.approx(1.6)


def test_missing_node_fails(tmp_path):
    table = tmp_path / "short.dat"
    write_table(table, {}, order=[node for node in NODES if node != "xdut.xr.gate"])
    code, figures, _ = run(table)
    assert code != 0 and figures == {}


def test_garbled_table_fails():
    code, figures, _ = run(CASES / "garbled.dat")
    assert code != 0 and figures == {}


def test_missing_table_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.dat")
    assert code != 0 and figures == {}


def test_netlist_without_a_reset_block_fails(tmp_path):
    table = tmp_path / "known.dat"
    write_table(table, {})
    code, figures, _ = run(table, CASES / "no_reset.spice")
    assert code != 0 and figures == {}


def test_missing_netlist_fails(tmp_path):
    table = tmp_path / "known.dat"
    write_table(table, {})
    code, figures, _ = run(table, tmp_path / "absent.spice")
    assert code != 0 and figures == {}


def test_plate_extremes(tmp_path):
    table = tmp_path / "plates.dat"
    write_table(table, {1: {"xdut.top": 1.58}, 3: {"xdut.top": 0.12}})
    result = subprocess.run([sys.executable, str(SCRIPT), "--table", str(table), "--netlist",
                             str(CASES / "netlist.spice"), "--plates", "xdut.top"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "plate_max_v = 1.5800" in result.stdout
    assert "plate_min_v = 0.1200" in result.stdout


def test_block_missing_from_the_netlist_fails(tmp_path):
    table = tmp_path / "known.dat"
    write_table(table, {})
    result = subprocess.run([sys.executable, str(SCRIPT), "--table", str(table), "--netlist",
                             str(CASES / "netlist.spice"), "--blocks", "bootstrap_switch", "comparator"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and " = " not in result.stdout
