#!/usr/bin/env python3
"""Blanking bench: 2 us at the supply, body-diode conduction, then release above and below the threshold."""

import measure
import simulate

SLOPE = 20e3
HIGH_START, HIGH_STOP = 2e-6, 4e-6
DEAD = 20e-9
SETTLE = 300e-9  # current brought to its target while the switch is on and blanked
RELEASE = HIGH_STOP + DEAD + 460e-9
WINDOW = 1e-6
FORWARD = 1e-3  # inductor current when the high side opens, so the body diode conducts
DIODE = 0.65
CASES = {"above5": 5.0, "below1": -1.0, "below5": -5.0}

# T-switch, transmission gate and clamp: every pair of terminals of a device
SWITCH_NODES = ["sw", "swgnd", "xdut.xs", "xdut.xr", "xdut.xblanking.tee", "xdut.xblanking.on", "xdut.xblanking.off"]
TERMINALS = [("sw", "xdut.xblanking.on"), ("sw", "xdut.xblanking.tee"), ("xdut.xblanking.on", "xdut.xblanking.tee"),
             ("xdut.xblanking.tee", "xdut.xblanking.off"), ("xdut.xblanking.tee", "swgnd"),
             ("xdut.xs", "xdut.xblanking.tee"), ("xdut.xs", "xdut.xblanking.on"), ("xdut.xs", "xdut.xblanking.off"),
             ("xdut.xs", "xdut.xr"), ("xdut.xr", "xdut.xblanking.off")]


def case(corner, code, vth_mv, ron, name, overdrive_mv):
    vdd = corner.vdd
    inductance = ron * 1.0 / SLOPE
    target = (vth_mv + overdrive_mv) * 1e-3  # drop at release
    current = -target / ron  # forward current is positive

    # vout sets di/dt: up to FORWARD on the high side, down to the target on the low side, then held
    charging = vdd - FORWARD * inductance / (HIGH_STOP - HIGH_START)
    falling = ((FORWARD - current) * inductance - DIODE * DEAD) / (DEAD + SETTLE)
    turn_on = HIGH_STOP + DEAD
    vout = [(0, charging), (HIGH_STOP, charging), (HIGH_STOP + 2e-9, falling),
            (turn_on + SETTLE, falling), (turn_on + SETTLE + 2e-9, target), (RELEASE + WINDOW, target)]

    body = simulate.detector(code, waves={"vblank": simulate.pwl(simulate.pulse_points(vdd, [0.0, RELEASE]))})
    body += simulate.switching(inductance, vout, [HIGH_START, HIGH_STOP], [turn_on], vdd)
    saved = ["v(sw)-v(swgnd)", "v(zc)", "v(blank)"] + [f"v({node})" for node in SWITCH_NODES]
    times, (sense, flag, blank, *nodes) = simulate.transient(corner, name, body, RELEASE + WINDOW, saved)
    voltages = dict(zip(SWITCH_NODES, nodes))
    node = voltages["sw"]

    released = measure.crossing(times, blank, vdd / 2, "fall", HIGH_STOP)
    at_release = next(v for t, v in zip(times, sense) if t >= released)
    window = [(t, f) for t, f in zip(times, flag) if released <= t <= released + WINDOW]
    high_time = sum(t1 - t0 for (t0, f0), (t1, f1) in zip(window, window[1:]) if f0 > vdd / 2 and f1 > vdd / 2)
    rises = measure.crossings(times, flag, vdd / 2, "rise", released)
    across = max(max(abs(a - b) for a, b in zip(voltages[first], voltages[second])) for first, second in TERMINALS)
    return {
        "drop_mv": at_release * 1e3,
        "resolve_ns": (rises[0] - released) * 1e9 if rises else None,
        "high_ns": high_time * 1e9,
        "sw_min": min(node), "sw_max": max(node), "across": across,
    }


def main():
    corner = simulate.Corner()
    code, vth_mv, ron, _ = simulate.threshold_at(corner)
    results = {name: case(corner, code, vth_mv, ron, name, overdrive) for name, overdrive in CASES.items()}

    above = results["above5"]
    if above["resolve_ns"] is None:
        raise measure.MeasureError("the flag never rose after a release 5 mV above the threshold")
    print(f"trim_code = {code}")
    print(f"vth_trimmed_mv = {vth_mv:.4f}")
    for name, result in results.items():
        print(f"drop_{name}_mv = {result['drop_mv']:.3f}")
    print(f"sw_min_v = {min(r['sw_min'] for r in results.values()):.4f}")
    print(f"sw_max_v = {max(r['sw_max'] for r in results.values()):.4f}")
    print(f"switch_across_v = {max(r['across'] for r in results.values()):.4f}")
    print(f"resolve_ns = {above['resolve_ns']:.3f}")
    print(f"false_ns = {max(results['below1']['high_ns'], results['below5']['high_ns']):.3f}")


if __name__ == "__main__":
    simulate.main(main, "blanking")
