import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

VDD = 1.8
EN = 1e-6
RUNNING = 8e-6


def record(tau, kick=0.0, kick_time=0.5e-6, asleep=0.0, stop=25e-6, points=5001):
    """A waking current that rises from asleep to RUNNING with one pole after en, plus a square kick."""
    times = [stop * index / (points - 1) for index in range(points)]
    enable = [VDD if t >= EN else 0.0 for t in times]
    waking = []
    for t in times:
        if t < EN:
            waking.append(asleep)
            continue
        current = asleep + (RUNNING - asleep) * (1 - math.exp(-(t - EN) / tau))
        waking.append(current + (kick / kick_time if t - EN < kick_time else 0.0))
    return times, waking, [RUNNING] * points, enable


def test_wake_up_of_one_pole():
    wake = model.wake_up(*record(1e-6), VDD)
    assert wake["tau_wake"] == pytest.approx(1e-6, rel=0.01)
    assert wake["settle"] == pytest.approx(1e-6 * math.log(10), rel=0.01)
    assert abs(wake["wake_charge"]) < 0.1e-12
    assert wake["woken"] == pytest.approx(RUNNING * (2e-6 - 1e-6 * (1 - math.exp(-2))), rel=0.01)


def test_wake_up_tells_a_slower_pole():
    assert model.wake_up(*record(2e-6), VDD)["tau_wake"] == pytest.approx(2e-6, rel=0.01)


def test_wake_charge_counts_a_kick_and_a_slow_start_with_their_signs():
    assert model.wake_up(*record(1e-6, kick=10e-12), VDD)["wake_charge"] == pytest.approx(10e-12, rel=0.02)
    assert model.wake_up(*record(1e-6, kick=-4e-12, kick_time=0.2e-6), VDD)["wake_charge"] == \
        pytest.approx(-4e-12, rel=0.02)


def test_wake_charge_starts_from_the_current_before_en():
    wake = model.wake_up(*record(1e-6, asleep=1e-6), VDD)
    tau = 1e-6 * math.log(7 / 0.8) / math.log(10)
    assert wake["tau_wake"] == pytest.approx(tau, rel=0.01)

    # the model's faster pole draws the difference early, and the wake charge gives it back
    assert wake["wake_charge"] == pytest.approx((RUNNING - 1e-6) * (tau - 1e-6), rel=0.05)


def test_a_detector_that_never_wakes_fails():
    times, waking, running, enable = record(1e-6)
    with pytest.raises(measure.MeasureError):
        model.wake_up(times, [0.5 * value for value in waking], running, enable, VDD)
    with pytest.raises(measure.MeasureError):
        model.wake_up(times, waking, running, [0.0] * len(times), VDD)
    with pytest.raises(measure.MeasureError):
        model.wake_up(times, waking[:-1], running, enable, VDD)


# sense inverter

TRIP = 0.46
SLEW = 10e6
STEP = 100e-9


def sense_record(rate, slew=SLEW, points=4001, stop=300e-9):
    """out rising through its trip point at slew (V/s) from STEP on, and outb falling as the model's sense node
    rises at rate (1/(V s)) from rest."""
    times = [stop * index / (points - 1) for index in range(points)]
    out = [TRIP + slew * (t - STEP) for t in times]
    outb = [VDD * math.exp(-rate * slew * max(t - STEP, 0.0) ** 2 / 2) for t in times]
    return times, out, outb


def test_sense_rate_of_the_model_law():
    assert model.sense_rate(*sense_record(6e8), TRIP, VDD, 50e-9) == pytest.approx(6e8, rel=0.01)
    assert model.sense_rate(*sense_record(3e8), TRIP, VDD, 50e-9) == pytest.approx(3e8, rel=0.01)


def test_sense_rate_holds_for_another_slew():
    assert model.sense_rate(*sense_record(6e8, slew=2e6), TRIP, VDD, 50e-9) == pytest.approx(6e8, rel=0.01)


def test_sense_rate_counts_only_the_overdrive_above_the_trip_point():
    times, out, outb = sense_record(6e8)
    shifted = [value + 0.1 for value in out]
    assert model.sense_rate(times, shifted, outb, TRIP + 0.1, VDD, 50e-9) == pytest.approx(6e8, rel=0.01)
    assert model.sense_rate(times, out, outb, TRIP - 0.1, VDD, 50e-9) < 0.5 * 6e8


def test_sense_rate_refuses_swapped_edges_and_an_inverter_not_at_rest():
    times, out, outb = sense_record(6e8)
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, out, [VDD - value for value in outb], TRIP, VDD, 50e-9)
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, [2 * TRIP - value for value in out], outb, TRIP, VDD, 50e-9)
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, out, [min(value, 0.5 * VDD) for value in outb], TRIP, VDD, 50e-9)


def test_sense_rate_refuses_an_outb_that_falls_before_out_trips():
    times, out, outb = sense_record(6e8)
    late = [TRIP + SLEW * (t - 2 * STEP) for t in times]
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, late, outb, TRIP, VDD, 50e-9)


def test_sense_rate_refuses_garbled_records():
    times, out, outb = sense_record(6e8)
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, out[:-1], outb, TRIP, VDD, 50e-9)
    with pytest.raises(measure.MeasureError):
        model.sense_rate(times, out[:2000] + [float("nan")] + out[2001:], outb, TRIP, VDD, 50e-9)


def test_step_codes_differ_in_bit_0_only():
    assert model.step_codes(12) == (12, 13)
    assert model.step_codes(13) == (12, 13)
    assert model.step_codes(0) == (0, 1)
    assert model.step_codes(31) == (30, 31)
