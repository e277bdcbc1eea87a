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


# path resistance from the test copy against the bare copy

def test_resistance_known_answer():
    # 0.6 mV more drop for 1 uA more current
    assert blanking.resistance(2.0e-3, 1.4e-3, 3.0e-6, 2.0e-6) == pytest.approx(600.0)


def test_resistance_counts_only_the_test_current():
    # the same path with twice the frontend's current in both copies
    assert blanking.resistance(2.6e-3, 2.0e-3, 5.0e-6, 4.0e-6) == pytest.approx(600.0)


def test_resistance_with_the_copies_swapped_fails():
    with pytest.raises(measure.MeasureError):
        blanking.resistance(1.4e-3, 2.0e-3, 2.0e-6, 3.0e-6)


def test_resistance_with_the_drop_reversed_fails():
    with pytest.raises(measure.MeasureError):
        blanking.resistance(1.4e-3, 2.0e-3, 3.0e-6, 2.0e-6)


def test_resistance_without_a_test_current_fails():
    with pytest.raises(measure.MeasureError):
        blanking.resistance(2.0e-3, 1.4e-3, 2.0e-6, 2.0e-6)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "0.002"])
def test_resistance_of_a_garbled_reading_fails(garbled):
    with pytest.raises(measure.MeasureError):
        blanking.resistance(garbled, 1.4e-3, 3.0e-6, 2.0e-6)


def readings(sense_ohm, replica_ohm):
    values = {"sensedropbare": 1.3e-3, "replicadropbare": 1.2e-3, "sensecurrentbare": 2.0e-6,
              "replicacurrentbare": 2.1e-6, "sensecurrenttest": 3.1e-6, "replicacurrenttest": 3.0e-6}
    values["sensedroptest"] = 1.3e-3 + sense_ohm * 1.1e-6
    values["replicadroptest"] = 1.2e-3 + replica_ohm * 0.9e-6
    return values


def test_path_pair_keeps_sense_and_replica_apart():
    for sense, replica in ((630.0, 750.0), (750.0, 630.0)):
        assert blanking.path_pair(readings(sense, replica)) == pytest.approx((sense, replica))


def test_path_pair_with_a_reading_missing_fails():
    values = readings(630.0, 630.0)
    del values["replicacurrentbare"]
    with pytest.raises(measure.MeasureError):
        blanking.path_pair(values)


def test_readings_name_their_copy_and_side():
    vectors = dict(zip(blanking.READINGS, blanking.reading_vectors()))
    assert vectors["sensedroptest"] == "v(xtest.xs)-v(xtest.sw)"
    assert vectors["replicadropbare"] == "v(xbare.xr)-v(xbare.swgnd)"
    assert vectors["sensecurrentbare"] == "i(vswbare)"
    assert vectors["replicacurrenttest"] == "i(vgndtest)"
    assert len(vectors) == 8


def test_rig_sets_code_01101_and_leaves_the_bare_copy_without_a_test_current():
    text = blanking.rig_lines([(0.0, 1.8), (1.0, 1.8)], [(0.0, 1.8)], [(0.0, 0.0)], [(0.0, 0.2)])
    words = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert [words[f"vt{bit}"][4] for bit in range(5)] == ["1.8", "0", "1.8", "1.8", "0"]
    assert words["xtest"][4] == "testsrc"
    assert words["xbare"][4] == "0"
