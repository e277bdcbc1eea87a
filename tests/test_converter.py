import math
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import converter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def bench_output(root, temps, text=None):
    for temp in temps:
        folder = root / "spec" / "model" / f"tt_temp_{temp:.1f}"
        folder.mkdir(parents=True)
        if text is None:
            shutil.copy(CASES / "converter_model.log", folder / "command.log")
        else:
            (folder / "command.log").write_text(text)
    return root


def test_parameters_read_at_each_temperature(tmp_path):
    root = bench_output(tmp_path, (-40.0, 27.0, 85.0))
    card, ron = converter.model_parameters(root, 85.0)
    assert ron == pytest.approx(3.8633)
    assert card["offset"] == pytest.approx(0.5e-3)
    assert card["tau1"] == pytest.approx(20e-9)
    assert set(card) == set(converter.PARAMETERS)


def test_bench_delays(tmp_path):
    root = bench_output(tmp_path, (27.0,))
    assert converter.bench_delays(root, 27.0) == (pytest.approx(61.0), pytest.approx(59.842))


def test_missing_temperature_fails(tmp_path):
    root = bench_output(tmp_path, (-40.0, 27.0))
    with pytest.raises(converter.RecordError):
        converter.model_parameters(root, 85.0)


def test_missing_or_garbled_parameter_fails(tmp_path):
    text = (CASES / "converter_model.log").read_text()
    with pytest.raises(converter.RecordError):
        converter.model_parameters(bench_output(tmp_path / "a", (27.0,), text.replace("param_a1 = 23\n", "")), 27.0)
    with pytest.raises(converter.RecordError):
        converter.model_parameters(bench_output(tmp_path / "b", (27.0,), text.replace("param_a1 = 23", "param_a1 = 2x3")), 27.0)
    with pytest.raises(converter.RecordError):
        converter.model_parameters(bench_output(tmp_path / "c", (27.0,), text.replace("ron_ohm = 3.8633", "ron_ohm = nan")), 27.0)


def test_threshold_law_and_trim_code():
    card = dict(zip(converter.PARAMETERS, (1.35, 0.03, 0.0, 7.1e-3, 23, 20e-9, -0.3, 0.3, 50, 5e-9, -0.9, 0.9, 1e-9,
                                            8.2e-6, 0.12e-6)))
    assert converter.threshold(card, 0, 27.0) == pytest.approx(11.49e-3, rel=0.01)
    assert converter.threshold(card, 31, 27.0) < 0 < converter.threshold(card, 0, 27.0)
    assert converter.threshold(card, 0, 85.0) > converter.threshold(card, 0, -40.0)
    assert converter.trim_code(card) == 12
    assert converter.trim_code({**card, "offset": 1e-3}) == 14
    assert converter.trim_code({**card, "offset": -1e-3}) == 11
    with pytest.raises(converter.RecordError):
        converter.trim_code({**card, "offset": -0.05})
    with pytest.raises(converter.RecordError):
        converter.trim_code({**card, "offset": 0.05})


def test_delay_ratios():
    ratios = converter.delay_ratios("delay_-40 = 3.6e-06\ndelay_27 = 4e-06\ndelay_85 = 4.4e-06\n")
    assert ratios == {-40.0: pytest.approx(0.9), 27.0: pytest.approx(1.0), 85.0: pytest.approx(1.1)}
    with pytest.raises(converter.RecordError):
        converter.delay_ratios("delay_-40 = 3.6e-06\ndelay_27 = 4e-06\n")
    with pytest.raises(converter.RecordError):
        converter.delay_ratios("delay_-40 = 3.6e-06\ndelay_27 = 4e-06\ndelay_85 = failed\n")


def test_cycle_table_and_summary():
    summary = converter.summary(converter.cycle_table(CASES / "converter_table.txt", 3))
    assert summary["reverse_pc"] == pytest.approx(20.0)
    assert summary["reverse_max_pc"] == pytest.approx(30.0)
    assert summary["undelivered_pc"] == pytest.approx(5.0 / 3)
    assert summary["undelivered_max_pc"] == pytest.approx(5.0)
    assert summary["delivered_nc"] == pytest.approx(16.0)
    assert summary["energy_nj"] == pytest.approx(16.0 * 2.5015)
    assert summary["forward_us"] == pytest.approx(3.5)
    assert summary["vout_end"] - summary["vout_start"] == pytest.approx(3e-3)


def test_largest_cycle_in_either_order(tmp_path):
    lines = (CASES / "converter_table.txt").read_text().splitlines()
    table = converter.cycle_table(CASES / "converter_table.txt", 3)
    assert max(table["reverse"]) == pytest.approx(0.03)
    reordered = {**table, "reverse": list(reversed(table["reverse"]))}
    assert converter.summary(reordered)["reverse_max_pc"] == pytest.approx(30.0)
    assert len(lines) == 5


def test_short_or_garbled_table_fails(tmp_path):
    lines = (CASES / "converter_table.txt").read_text().splitlines()
    with pytest.raises(converter.RecordError):
        converter.cycle_table(CASES / "converter_table.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("1.00000000e-02", "1.0000e-0x")] + lines[3:]))
    with pytest.raises(converter.RecordError):
        converter.cycle_table(garbled, 3)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join([lines[0].replace("v(reverse)", "v(sw1)")] + lines[1:]))
    with pytest.raises(converter.RecordError):
        converter.cycle_table(renamed, 3)
    with pytest.raises(converter.RecordError):
        converter.cycle_table(tmp_path / "missing.txt", 3)
    assert math.isfinite(converter.summary(converter.cycle_table(CASES / "converter_table.txt", 3))["energy_nj"])


def test_document_names_its_command_and_every_row():
    rows = [{"temp": temp, "mode": mode, "reverse_pc": 1.0, "undelivered_pc": 2.0, "delivered_nc": 16.0,
             "energy_nj": 40.0, "ron_ohm": 3.9} for temp in converter.TEMPERATURES for mode in ("detector", "timer")]
    context = {"command": "make converter", "cycles": 1000, "period_ms": 20, "on_time_us": 20, "dead_ns": 20,
               "gate_ns": 10, "blank_ns": 50, "code": 12, "forward_27": 3.6, "max_step_ms": 1,
               "ratios": {-40.0: 0.92, 27.0: 1.0, 85.0: 1.08}, "bench_rows": "- none", "vout_move_mv": 3.0,
               "delays": "| 27 | 57.2 | 59.8 |", "detector_worst": 3.0, "timer_worst": 3.0, "timer_shift_ns": 280,
               "worst_temp": 85.0, "worst_sense": "52 % sooner", "worst_effect": "optimistic"}
    text = converter.markdown(rows, context)
    assert text.splitlines()[0].startswith("<!-- Generated by model/converter.py (`make converter`)")
    assert text.count("| detector |") == 3 and text.count("| timer |") == 3
    assert "0.9200 at -40 C" in text and "(01100)" in text


def test_delay_error_picks_the_worst_in_either_order():
    early = {-40.0: (64.0, 60.0), 85.0: (30.0, 60.0)}
    late = {-40.0: (30.0, 60.0), 85.0: (100.0, 60.0)}
    assert converter.delay_error(early) == {"worst_temp": 85.0, "worst_sense": "50 % sooner", "worst_effect": "optimistic"}
    assert converter.delay_error(dict(reversed(list(early.items()))))["worst_temp"] == 85.0
    assert converter.delay_error(late)["worst_effect"] == "pessimistic"
    assert converter.delay_error({27.0: (90.0, 60.0)})["worst_effect"] == "pessimistic"
