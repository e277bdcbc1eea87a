#!/usr/bin/env python3
"""Threshold bench: trim by the full sweep at 27 C and 1.8 V, then measure the threshold at the corner.

One deck a run, so that a mismatch sample keeps the same devices through trim and measurement. A run
without a seed, below 27 C and at 1.8 V or above measures the threshold at all 32 codes for the step
sizes; every other run measures it at the trimmed code, the trimmed code plus one (the search's offset),
the untrimmed code and the two ends."""

import measure
import simulate

CODES = range(32)
NOMINAL = 0b01101


def deck(corner, every_code):
    codes = CODES if every_code else (0, NOMINAL, 31)
    lines = ["* bunzcd threshold: code sweep with the input shorted, then thresholds at the corner",
             simulate.preamble(corner), simulate.detector(), simulate.switch_on_dc(), ".control", "set num_threads=1"]
    lines += simulate.trimmed_lines(corner)
    lines += simulate.threshold_lines(None, corner.vdd, "vthtrim")
    lines += simulate.offset_code_lines(corner.vdd)
    lines += simulate.threshold_lines(None, corner.vdd, "vthoffset")
    for code in codes:
        lines += simulate.threshold_lines(code, corner.vdd, f"vth{code}")
    lines += ["dc voutput -0.12 0.12 4m", "let swlow = vecmin(v(sw))", "let swhigh = vecmax(v(sw))",
              'echo "sw_min_v = $&swlow"', 'echo "sw_max_v = $&swhigh"', ".endc", ".end"]
    return "\n".join(lines) + "\n", codes


def main():
    corner = simulate.Corner()
    # The step sweep is the bench's longest part. The supply barely moves the steps, and the cold end
    # spreads them most at every process, so the sweep runs there alone.
    every_code = not corner.seed and corner.vdd >= simulate.TRIM_VDD and corner.temp < simulate.TRIM_TEMP
    text, codes = deck(corner, every_code)
    log = simulate.run(corner, "threshold", text)
    names = simulate.FLAGS + [f"vth{code}" for code in codes] + ["tcode", "tfound", "vthtrim", "ocode", "vthoffset", "sw_min_v", "sw_max_v"]
    values = measure.figures(log, names)

    code = simulate.swept_code(values, simulate.TRIM_VDD)
    if (code or 0) != values["tcode"] or (code is not None) != bool(values["tfound"]):
        raise measure.MeasureError(f"the deck trimmed to {values['tcode']:g}, the flags give {code}")
    if values["ocode"] != min((code or 0) + 1, 31):
        raise measure.MeasureError(f"the offset code is {values['ocode']:g} at trimmed code {code or 0}")

    print(f"trim_code = {code or 0}")
    print(f"trim_fail = {int(code is None)}")
    print(f"vth_trimmed_mv = {values['vthtrim']:.4f}")
    print(f"offset_code = {values['ocode']:g}")
    print(f"vth_offset_mv = {values['vthoffset']:.4f}")
    print(f"vth_untrimmed_mv = {values[f'vth{NOMINAL}']:.4f}")
    print(f"vth_code0_mv = {values['vth0']:.4f}")
    print(f"vth_code31_mv = {values['vth31']:.4f}")
    print(f"trim_cover_mv = {measure.trim_cover(values['vth0'], values['vth31']):.4f}")
    if every_code:
        smallest, largest = measure.steps_lsb([values[f"vth{code}"] for code in CODES])
        print(f"step_min_lsb = {smallest:.3f}")
        print(f"step_max_lsb = {largest:.3f}")
    print(f"sw_min_v = {values['sw_min_v']:.5f}")
    print(f"sw_max_v = {values['sw_max_v']:.5f}")


if __name__ == "__main__":
    simulate.main(main, "threshold")
