#!/usr/bin/env python3
"""Ramp bench: the drop rises from its forward peak through the trimmed threshold at 20 mV/us."""

import argparse

import measure
import simulate

SLOPE = 20e3  # V/s, 20 mV/us
OUTPUT = 1.0  # converter output while the low side conducts
BELOW = 30e-3  # forward peak below the threshold
START = 3e-6
DEAD = 20e-9
RELEASE = 150e-9


def ramp(corner, code, vth_mv, ron, forced=False, dut=None, setup=(), name="ramp", threshold_mv=None, slope=SLOPE,
         wake=None):
    """The drop from its forward peak, set from vth_mv and ron, up through the threshold at slope (V/s).

    The delay counts from the crossing of threshold_mv (vth_mv when None); dut and setup put another
    detector on the same stage; wake (s), when given, holds en low until that long before the release.
    Returns the figures in the order that they are printed."""
    vdd = corner.vdd
    threshold_mv = vth_mv if threshold_mv is None else threshold_mv

    # peak current from the high side's on time, slope from the measured on-resistance
    inductance = ron * OUTPUT / slope
    peak = (BELOW - vth_mv * 1e-3) / ron
    on_time = peak * inductance / (vdd - OUTPUT)
    off = START + on_time
    release = off + DEAD + RELEASE
    crossing_time = off + DEAD + BELOW / slope
    stop = crossing_time + 1.0e-6

    waves = {"vblank": simulate.pwl(simulate.pulse_points(vdd, [0.0, release]))}
    if wake is not None:
        waves["ven"] = simulate.pwl(simulate.pulse_points(vdd, [release - wake]))
    body = simulate.detector(code, waves=waves, dut=dut)
    body += simulate.switching(inductance, [(0, OUTPUT), (stop, OUTPUT)], [START, off], [off + DEAD], vdd)
    times, (sense, flag, blank, node) = simulate.transient(
        corner, name, body, stop, ["v(sw)-v(swgnd)", "v(zc)", "v(blank)", "v(sw)"], setup=setup)

    figures = {}
    released = measure.crossing(times, blank, vdd / 2, "fall", START)
    crossed = measure.crossing(times, sense, threshold_mv * 1e-3, "rise", released)
    if not forced:
        flagged = measure.crossing(times, flag, vdd / 2, "rise", released)
    else:
        # A forced code need not put the parked stage on the forward side, so zc may pulse at release.
        # The pulses are counted, and the delay is taken from the crossing with zc low there.
        if measure.value_at(times, flag, crossed) > vdd / 2:
            raise measure.MeasureError("zc is high when the drop crosses the threshold")
        flagged = measure.crossing(times, flag, vdd / 2, "rise", crossed)
        pulses = [moment for moment in measure.crossings(times, flag, vdd / 2, "rise", released) if moment < crossed]
        figures["release_pulses"] = len(pulses)
    # slope over the ramp's last stretch, clear of the release on a steep ramp
    span = BELOW / slope
    before = [(t, v) for t, v in zip(times, sense) if crossed - min(300e-9, 0.3 * span) <= t <= crossed - min(50e-9, 0.05 * span)]
    measured = (before[-1][1] - before[0][1]) / (before[-1][0] - before[0][0])

    figures["slope_mv_per_us"] = measured * 1e-3
    figures["peak_mv"] = min(v for t, v in zip(times, sense) if t > released) * 1e3
    figures["sw_min_v"] = min(node)
    figures["sw_max_v"] = max(node)
    figures["delay_ns"] = (flagged - crossed) * 1e9
    low = measure.crossing(times, flag, 0.1 * vdd, "rise", released)
    high = measure.crossing(times, flag, 0.9 * vdd, "rise", low)
    figures["rise_ns"] = (high - low) * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, choices=range(32), help="this trim code in place of the trimmed one")
    forced = parser.parse_args().code
    corner = simulate.Corner()
    code, vth_mv, ron, gain = simulate.threshold_at(corner, forced)
    figures = ramp(corner, code, vth_mv, ron, forced is not None)
    woken = ramp(corner, code, vth_mv, ron, forced is not None, name="ramp_woken", wake=simulate.WAKE_TIME)

    if "release_pulses" in figures:
        print(f"release_pulses = {figures['release_pulses']}")
    print(f"trim_code = {code}")
    print(f"vth_trimmed_mv = {vth_mv:.4f}")
    print(f"ron_ohm = {ron:.4f}")
    print(f"stage1_gain = {gain:.2f}")
    print(f"slope_mv_per_us = {figures['slope_mv_per_us']:.3f}")
    print(f"peak_mv = {figures['peak_mv']:.3f}")
    print(f"sw_min_v = {figures['sw_min_v']:.4f}")
    print(f"sw_max_v = {figures['sw_max_v']:.4f}")
    print(f"delay_ns = {figures['delay_ns']:.3f}")
    print(f"sw_min_woken_v = {woken['sw_min_v']:.4f}")
    print(f"sw_max_woken_v = {woken['sw_max_v']:.4f}")
    print(f"delay_woken_ns = {woken['delay_ns']:.3f}")


if __name__ == "__main__":
    simulate.main(main, "ramp")
