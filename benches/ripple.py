#!/usr/bin/env python3
"""Ripple bench: the trimmed threshold on a slow ramp of the drop, with and without ripple on the supply."""

import measure
import simulate

RIPPLE = 50e-3  # V peak, 100 mV peak to peak, the stricter reading of 50 mV
FREQUENCY = 1e6
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
SLOPE = 2e3  # V/s, the function bench's slow ramp
OUTPUT = 1.0
BELOW = 4e-3  # drop held below the threshold before the ramp
HOLD = 2e-6
AFTER = 1.5e-6
CHECK = 0.5e-6

def body(code, ron, vth_mv, phase=None):
    """Low side on throughout; the drop is held below the threshold, then the inductor current decays.

    The ripple sits on the supply source, so it reaches the pin through the deck's 1 ohm."""
    supply = "dc {vsup}"
    if phase is not None:
        supply += f" sin({{vsup}} {RIPPLE:g} {FREQUENCY:g} 0 0 {phase:.4f})"

    # output level that holds the drop BELOW under the threshold, then the ramp's output
    inductance = ron * OUTPUT / SLOPE
    start = vth_mv * 1e-3 - BELOW
    held = start * (0.1 + ron) / ron
    vout = [(0, held), (HOLD, held), (HOLD + 2e-9, OUTPUT), (HOLD + 1, OUTPUT)]
    return simulate.detector(code, supply=supply) + simulate.switch_on_dc(f"{inductance:.6g}", 0.1, simulate.pwl(vout))


def trip(corner, name, text, stop):
    """Time of the first rise of zc, the drop then (mV), and the record."""
    saved = ["v(sw)-v(swgnd)", "v(zc)", "v(sw)", "v(vdd)"]
    times, (sense, flag, node, supply) = simulate.transient(corner, name, text, stop, saved)
    threshold = corner.vdd / 2
    if measure.value_at(times, flag, CHECK) > threshold:
        raise measure.MeasureError(f"{name}: zc is already high {CHECK * 1e6:g} us into the run")
    flagged = measure.crossing(times, flag, threshold, "rise", CHECK)
    record = {"sense": sense, "node": node, "supply": supply, "times": times}
    return flagged, measure.value_at(times, sense, flagged) * 1e3, record


def main():
    corner = simulate.Corner()
    code, vth_mv, ron, _ = simulate.threshold_at(corner)
    stop = HOLD + (BELOW + 1e-3) / SLOPE + AFTER

    # reference ramp without ripple
    moment, reference, record = trip(corner, "plain", body(code, ron, vth_mv), stop)
    times, sense = record["times"], record["sense"]
    slope = (measure.value_at(times, sense, moment - 0.2e-6) - measure.value_at(times, sense, HOLD + 0.3e-6)) \
        / (moment - 0.5e-6 - HOLD)
    lowest, highest = min(record["node"]), max(record["node"])

    # the ripple's phase at the reference trip, stepped over one period
    levels, pin = {}, []
    for phase in PHASES:
        start = (phase - 360.0 * FREQUENCY * moment) % 360.0
        _, level, record = trip(corner, f"phase{phase:03d}", body(code, ron, vth_mv, start), stop)
        levels[phase] = level
        supply = [v for t, v in zip(record["times"], record["supply"]) if t > CHECK]
        pin.append(max(supply) - min(supply))
        lowest, highest = min(lowest, *record["node"]), max(highest, *record["node"])

    signed = measure.worst_shift(reference, list(levels.values()))
    print(f"trim_code = {code}")
    print(f"vth_trimmed_mv = {vth_mv:.4f}")
    print(f"vth_ramp_mv = {reference:.4f}")
    print(f"slope_mv_per_us = {slope * 1e-3:.4f}")
    print(f"ripple_pin_mv = {min(pin) * 1e3:.2f}")
    for phase, level in levels.items():
        print(f"shift_phase{phase:03d}_mv = {level - reference:.4f}")
    print(f"sw_min_v = {lowest:.5f}")
    print(f"sw_max_v = {highest:.5f}")
    print(f"shift_signed_mv = {signed:.4f}")
    print(f"shift_mv = {abs(signed):.4f}")


if __name__ == "__main__":
    simulate.main(main, "ripple")
