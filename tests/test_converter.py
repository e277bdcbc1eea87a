import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import converter  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARD = dict(zip(converter.PARAMETERS, (1.35, 0.03, 0.0, 7.1e-3, 23, 20e-9, -0.3, 0.3, 50, 5e-9, -0.9, 0.9, 6e8, 1e-9,
                                        8.2e-6, 0.12e-6, 1.7e-6, 7.5e-12)))


def bench_output(root, points, text=None, header=True):
    for corner, temp in points:
        folder = root / "spec" / "model" / f"{corner}_temp_{temp:.1f}"
        folder.mkdir(parents=True)
        body = (CASES / "converter_model.log").read_text() if text is None else text
        (folder / "command.log").write_text(body.replace("temp_c = 27", f"temp_c = {temp:g}"))
        if header:
            (folder / "header.spice").write_text("* tt\n")
    return root


# model bench output

def test_point_read_at_each_process_and_temperature(tmp_path):
    root = bench_output(tmp_path, [("tt", -40.0), ("ss_cold", 27.0), ("ss_cold", 85.0)])
    point = converter.bench_point(root, "ss", 85.0)
    assert point["ron_ohm"] == pytest.approx(3.8633)
    assert point["vdd_v"] == pytest.approx(1.8)
    assert point["card"]["offset"] == pytest.approx(0.5e-3)
    assert point["card"]["tau_wake"] == pytest.approx(1.7e-6)
    assert point["card"]["wake_charge"] == pytest.approx(7.5e-12)
    assert set(point["card"]) == set(converter.PARAMETERS)
    assert point["header"].name == "header.spice"
    assert converter.bench_point(root, "tt", -40.0)["delay_transistor_ns"] == pytest.approx(59.842)


def test_missing_point_or_header_fails(tmp_path):
    root = bench_output(tmp_path / "a", [("tt", -40.0), ("tt", 27.0)])
    with pytest.raises(converter.RecordError):
        converter.bench_point(root, "tt", 85.0)
    with pytest.raises(converter.RecordError):
        converter.bench_point(root, "ff", 27.0)
    root = bench_output(tmp_path / "b", [("tt", 27.0)], header=False)
    with pytest.raises(converter.RecordError):
        converter.bench_point(root, "tt", 27.0)


def test_point_at_another_temperature_fails(tmp_path):
    text = (CASES / "converter_model.log").read_text().replace("temp_c = 27", "temp_c = 85")
    folder = tmp_path / "spec" / "model" / "tt_temp_27.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "header.spice").write_text("* tt\n")
    with pytest.raises(converter.RecordError):
        converter.bench_point(tmp_path, "tt", 27.0)


def test_missing_or_garbled_parameter_fails(tmp_path):
    text = (CASES / "converter_model.log").read_text()
    broken = [("a", "param_tau_wake = 1.7e-06\n", "", measure.MeasureError),
              ("b", "param_a1 = 23", "param_a1 = 2x3", measure.MeasureError),
              ("c", "ron_ohm = 3.8633", "ron_ohm = nan", measure.MeasureError),
              ("d", "vdd_v = 1.8", "vdd_v = 0", converter.RecordError)]
    for folder, good, bad, error in broken:
        assert good in text
        with pytest.raises(error):
            converter.bench_point(bench_output(tmp_path / folder, [("tt", 27.0)], text.replace(good, bad)), "tt", 27.0)


# trim code and offset

def test_threshold_law_and_trim_code():
    assert converter.threshold(CARD, 0, 27.0) == pytest.approx(11.49e-3, rel=0.01)
    assert converter.threshold(CARD, 31, 27.0) < 0 < converter.threshold(CARD, 0, 27.0)
    assert converter.threshold(CARD, 0, 85.0) > converter.threshold(CARD, 0, -40.0)
    assert converter.trim_code(CARD) == 12
    assert converter.trim_code({**CARD, "offset": 1e-3}) == 14
    assert converter.trim_code({**CARD, "offset": -1e-3}) == 11
    with pytest.raises(converter.RecordError):
        converter.trim_code({**CARD, "offset": -0.05})
    with pytest.raises(converter.RecordError):
        converter.trim_code({**CARD, "offset": 0.05})


def test_offset_moves_one_code_up_and_saturates():
    assert converter.applied_code(12, 0) == 12
    assert converter.applied_code(12, 1) == 13
    assert converter.applied_code(31, 1) == 31
    assert converter.threshold(CARD, converter.applied_code(12, 1), 27.0) < converter.threshold(CARD, 12, 27.0)
    with pytest.raises(converter.RecordError):
        converter.applied_code(12, 2)


# delay cell

def test_cell_figures_add_the_idle_current_over_the_rest_of_the_cycle():
    text = "delay_s = 3.8e-06\nreturned_s = 3.3e-05\nactive_c = 1.6e-11\nidle_a = 1e-11\n"
    delay, charge = converter.cell_figures(text)
    assert delay == pytest.approx(3.8e-6)
    assert charge == pytest.approx(1.6e-11 + 1e-11 * (converter.PERIOD - converter.CELL_WINDOW))


def test_cell_figures_refuse_a_missing_a_garbled_or_an_unsettled_run():
    good = "delay_s = 3.8e-06\nreturned_s = 3.3e-05\nactive_c = 1.6e-11\nidle_a = 1e-11\n"
    with pytest.raises(measure.MeasureError):
        converter.cell_figures(good.replace("idle_a = 1e-11\n", ""))
    with pytest.raises(measure.MeasureError):
        converter.cell_figures(good.replace("delay_s = 3.8e-06", "delay_s = failed"))
    with pytest.raises(converter.RecordError):
        converter.cell_figures(good.replace("returned_s = 3.3e-05", "returned_s = 5.5e-05"))
    with pytest.raises(converter.RecordError):
        converter.cell_figures(good.replace("delay_s = 3.8e-06", "delay_s = -3.8e-06"))


# record table

def test_cycle_table_and_summary():
    summary = converter.summary(converter.cycle_table(CASES / "converter_table.txt", 3), 1.8)
    assert summary["reverse_pc"] == pytest.approx(20.0)
    assert summary["reverse_max_pc"] == pytest.approx(30.0)
    assert summary["undelivered_pc"] == pytest.approx(5.0 / 3)
    assert summary["undelivered_max_pc"] == pytest.approx(5.0)
    assert summary["delivered_nc"] == pytest.approx(16.0)
    assert summary["energy_nj"] == pytest.approx(16.0 * 2.5015)
    assert summary["forward_us"] == pytest.approx(3.5)
    assert summary["vout_end"] - summary["vout_start"] == pytest.approx(3e-3)


def test_supply_split_into_wake_delivery_and_disabled():
    summary = converter.summary(converter.cycle_table(CASES / "converter_table.txt", 3), 1.8)
    assert summary["wake_pc"] == pytest.approx(10.0)
    assert summary["sensing_pc"] == pytest.approx(100.0 / 3)
    assert summary["disabled_pc"] == pytest.approx(10.0)
    assert summary["supply_nj"] == pytest.approx(160.0 / 3 * 1.8e-3)
    assert converter.summary(converter.cycle_table(CASES / "converter_table.txt", 3), 0.9)["supply_nj"] == \
        pytest.approx(summary["supply_nj"] / 2)


def test_largest_cycle_in_either_order():
    table = converter.cycle_table(CASES / "converter_table.txt", 3)
    reordered = {**table, "reverse": list(reversed(table["reverse"]))}
    assert converter.summary(table, 1.8)["reverse_max_pc"] == pytest.approx(30.0)
    assert converter.summary(reordered, 1.8)["reverse_max_pc"] == pytest.approx(30.0)


def test_short_or_garbled_table_fails(tmp_path):
    lines = (CASES / "converter_table.txt").read_text().splitlines()
    with pytest.raises(converter.RecordError):
        converter.cycle_table(CASES / "converter_table.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("1.00000000e-02", "1.0000e-0x")] + lines[3:]))
    with pytest.raises(converter.RecordError):
        converter.cycle_table(garbled, 3)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join([lines[0].replace("v(supplied)", "v(sw1)")] + lines[1:]))
    with pytest.raises(converter.RecordError):
        converter.cycle_table(renamed, 3)
    with pytest.raises(converter.RecordError):
        converter.cycle_table(tmp_path / "missing.txt", 3)


# net energy, offset and aims

def test_net_energy_counts_each_supply_against_its_own_run():
    detector = {"energy_nj": 42.10, "supply_nj": 0.09}
    timer = {"energy_nj": 42.00, "supply_nj": 0.0}
    assert converter.net_energy(detector, timer, 0.03) == pytest.approx(0.04)
    assert converter.net_energy({**timer, "supply_nj": 0.09}, {**detector, "supply_nj": 0.0}, 0.03) == \
        pytest.approx(-0.16)


def test_offset_with_the_larger_net_in_either_order():
    assert converter.choose_offset({0: -0.14, 1: -0.09}) == 1
    assert converter.choose_offset({1: -0.14, 0: -0.09}) == 0
    with pytest.raises(converter.RecordError):
        converter.choose_offset({0: -0.14})


def test_misses_at_the_timer_point_and_elsewhere():
    rows = [{"process": "tt", "temp": 27.0, "net_nj": -0.05}, {"process": "ss", "temp": -40.0, "net_nj": 0.3}]
    assert converter.misses(rows) == []
    rows = [{"process": "tt", "temp": 27.0, "net_nj": -0.12}, {"process": "ff", "temp": 85.0, "net_nj": -0.01},
            {"process": "tt", "temp": 85.0, "net_nj": 0.0}]
    found = converter.misses(rows)
    assert len(found) == 2
    assert found[0].startswith("tt 27 °C") and "0.120" in found[0]
    assert found[1].startswith("ff 85 °C") and "0.010" in found[1]


def test_delay_error_picks_the_worst_in_either_order():
    early = {("tt", -40.0): {"delay_model_ns": 64.0, "delay_transistor_ns": 60.0},
             ("ff", 85.0): {"delay_model_ns": 30.0, "delay_transistor_ns": 60.0}}
    assert converter.worst_delay_error(early) == {"worst_point": "ff 85 °C", "worst_sense": "50 % sooner",
                                                  "worst_effect": "optimistic"}
    assert converter.worst_delay_error(dict(reversed(list(early.items()))))["worst_point"] == "ff 85 °C"
    late = {("ss", 27.0): {"delay_model_ns": 90.0, "delay_transistor_ns": 60.0}}
    assert converter.worst_delay_error(late)["worst_effect"] == "pessimistic"


# decks

def test_detector_and_timer_decks_fill_every_field(tmp_path):
    detector = converter.deck(CARD, 13, 3.9, 1.62, 27.0, tmp_path / "bunzcd.osdi", "run.txt")
    assert "nzcd vdd 0 sw1 0 en blank" in detector and "wake_charge=7.5e-12" in detector
    assert "vt0 trim0 0 dc 1.62" in detector and "vt1 trim1 0 dc 0" in detector
    assert "vdetector vdd 0 dc 1.62" in detector and "vreset" not in detector
    timer = converter.deck(CARD, 13, 3.9, 1.62, 27.0, tmp_path / "bunzcd.osdi", "run.txt", reset_time=3.6e-6)
    assert "nzcd vdd" not in timer and "vreset resetsrc 0 pulse(0 1.8 2.357e-05 1e-07 1e-07 1u" in timer
    cell = converter.cell_deck(tmp_path / "header.spice", 1.98)
    assert "vsupply vdd 0 dc 1.98" in cell and "val=0.99" in cell and "@" not in cell


def test_a_failed_simulation_fails_the_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        simulate.run_in(tmp_path, "broken", "* broken\nv1 a 0 1\nq1 a a 0 nomodel\n.control\nop\n.endc\n.end\n")
    log = simulate.run_in(tmp_path, "good", "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    assert measure.strict_figures(log, ["va"]) == {"va": 1.0}


def test_a_missing_vector_fails_the_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        simulate.run_in(tmp_path, "missing", "* missing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_document_names_its_command_every_point_and_its_misses():
    result = {"reverse_pc": 1.0, "undelivered_pc": 2.0, "energy_nj": 42.0, "supply_nj": 0.09, "wake_pc": 10.0,
              "sensing_pc": 30.0, "disabled_pc": 4.0}
    rows, points = [], {}
    for process in converter.CORNERS:
        for temp in converter.TEMPERATURES:
            rows.append({"process": process, "temp": temp, "vdd": 1.8, "code": 13, "detector": result, "timer": result,
                         "timer_supply_nj": 0.03, "timer_delay_us": 3.6, "timer_charge_pc": 16.0,
                         "net_nj": -0.2 if (process, temp) == ("ff", 85.0) else 0.1})
            points[(process, temp)] = {"card": CARD, "ron_ohm": 3.9, "delay_model_ns": 55.0,
                                       "delay_transistor_ns": 60.0}
    offsets = {offset: {"code": 12 + offset, "threshold_mv": 0.8 - offset, "detector": result, "net_nj": -0.1}
               for offset in converter.OFFSETS}
    context = {"command": "make converter", "bench_source": "The model bench ran as `signoff sim`.", "cycles": "1,000", "period_ms": 20,
               "on_time_us": 20, "dead_ns": 20, "gate_ns": 10, "blank_ns": 50, "wake_us": 2, "timer_point": "tt 27 °C",
               "offset": 1, "forward_us": 3.6, "points_run": "This record ran every point.", "supplies": "tt at 1.8 V", "loss_limit": 0.1,
               "max_step_ms": 1, "settle_range": "4.0 µs", "wake_range": "14.0", "vout_move_mv": 3.0,
               "worst_point": "tt 85 °C", "worst_sense": "9 % sooner", "worst_effect": "optimistic", "bench_rows": "- none"}
    text = converter.markdown(rows, offsets, points, context)
    assert text.splitlines()[0].startswith("<!-- Generated by model/converter.py (`make converter`)")
    assert text.count("| tt | ") == 6 and text.count("| ss | ") == 6 and text.count("| ff | ") == 6
    assert "- ff 85 °C: the detector loses 0.200 nJ" in text
    assert "−0.200" in text and "+0.100" in text


def test_supplies_named_once_a_process_and_a_second_supply_fails():
    points = {("tt", 27.0): {"vdd_v": 1.8}, ("tt", 85.0): {"vdd_v": 1.8}, ("ss", 27.0): {"vdd_v": 1.62}}
    assert converter.supplies_text(points) == ("tt at 1.8 V with typical passives, "
                                               "ss at 1.62 V with resistors and capacitors high")
    with pytest.raises(converter.RecordError):
        converter.supplies_text({**points, ("ss", 85.0): {"vdd_v": 1.8}})


def test_points_not_run_are_named():
    assert "did not run" not in converter.points_text(list(converter.CORNERS), list(converter.TEMPERATURES))
    text = converter.points_text(["tt"], [27.0])
    assert "ss −40 °C" in text and "not the whole record" in text


def test_bench_log_gives_the_command_and_the_rows(tmp_path):
    log = tmp_path / "model_bench.log"
    log.write_text("command: signoff sim signoff/bunzcd.toml model --corner tt\nmodel tt: delay_error_pct=8.8\n"
                   "row model_delay_agreement, met on the schematic: 8.8 % (at most 15) at tt\n")
    command, rows = converter.bench_log(log)
    assert command == "signoff sim signoff/bunzcd.toml model --corner tt"
    assert rows == ["row model_delay_agreement, met on the schematic: 8.8 % (at most 15) at tt"]
    log.write_text("model tt: delay_error_pct=8.8\n")
    assert converter.bench_log(log) == (None, [])
    assert converter.bench_log(tmp_path / "missing.log") == (None, [])
