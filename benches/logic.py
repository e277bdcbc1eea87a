#!/usr/bin/env python3
"""Trim logic bench: trim_sar in Icarus around the model with the input shorted, checked against the
model's own code sweep at each model offset and both trim offsets, and the reset test."""

import subprocess

import measure
import simulate
import sar
from model import compile_model
from sar import STEP, STOP

RTL = simulate.ROOT / "rtl"

# typical step law of the model at 27 C
SLOPE = 1.35
SHARE = 0.03

IN_RANGE = 20
BEYOND = 2e-3

# cases that also run with the trim offset set: beyond both ends, code 30 and a few between
OFFSET_CASES = (0, 1, 6, 11, 16, 20, 21)


def case_offsets(slope, share, temp_c, count=IN_RANGE, beyond=BEYOND):
    """Model offsets (V) and whether each lies outside the trim range.

    An in-range offset lies midway between the offsets at which two neighbouring codes trip, so every
    flag of the sweep is far from the switching point. The codes are spread evenly over 0 to 30, and
    one offset lies beyond each end of the range by beyond."""
    if count < 2:
        raise measure.MeasureError("need at least two offsets inside the range")
    if beyond <= 0:
        raise measure.MeasureError("the offsets beyond the range must lie outside it")

    def trip(code):
        return -measure.step_law_threshold(code, 0.0, slope, share, temp_c)

    codes = sorted({round(index * 30 / (count - 1)) for index in range(count)})
    if len(codes) != count:
        raise measure.MeasureError(f"{count} offsets do not fit between codes 0 and 30")
    cases = [(trip(0) - beyond, True)]
    cases += [((trip(code) + trip(code + 1)) / 2, False) for code in codes]
    cases.append((trip(31) + beyond, True))
    return cases


def expected(flags, offset=0):
    """The code and trim_fail that the sweep's flags call for: the highest code whose flag is low
    (00000 when every flag is high) plus offset, held at 31, and a failure when no flag differs from
    the others, judged before the offset."""
    if len(flags) != 32:
        raise measure.MeasureError(f"{len(flags)} flags, expected 32")
    if offset not in (0, 1):
        raise measure.MeasureError(f"trim offset {offset}, expected 0 or 1")
    code = measure.trim_code(flags)
    return min((0 if code is None else code) + offset, 31), all(flags) or not any(flags)


def mismatches(outside, swept, found):
    """Failed checks of one case: the search's code against the sweep, done, and trim_fail against
    both the sweep and whether the case was planned outside the range."""
    swept_code, swept_fail = swept
    code, done, fail = found
    return (code != swept_code) + (not done) + (fail != outside) + (swept_fail != outside)


def preamble(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {simulate.ROOT / 'benches' / 'power_stage.spice'}",
        f"""
vsupply supply 0 dc {simulate.TRIM_VDD}
rsupply supply vdd 1
rground vss 0 1
rshort swgnd 0 1

ven vensrc 0 dc {simulate.TRIM_VDD}
vblank vblanksrc 0 dc 0
xen vdd vss vensrc en logic_in
xblank vdd vss vblanksrc blank logic_in
"""])


def card(name, offset):
    return f".model {name} bunzcd n_slope={SLOPE} unit_share={SHARE} offset={offset:.6e}"


def sweep(corner, osdi, cases):
    """Flags of every case at each of the 32 codes, one model instance a case, from DC operating points."""
    vdd = simulate.TRIM_VDD
    lines = [preamble(corner, "bunzcd model sweep over the 32 codes, one instance per case")]
    lines += [f"vt{bit} vt{bit}src 0 dc 0\nxt{bit} vdd vss vt{bit}src trim{bit} logic_in" for bit in range(5)]
    for index, (offset, _) in enumerate(cases):
        lines += [f"nzc{index} vdd vss swgnd swgnd en blank trim4 trim3 trim2 trim1 trim0 zc{index} model{index}",
                  card(f"model{index}", offset), f"xload{index} vdd vss zc{index} zcb{index} flag_load"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", f"option temp={simulate.TRIM_TEMP}"]
    for code in range(32):
        lines += [simulate.set_code(code, vdd), "op"]
        for index in range(len(cases)):
            lines += [f"let flag = v(zc{index})", f'echo "flag{index}_{code} = $&flag"']
    lines += [".endc", ".end"]
    names = [f"flag{index}_{code}" for index in range(len(cases)) for code in range(32)]
    values = measure.figures(simulate.run(corner, "sweep", "\n".join(lines) + "\n"), names)
    flags = []
    for index in range(len(cases)):
        levels = [values[f"flag{index}_{code}"] for code in range(32)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
            raise measure.MeasureError(f"case {index}: a flag of the sweep lies between the logic levels")
        flags.append([level > vdd / 2 for level in levels])
    return flags


def search(corner, osdi, index, offset, trim_offset=0):
    """Code, done and trim_fail that trim_sar reaches around the model at one model offset and one
    trim offset."""
    vdd = simulate.TRIM_VDD
    body = preamble(corner, f"bunzcd trim search around the model, case {index}") + f"""
nzcd vdd vss swgnd swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd_case
{card("bunzcd_case", offset)}
xload vdd vss zc zcb flag_load
""" + "\n".join(f"xt{bit} vdd vss vt{bit}src trim{bit} logic_in" for bit in range(5)) + sar.tester(vdd, trim_offset)
    name = f"search{index}_offset{trim_offset}"
    saved = [f"v(trim{bit})" for bit in (4, 3, 2, 1, 0)] + ["v(donesrc)", "v(failsrc)"]
    text = "\n".join([body, ".control", f"pre_osdi {osdi}", "set num_threads=1",
                      f"option temp={simulate.TRIM_TEMP}", f"tran {STEP / 2:.6g} {STOP:.6g} 0 {STEP:.6g}",
                      f"wrdata {name}.txt " + " ".join(saved), ".endc", ".end"]) + "\n"
    simulate.run(corner, name, text)
    times, signals = measure.table(corner.folder / f"{name}.txt", len(saved))
    if times[-1] < STOP * 0.999:
        raise measure.MeasureError(f"{name}: the transient ended at {times[-1]:.3g} s")
    final = [wave[-1] > vdd / 2 for wave in signals]
    code = sum(1 << bit for bit, high in zip((4, 3, 2, 1, 0), final[:5]) if high)
    return code, final[5], final[6]


def reset_test(corner):
    """Outputs of trim_sar left unknown or floating after reset, from the Icarus testbench."""
    program = corner.folder / "trim_sar_reset"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(RTL / "trim_sar.sv"),
                    str(RTL / "trim_sar_reset.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60, check=True)
    (corner.folder / "trim_sar_reset.log").write_text(result.stdout + result.stderr)
    return int(measure.figures(result.stdout, ["reset_unknown_outputs"])["reset_unknown_outputs"])


def main():
    corner = simulate.Corner()
    unknown = reset_test(corner)
    osdi = compile_model(corner.folder)
    subprocess.run(["iverilog", "-g2012", "-o", str(corner.folder / "trim_sar"), str(RTL / "trim_sar.sv")],
                   check=True)

    cases = case_offsets(SLOPE, SHARE, simulate.TRIM_TEMP)
    flags = sweep(corner, osdi, cases)
    runs = [(index, 0) for index in range(len(cases))] + [(index, 1) for index in OFFSET_CASES]
    failures = 0
    report = ["case offset_mv trim_offset outside sweep_code sweep_fail search_code done trim_fail failed_checks"]
    for index, trim_offset in runs:
        offset, outside = cases[index]
        swept = expected(flags[index], trim_offset)
        found = search(corner, osdi, index, offset, trim_offset)
        failed = mismatches(outside, swept, found)
        failures += failed
        report.append(f"{index} {offset * 1e3:.4f} {trim_offset} {int(outside)} {swept[0]} {int(swept[1])} "
                      f"{found[0]} {int(found[1])} {int(found[2])} {failed}")
    (corner.folder / "cases.txt").write_text("\n".join(report) + "\n")

    print(f"failures = {failures}")
    print(f"cases = {len(runs)}")
    print(f"offset_cases = {len(OFFSET_CASES)}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    simulate.main(main, "logic")
