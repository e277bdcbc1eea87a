import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blanking  # noqa: E402
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
BENCH_LINE = "xdut supply ground node enable flag top"


def listing(path=("xdut", "xinner")):
    circuits = blanking.subcircuits((CASES / "blanking_netlist.spice").read_text())
    return blanking.devices(circuits, BENCH_LINE, list(path))


# device listing

def test_devices_in_bench_names():
    assert listing() == [("xmpass", "node", "xdut.xinner.mid", "xdut.xinner.pass", "ground"),
                         ("xminv", "flag", "enable", "supply", "supply")]


def test_missing_instance_fails():
    with pytest.raises(measure.MeasureError):
        listing(("xdut", "xother"))


def test_port_count_mismatch_fails():
    circuits = blanking.subcircuits((CASES / "blanking_netlist.spice").read_text())
    with pytest.raises(measure.MeasureError):
        blanking.devices(circuits, "xdut supply ground node enable top", ["xdut", "xinner"])


def test_cell_without_devices_fails():
    circuits = blanking.subcircuits(".subckt empty a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(measure.MeasureError):
        blanking.devices(circuits, "xdut p q empty", ["xdut"])


# gate excess

def test_gate_excess_known_answer():
    # gate at 0.9 V, drain swinging to 2.5 V: 1.6 V against a 1.8 V supply
    terminals = {"xmpass": ([0.0, 2.5, 1.0], [0.9, 0.9, 0.9], [0.0, 0.4, 0.2], [0.0, 0.0, 0.0])}
    excess, device = blanking.gate_excess(terminals, 1.8)
    assert excess == pytest.approx(-0.2)
    assert device == "xmpass"


def test_gate_excess_picks_the_worst_in_either_order():
    mild = ([0.0, 0.0], [1.0, 1.0], [0.0, 0.0], [0.0, 0.0])
    harsh = ([-1.0, -1.0], [1.8, 1.8], [0.0, 0.0], [0.0, 0.0])
    for order in ({"mild": mild, "harsh": harsh}, {"harsh": harsh, "mild": mild}):
        excess, device = blanking.gate_excess(order, 1.8)
        assert excess == pytest.approx(1.0)
        assert device == "harsh"


def test_gate_excess_counts_a_gate_below_its_source():
    terminals = {"xmseries": ([0.0], [-0.5], [1.8], [0.0])}
    assert blanking.gate_excess(terminals, 1.8)[0] == pytest.approx(0.5)


def test_gate_excess_rejects_unequal_waveforms():
    with pytest.raises(measure.MeasureError):
        blanking.gate_excess({"xm": ([0.0, 1.0], [0.0], [0.0, 0.0], [0.0, 0.0])}, 1.8)


def test_gate_excess_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        blanking.gate_excess({}, 1.8)


# the function deck's own list

def test_function_deck_lists_every_gate_of_the_blanking_cell(tmp_path):
    xschemrc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert shutil.which("xschem"), "xschem is missing"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc), "--tcl",
                    "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path), "-N", "blanking.spice",
                    str(ROOT / "xschem" / "blanking.sch")], check=True, capture_output=True, timeout=120,
                   env={**os.environ, "HOME": str(home)})
    circuits = blanking.subcircuits((tmp_path / "blanking.spice").read_text(), (ROOT / "spice" / "bunzcd.spice").read_text())
    deck = (ROOT / "benches" / "function.sp").read_text()
    bench_line = next(line for line in deck.splitlines() if line.startswith("xdut "))
    wanted = {frozenset((gate, other)) for _, drain, gate, source, body in
              blanking.devices(circuits, bench_line, blanking.PATH) for other in (drain, source, body) if other != gate}
    listed = {frozenset(pair) for pair in re.findall(r"abs\(v\(([^)]+)\) - v\(([^)]+)\)\)", deck)}
    assert listed == wanted


# power-up ramp

def test_supply_ramp_rises_from_zero_and_holds():
    points = blanking.supply_ramp(1.62, 5e-6)
    assert points == [(0.0, 0.0), (blanking.RAMP, 1.62), (5e-6, 1.62)]


def test_supply_ramp_ending_inside_the_ramp_fails():
    with pytest.raises(measure.MeasureError):
        blanking.supply_ramp(1.8, blanking.RAMP / 2)
