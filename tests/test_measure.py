import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# crossings and delays

def ramp(start, stop, points=101):
    return [start + (stop - start) * index / (points - 1) for index in range(points)]


def test_crossing_of_a_ramp_is_exact():
    times = ramp(0.0, 100e-9)
    values = [t * 1e7 for t in times]  # 1 V at 100 ns
    assert measure.crossing(times, values, 0.9) == pytest.approx(90e-9, rel=1e-9)


def test_crossing_tells_rise_from_fall():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert measure.crossings(times, values, 1, "rise") == [0.5, 2.5]
    assert measure.crossings(times, values, 1, "fall") == [1.5, 3.5]


def test_delay_between_two_edges():
    times = ramp(0.0, 10.0, 1001)
    cause = [1.8 if t >= 2.0 else 0.0 for t in times]
    effect = [1.8 if t >= 5.0 else 0.0 for t in times]
    assert measure.delay(times, cause, 0.9, effect, 0.9) == pytest.approx(3.0, abs=0.02)


def test_delay_swapped_edge_is_caught():
    times = ramp(0.0, 10.0, 1001)
    cause = [1.8 if t >= 2.0 else 0.0 for t in times]
    falling = [0.0 if t >= 5.0 else 1.8 for t in times]
    with pytest.raises(measure.MeasureError):
        measure.delay(times, cause, 0.9, falling, 0.9, effect_edge="rise")
    assert measure.delay(times, cause, 0.9, falling, 0.9, effect_edge="fall") == pytest.approx(3.0, abs=0.02)


def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0, 0.1, 0.2], 0.9)


# averages

def test_average_of_a_square_wave():
    times = [0, 1, 1, 2, 2, 3, 3, 4]
    values = [2, 2, 0, 0, 2, 2, 0, 0]
    assert measure.average(times, values, 0, 4) == pytest.approx(1.0)
    assert measure.average(times, values, 0, 1) == pytest.approx(2.0)


def test_average_of_a_partial_window_of_a_ramp():
    times = ramp(0.0, 10.0)
    assert measure.average(times, times, 2.0, 4.0) == pytest.approx(3.0)


def test_average_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1, 2], [1, 1, 1], 1, 3)


# settling

def test_settle_time_of_an_exponential():
    times = ramp(0.0, 10.0, 10001)
    values = [1.0 - math.exp(-t) for t in times]
    # within 10 % once exp(-t) <= 0.1, at t = ln 10
    assert measure.settle_time(times, values, 1.0, 0.1, 0.0) == pytest.approx(math.log(10), abs=2e-3)


def test_settle_time_counts_from_the_start_given():
    times = ramp(0.0, 10.0, 10001)
    values = [1.0 - math.exp(-t) for t in times]
    assert measure.settle_time(times, values, 1.0, 0.1, 1.0) == pytest.approx(math.log(10) - 1.0, abs=2e-3)


def test_settle_time_ignores_a_pass_through_the_band():
    times = [0, 1, 2, 3, 4]
    values = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert measure.settle_time(times, values, 1.0, 0.1, 0.0) == 3


def test_a_dead_reference_never_settles():
    times = ramp(0.0, 10.0)
    assert measure.settle_time(times, [0.0] * len(times), 1.0, 0.1, 0.0) is None


# thresholds and trim

def test_threshold_from_a_sweep():
    sweep = ramp(-10.0, 10.0, 201)
    flag = [1.8 if v > 2.05 else 0.0 for v in sweep]
    assert measure.threshold(sweep, flag, 0.9) == pytest.approx(2.05, abs=0.1)


def test_trim_code_is_the_highest_low_flag():
    assert measure.trim_code([False] * 14 + [True] * 18) == 13
    assert measure.trim_code([True] * 32) is None
    assert measure.trim_code([False] * 32) == 31


def test_step_sizes_of_a_log_law():
    units = 0.03
    law = [1.4 * 25.9 * math.log((1 + 13 * units) / (1 + code * units)) for code in range(32)]
    smallest, largest = measure.steps_lsb(law)
    assert smallest == pytest.approx(0.73, abs=0.03)
    assert largest == pytest.approx(1.39, abs=0.03)
    assert smallest < largest


def test_steps_of_a_rising_law_fail():
    with pytest.raises(measure.MeasureError):
        measure.steps_lsb([float(code) for code in range(32)])


def test_trim_cover_in_both_orders():
    assert measure.trim_cover(12.0, -9.0) == 9.0
    assert measure.trim_cover(9.0, -12.0) == 9.0
    assert measure.trim_cover(-1.0, -12.0) == -1.0


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([3.5, -3.0]) == 3.5
    assert measure.worst([-3.0, 3.5]) == 3.5


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# reading simulator output

def test_figures_are_read():
    text = (CASES / "bench_output.log").read_text()
    assert measure.figures(text, ["vth_trimmed_mv", "trim_code"]) == {"vth_trimmed_mv": 0.412, "trim_code": 13.0}


def test_a_missing_figure_fails():
    text = (CASES / "bench_output.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.figures(text, ["vth_trimmed_mv", "delay_ns"])


def test_a_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("delay_ns = 1.2.3\n", ["delay_ns"])


def test_wrdata_table_is_read():
    axis, (first, second) = measure.table(CASES / "wrdata_two_columns.txt", 2)
    assert axis == [0.0, 1e-9, 2e-9, 3e-9]
    assert second[:2] == [1.8, 1.8] and second[2:] == [0.0, 0.0]


def test_a_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.table(CASES / "wrdata_garbled.txt", 2)


def test_a_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        measure.table(CASES / "no_such_file.txt", 2)


def test_mismatched_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0, 1], 0.5)


def test_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0, float("nan"), 2], 0.5)


# ripple

def test_value_at_a_moment_of_a_ramp():
    times = ramp(0.0, 4e-6, 401)
    values = [-3e-3 + 2e3 * t for t in times]  # 2 mV/us from -3 mV
    assert measure.value_at(times, values, 1.5e-6) == pytest.approx(0.0, abs=1e-9)
    assert measure.value_at(times, values, 2.505e-6) == pytest.approx(2.01e-3, rel=1e-6)


def test_value_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [0, 1, 2], 2.5)


def test_value_of_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [0, float("inf"), 2], 0.5)


def test_worst_shift_keeps_its_sign_in_both_orders():
    assert measure.worst_shift(0.4, [0.5, -0.3, 0.9]) == pytest.approx(-0.7)
    assert measure.worst_shift(0.4, [0.9, -0.3, 0.5]) == pytest.approx(-0.7)
    assert measure.worst_shift(0.4, [1.6, -0.3]) == pytest.approx(1.2)
    assert measure.worst_shift(0.4, [-0.3, 1.6]) == pytest.approx(1.2)


def test_worst_shift_without_levels_or_with_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_shift(0.4, [])
    with pytest.raises(measure.MeasureError):
        measure.worst_shift(float("nan"), [0.5])
    with pytest.raises(measure.MeasureError):
        measure.worst_shift(0.4, [0.5, None])


# model parameters

def test_thermal_voltage_at_room_temperature():
    assert measure.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert measure.thermal_voltage(-40) < measure.thermal_voltage(85)


def test_step_law_recovers_its_parameters():
    offset, slope, share, temp = 0.4e-3, 1.35, 0.03, 27
    vth = [measure.step_law_threshold(code, offset, slope, share, temp) for code in (0, 13, 31)]
    assert vth[0] == pytest.approx(12.3e-3, rel=0.05)
    fitted = measure.step_law(*vth, temp)
    assert fitted == pytest.approx((offset, slope, share), rel=1e-6)


def test_step_law_tells_a_larger_share_and_the_temperature():
    vth = [measure.step_law_threshold(code, 0.0, 1.2, 0.06, 85) for code in (0, 13, 31)]
    assert measure.step_law(*vth, 85) == pytest.approx((0.0, 1.2, 0.06), rel=1e-6)
    _, slope, _ = measure.step_law(*vth, 27)
    assert slope == pytest.approx(1.2 * 358.15 / 300.15, rel=1e-6)


def test_step_law_refuses_a_rising_threshold_or_a_linear_one():
    with pytest.raises(measure.MeasureError):
        measure.step_law(-12e-3, 0.0, 12e-3, 27)
    with pytest.raises(measure.MeasureError):
        measure.step_law(13e-3, 0.0, -18e-3, 27)
    with pytest.raises(measure.MeasureError):
        measure.step_law(float("nan"), 0.0, -12e-3, 27)


def test_low_frequency_delay_of_one_and_two_poles():
    frequencies = [10 ** (3 + index / 20) for index in range(141)]
    single = [-math.atan(2 * math.pi * f * 20e-9) for f in frequencies]
    assert measure.low_frequency_delay(frequencies, single) == pytest.approx(20e-9, rel=0.01)
    double = [-math.atan(2 * math.pi * f * 20e-9) - math.atan(2 * math.pi * f * 8e-9) for f in frequencies]
    assert measure.low_frequency_delay(frequencies, double) == pytest.approx(28e-9, rel=0.01)


def test_low_frequency_delay_refuses_a_lead_or_a_late_start():
    frequencies = [10 ** (3 + index / 20) for index in range(141)]
    with pytest.raises(measure.MeasureError):
        measure.low_frequency_delay(frequencies, [math.atan(2 * math.pi * f * 20e-9) for f in frequencies])
    with pytest.raises(measure.MeasureError):
        measure.low_frequency_delay(frequencies, [-math.pi / 2] * 141)


def test_peaking_of_a_pole_and_of_a_resonance():
    frequencies = [10 ** (3 + index / 20) for index in range(141)]
    pole = [23 / abs(1 + 2j * math.pi * f * 30e-9) for f in frequencies]
    assert measure.peaking(pole) == pytest.approx(1.0)
    natural = 2 * math.pi * 3e6
    resonance = [1 / abs(1 - (2 * math.pi * f / natural) ** 2 + 1j * (2 * math.pi * f / natural)) for f in frequencies]
    assert measure.peaking(resonance) == pytest.approx(2 / math.sqrt(3), rel=0.01)


def test_peaking_counts_a_rise_wherever_it_lies():
    assert measure.peaking([2.0, 1.0, 1.0]) == pytest.approx(1.0)
    assert measure.peaking([1.0, 2.0, 1.0]) == pytest.approx(2.0)
    assert measure.peaking([1.0, 1.0, 2.0]) == pytest.approx(2.0)


def test_peaking_refuses_garbled_magnitudes():
    for magnitudes in ([1.0], [], [1.0, float("nan")], [0.0, 1.0], [1.0, -0.5], [1.0, "2"]):
        with pytest.raises(measure.MeasureError):
            measure.peaking(magnitudes)


# strict reading of a record's figures

def test_strict_figures_read_names_and_a_prefix():
    text = "param_a1 = 22.5\nparam_tau1 = 3.1e-08\nron_ohm = 3.86\nother = 7\n"
    assert measure.strict_figures(text, ["ron_ohm"], prefix="param_") == {
        "param_a1": 22.5, "param_tau1": 3.1e-08, "ron_ohm": 3.86}


def test_strict_figures_refuse_a_repeat_a_nan_or_a_garbled_prefix_line():
    with pytest.raises(measure.MeasureError):
        measure.strict_figures("ron_ohm = 3.86\nron_ohm = 3.87\n", ["ron_ohm"])
    with pytest.raises(measure.MeasureError):
        measure.strict_figures("ron_ohm = nan\n", ["ron_ohm"])
    with pytest.raises(measure.MeasureError):
        measure.strict_figures("ron_ohm = 3.86\nparam_a1 = 2x3\n", ["ron_ohm"], prefix="param_")
    with pytest.raises(measure.MeasureError):
        measure.strict_figures("ron_ohm = 3.86\nparam_a1 = 1 2\n", ["ron_ohm"], prefix="param_")
    with pytest.raises(measure.MeasureError):
        measure.strict_figures("ron_ohm = 3.86\n", ["ron_ohm", "delay_ns"])


def test_strict_figures_leave_other_lines_alone():
    text = "note = failed\nron_ohm = 3.86\nron_ohm_b = inf\n"
    assert measure.strict_figures(text, ["ron_ohm"]) == {"ron_ohm": 3.86}
