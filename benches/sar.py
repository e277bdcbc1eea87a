#!/usr/bin/env python3
"""Trim search bench: trim_sar in Icarus drives the transistors with the input shorted, then the full sweep."""

import subprocess

import measure
import simulate

PERIOD = 1e-6
SETTLE = 2
STEP = 10e-9
RESET_END = 2e-6
START = 3e-6
STOP = START + 6 * (SETTLE + 2) * PERIOD + 3e-6


def tester(vdd, offset=0):
    """The tester around trim_sar: clock, reset, start, settle count and offset, and the search in Icarus
    through bridges; it drives the trim sources vt4src to vt0src and reads zc."""
    settle = " ".join(f"settle{bit}" for bit in (3, 2, 1, 0))
    settle_sources = "\n".join(f"vsettle{bit} settle{bit} 0 dc {vdd if SETTLE >> bit & 1 else 0}" for bit in (3, 2, 1, 0))
    return f"""
* tester: 1 MHz clock, reset and start through kit buffers
vclock clocksrc 0 pulse(0 {vdd} {PERIOD / 2} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
vreset resetsrc 0 {simulate.pwl(simulate.pulse_points(vdd, [RESET_END]))}
vstart startsrc 0 {simulate.pwl(simulate.pulse_points(vdd, [START]))}
xclock vdd vss clocksrc clock logic_in
xreset vdd vss resetsrc reset_n logic_in
xstart vdd vss startsrc start logic_in
{settle_sources}
voffset offset 0 dc {vdd if offset else 0}

* trim logic in Icarus; one threshold for every bridge, so no edge passes through an unknown state
.model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model sarlogic d_cosim simulation="ivlng" sim_args=["trim_sar"]
abridgein [clock reset_n start zc {settle} offset] [dclock dreset dstart dzc ds3 ds2 ds1 ds0 doffset] tologic
asar [dclock dreset dstart dzc ds3 ds2 ds1 ds0 doffset] [dt4 dt3 dt2 dt1 dt0 ddone dfail] sarlogic
abridgeout [dt4 dt3 dt2 dt1 dt0 ddone dfail] [vt4src vt3src vt2src vt1src vt0src donesrc failsrc] fromlogic
"""


def search(corner):
    vdd = corner.vdd
    subprocess.run(["iverilog", "-g2012", "-o", str(corner.folder / "trim_sar"),
                    str(simulate.ROOT / "rtl" / "trim_sar.sv")], check=True)
    body = simulate.detector(trim_sources=False) + simulate.switch_on_dc() + tester(vdd)
    saved = [f"v(vt{bit}src)" for bit in (4, 3, 2, 1, 0)] + ["v(donesrc)", "v(failsrc)", "v(zc)", "v(sw)"]
    times, signals = simulate.transient(corner, "sar", body, STOP, saved, STEP)
    if signals[5][-1] < vdd / 2:
        raise measure.MeasureError("the search did not finish")
    code = sum(1 << bit for bit, wave in zip((4, 3, 2, 1, 0), signals[:5]) if wave[-1] > vdd / 2)
    return code, int(signals[6][-1] > vdd / 2), (min(signals[8]), max(signals[8]))


def sweep(corner):
    text = "\n".join(["* bunzcd full sweep at the corner", simulate.preamble(corner), simulate.detector(),
                      simulate.switch_on_dc(), ".control", "set num_threads=1",
                      *simulate.trim_lines(corner.temp, corner.vdd),
                      *simulate.threshold_lines(0b01101, corner.vdd, "vth"), ".endc", ".end"]) + "\n"
    values = measure.figures(simulate.run(corner, "sweep", text), simulate.FLAGS + ["vth"])
    code = simulate.swept_code(values, corner.vdd)
    return (0 if code is None else code), values["vth"]


def main():
    corner = simulate.Corner()
    found, failed, (lowest, highest) = search(corner)
    swept, untrimmed = sweep(corner)
    print(f"code_sar = {found}")
    print(f"code_sweep = {swept}")
    print(f"trim_fail = {failed}")
    print(f"vth_untrimmed_mv = {untrimmed:.4f}")
    print(f"sw_min_v = {lowest:.5f}")
    print(f"sw_max_v = {highest:.5f}")
    print(f"code_error_lsb = {abs(found - swept)}")


if __name__ == "__main__":
    simulate.main(main, "sar")
