#!/usr/bin/env python3
"""Threshold bench: trim by the full sweep at 27 C and 1.8 V, then measure the threshold at the corner."""

import sys

import measure
import simulate

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
CODES = range(32)
NOMINAL = 0b01101


def deck(corner):
    lines = ["* bunzcd threshold: code sweep with the input shorted, then the threshold at every code",
             simulate.preamble(corner), simulate.detector(), simulate.switch_on_dc(), ".control", "set num_threads=1"]
    lines += simulate.trim_lines(TRIM_TEMP, TRIM_VDD, CODES)
    lines += [f"option temp={corner.temp}", simulate.set_supply(corner.vdd)]
    for code in CODES:
        lines += simulate.threshold_lines(code, corner.vdd, f"vth{code}")
    lines += ["dc voutput -0.12 0.12 1m", "let swlow = vecmin(v(sw))", "let swhigh = vecmax(v(sw))",
              'echo "sw_min_v = $&swlow"', 'echo "sw_max_v = $&swhigh"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = simulate.Corner()
    log = simulate.run(corner, "threshold", deck(corner))
    names = [f"flag{code}" for code in CODES] + [f"vth{code}" for code in CODES] + ["sw_min_v", "sw_max_v"]
    values = measure.figures(log, names)

    flags = [values[f"flag{code}"] > TRIM_VDD / 2 for code in CODES]
    code = measure.trim_code(flags)
    thresholds = [values[f"vth{code}"] for code in CODES]
    smallest, largest = measure.steps_lsb(thresholds)
    trimmed = thresholds[code if code is not None else 0]

    print(f"trim_code = {code if code is not None else 0}")
    print(f"trim_fail = {int(code is None or not any(flags))}")
    print(f"vth_trimmed_mv = {trimmed:.4f}")
    print(f"vth_untrimmed_mv = {thresholds[NOMINAL]:.4f}")
    print(f"vth_code0_mv = {thresholds[0]:.4f}")
    print(f"vth_code31_mv = {thresholds[31]:.4f}")
    print(f"trim_cover_mv = {measure.trim_cover(thresholds[0], thresholds[31]):.4f}")
    print(f"step_min_lsb = {smallest:.3f}")
    print(f"step_max_lsb = {largest:.3f}")
    print(f"sw_min_v = {values['sw_min_v']:.5f}")
    print(f"sw_max_v = {values['sw_max_v']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
