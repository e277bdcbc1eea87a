#!/usr/bin/env python3
"""Model bench: the Verilog-A model's parameters from block simulations, then model and transistors on the ramp."""

import math
import pathlib
import subprocess

import measure
import ramp
import simulate

SOURCE = simulate.ROOT / "model" / "bunzcd.va"
NOMINAL = 0b01101
PARK_UNITS = 10

# voutput moves the drop by about 0.44 of itself, so this is about 110 mV either side
FAR = 0.25

# Stage 1's .ac is taken 1 mV of voutput (about 0.44 mV of drop) below the balance point, where gain2's
# sense inverter and the flag rest at their rails. At the balance point they are linear, and their crowbar
# current through the supply and ground resistors and the swings of outb and zc on pbias and hold feed back
# into d1, dr and out as a slow pole-zero pair between 100 kHz and 1 MHz, which would set stage 2's lag.
QUIET = 1e-3
PEAKING = 1.02

# 1 mV of voutput takes out near the foot of stage 2's swing at ff_hot, so stage 2's .ac steps down from
# the balance point by QUIET_STEP, growing by half each time, only until outb has risen to REST of the
# supply. Stage 2's gain is taken at the balance point, the centre of its swing, at 1 kHz, below the pair.
QUIET_STEP = 50e-6
QUIET_STEPS = 12
REST = 0.9
LINEAR = 0.8

# The sense inverter's rate comes from a step of trim bit 0 with the drop held midway between the two
# codes' thresholds, so that stage 1 carries d1 through the balance point much as the ramp does.
STEP_TIME = 0.5e-6
STEP_STOP = 2.5e-6

# Output edge after a release one wake-up time into the run, then the enabled current. A second detector
# wakes with blank held high beside a third that runs from its operating point, and a last run holds en
# low long enough for the leakage to settle.
RELEASE = simulate.WAKE_TIME
ENABLED = (4e-6, 8e-6)
WAKE_START = 1e-6
WAKE_STOP = 25e-6
WAKE_BAND = 0.1
EN_FALL = 1e-6
DISABLED = (5.001e-3, 6.001e-3)

# Trapezoidal integration leaves a point-to-point sawtooth of about 1 uA on the meter currents, larger than
# the disabled current and a tenth of the enabled one, so the supply runs use Gear.
GEAR = "\n.option method=gear\n"

PARAMETERS = ["n_slope", "unit_share", "offset", "park", "a1", "tau1", "lo1", "hi1", "a2", "tau2", "lo2", "hi2",
              "sense_rate", "tau_out", "idd", "idd_off", "tau_wake", "wake_charge"]


def compile_model(folder):
    """Compile the model into the run folder; a failed compile stops the bench."""
    target = pathlib.Path(folder).resolve() / "bunzcd.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True, capture_output=True, text=True)
    if not target.is_file():
        raise measure.MeasureError(f"openvaf wrote no {target}")
    return target


def step_codes(code):
    """The two codes that differ in bit 0 only, the lower first, around the trimmed code."""
    return code & ~1, code | 1


def stage_deck(corner, code):
    """Trim, thresholds at codes 0, 13 and 31, then .ac and the swings about the trimmed code's balance point,
    and last the balance points of the two codes of the bit-0 step."""
    vdd = corner.vdd
    lines = ["* bunzcd model parameters: step law, stage gains and poles, swings", simulate.preamble(corner),
             simulate.detector(), simulate.switch_on_dc(), ".control", "set num_threads=1",
             *simulate.trimmed_lines(corner)]
    for number in (0, 31, NOMINAL):
        lines += simulate.threshold_lines(number, vdd, f"vth{number}")
    lines += simulate.trimmed_code_lines(vdd)
    lines += simulate.threshold_lines(None, vdd, "vthbalance")

    # stage 2's gain at the balance point that the bisection left on voutput
    lines += [
        "let trip = v(xdut.xgain2.out)", 'echo "trip = $&trip"',
        "set balance = $midv",
        "alter voutput acmag = 1",
        "ac dec 20 1k 10g",
        "let stage2 = mag(v(xdut.xgain2.out) / (v(xdut.d1) - v(xdut.dr)))",
        "let phase2 = cph(v(xdut.xgain2.out) / (v(xdut.d1) - v(xdut.dr)))",
        "wrdata stages.txt stage2 phase2",
        "alter voutput acmag = 0",
    ]

    # stage 1 just below the balance point, with the flag at rest
    lines += [
        f"let quiet = $balance - {QUIET}", 'set quietv = "$&quiet"', "alter voutput dc = $quietv", "op",
        "let quietflag = v(zc)", 'echo "quietflag = $&quietflag"',
        "alter voutput acmag = 1",
        "ac dec 20 1k 10g",
        "let stage1 = mag((v(xdut.d1) - v(xdut.dr)) / (v(sw) - v(swgnd)))",
        "let phase1 = cph((v(xdut.d1) - v(xdut.dr)) / (v(sw) - v(swgnd)))",
        "wrdata stage1.txt stage1 phase1",
        "alter voutput acmag = 0",
    ]

    # stage 2 below the balance point only as far as the sense inverter needs to rest
    lines += [
        f"set step2 = {QUIET_STEP}",
        f"let quiet = $balance - {QUIET_STEP}", 'set quietv = "$&quiet"', "alter voutput dc = $quietv", "op",
        f"repeat {QUIET_STEPS}",
        f"if v(xdut.xgain2.outb) < {REST * vdd}",
        "let next = $step2 * 1.5", 'set step2 = "$&next"',
        "let quiet = $balance - $step2", 'set quietv = "$&quiet"', "alter voutput dc = $quietv", "op",
        "end", "end",
        'echo "quietstep = $step2"',
        "let quietflag2 = v(zc)", 'echo "quietflag2 = $&quietflag2"',
        "let quietsense = v(xdut.xgain2.outb)", 'echo "quietsense = $&quietsense"',
        "alter voutput acmag = 1",
        "ac dec 20 1k 10g",
        "let stage2 = mag(v(xdut.xgain2.out) / (v(xdut.d1) - v(xdut.dr)))",
        "let phase2 = cph(v(xdut.xgain2.out) / (v(xdut.d1) - v(xdut.dr)))",
        "wrdata stage2.txt stage2 phase2",
        "alter voutput acmag = 0",
    ]

    # swings far from the threshold on either side
    for side, sign in (("low", -1), ("high", 1)):
        lines += [
            f"let far = $balance + {sign * FAR}", 'set farv = "$&far"', "alter voutput dc = $farv", "op",
            f"let sense{side} = (v(sw) - v(swgnd)) * 1e3", f'echo "sense{side} = $&sense{side}"',
            f"let stage1{side} = v(xdut.d1) - v(xdut.dr)", f'echo "stage1{side} = $&stage1{side}"',
            f"let stage2{side} = v(xdut.xgain2.out)", f'echo "stage2{side} = $&stage2{side}"',
        ]

    # voutput at the balance points of the bit-0 step
    for side, number in zip(("steplow", "stephigh"), step_codes(code)):
        lines += simulate.threshold_lines(number, vdd, f"vth{side}")
        lines += [f'echo "{side} = $midv"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stage_parameters(corner, code):
    names = ["tcode", "vth0", "vth31", f"vth{NOMINAL}", "vthbalance", "trip", "quietflag", "quietstep", "quietflag2",
             "quietsense", "senselow", "sensehigh", "stage1low", "stage1high", "stage2low", "stage2high", "steplow", "stephigh"]
    values = measure.figures(simulate.run(corner, "stages", stage_deck(corner, code)), names)
    if values["tcode"] != code:
        raise measure.MeasureError(f"the stage deck trimmed to code {values['tcode']:g}, not {code}")
    offset, slope, share = measure.step_law(values["vth0"] * 1e-3, values[f"vth{NOMINAL}"] * 1e-3,
                                            values["vth31"] * 1e-3, corner.temp)
    park = measure.step_law_threshold(0, 0.0, slope, share, corner.temp, NOMINAL + PARK_UNITS) - \
        measure.step_law_threshold(0, 0.0, slope, share, corner.temp, NOMINAL)
    if not values["senselow"] < values["vthbalance"] < values["sensehigh"]:
        raise measure.MeasureError("the far points do not lie either side of the threshold")
    for name in ("quietflag", "quietflag2"):
        if values[name] > (1 - REST) * corner.vdd:
            raise measure.MeasureError(f"zc is {values[name]:.3f} V below the balance point, not at rest")
    if values["quietsense"] < REST * corner.vdd:
        raise measure.MeasureError(f"outb is {values['quietsense']:.3f} V {values['quietstep'] * 1e3:.3g} mV of voutput "
                                   "below the balance point, not at rest")

    # Each pole is the stage's group delay at low frequency, the lag of a linear stage behind a ramp,
    # because stage 1 carries more than one pole and its 3 dB corner understates that lag. A response
    # that peaks has a feedback path in it and would give too short a lag, so it stops the bench, as does
    # a stage 2 that has left its linear range at its quiet point.
    frequencies1, (stage1, phase1) = measure.table(corner.folder / "stage1.txt", 2)
    frequencies2, (stage2, phase2) = measure.table(corner.folder / "stage2.txt", 2)
    _, (balance2, _) = measure.table(corner.folder / "stages.txt", 2)
    for name, magnitudes in (("stage 1", stage1), ("stage 2", stage2), ("stage 2 at balance", balance2)):
        if measure.peaking(magnitudes) > PEAKING:
            raise measure.MeasureError(f"{name} peaks {measure.peaking(magnitudes):.3f} times its gain at low frequency")
    if stage2[0] < LINEAR * balance2[0]:
        raise measure.MeasureError(f"stage 2's gain is {stage2[0]:.3g} at its quiet point against {balance2[0]:.3g} "
                                   "at balance")
    return {
        "n_slope": slope, "unit_share": share, "offset": offset, "park": park,
        "a1": stage1[0], "tau1": measure.low_frequency_delay(frequencies1, phase1), "lo1": values["stage1low"], "hi1": values["stage1high"],
        "a2": balance2[0], "tau2": measure.low_frequency_delay(frequencies2, phase2), "lo2": values["stage2low"] - values["trip"], "hi2": values["stage2high"] - values["trip"],
    }, values


def sense_step(corner, code, stages):
    """The sense inverter's rate from a step of trim bit 0, with the drop midway between the thresholds of
    the two codes and blank low."""
    vdd = corner.vdd
    low, _ = step_codes(code)
    if not stages["stephigh"] < stages["steplow"]:
        raise measure.MeasureError(f"the bit-0 step does not lower the threshold ({stages['steplow']:.6g} V of voutput "
                                   f"at code {low}, {stages['stephigh']:.6g} V at code {low + 1})")
    middle = (stages["steplow"] + stages["stephigh"]) / 2
    body = simulate.detector(low, waves={"vt0": simulate.pwl(simulate.pulse_points(vdd, [STEP_TIME]))})
    body += simulate.switch_on_dc(output=f"dc {middle:.9g}")
    saved = ["v(xdut.xgain2.out)", "v(xdut.xgain2.outb)", "v(zc)"]
    times, (out, outb, flag) = simulate.transient(corner, "sense", body, STEP_STOP, saved, step=0.5e-9)
    if measure.value_at(times, flag, STEP_TIME) > (1 - REST) * vdd:
        raise measure.MeasureError("zc is not low before the step")
    return sense_rate(times, out, outb, stages["trip"], vdd, STEP_TIME)


def sense_rate(times, out, outb, trip, vdd, after):
    """The model's sense_rate (1/(V s)) from out and outb after a moment at which outb rests at the supply.

    The model's sense node reaches half its swing once it has integrated ln 2 over sense_rate of stage 2's
    overdrive, so the rate is ln 2 over the volt-seconds that out spends above its trip point from its
    crossing until outb has fallen to half the supply."""
    if measure.value_at(times, outb, after) < REST * vdd:
        raise measure.MeasureError(f"outb is {measure.value_at(times, outb, after):.3f} V, not at rest, at {after:.3g} s")
    crossed = measure.crossing(times, out, trip, "rise", after)
    half = measure.crossing(times, outb, vdd / 2, "fall", crossed)
    overdrive = (measure.average(times, out, crossed, half) - trip) * (half - crossed)
    if overdrive <= 0:
        raise measure.MeasureError(f"out spends {overdrive:.3g} V s above its trip point before outb falls")
    return math.log(2) / overdrive


def supply_current(corner, code):
    """Output edge and enabled current of the detector on its own supply meter, and the wake-up of a copy
    beside a running one, which starts from the operating point with en high.

    The drop sits on the reverse side, so zc rises once blank falls after the wake-up time; its 10 to 90 %
    rise is a single pole's ln 9 time constants."""
    vdd = corner.vdd
    held = simulate.pwl([(0, vdd), (WAKE_STOP, vdd)])
    dut = f"""vmeter vdd vddut dc 0
xdut vddut vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd

* waking and running copies, blanked throughout
vmeterwake vdd vddwake dc 0
xwake vddwake vss sw swgnd enwake blankheld trim4 trim3 trim2 trim1 trim0 zcwake bunzcd
vmeterrun vdd vddrun dc 0
xrun vddrun vss sw swgnd enrun blankheld trim4 trim3 trim2 trim1 trim0 zcrun bunzcd
venwake venwakesrc 0 {simulate.pwl(simulate.pulse_points(vdd, [WAKE_START]))}
venrun venrunsrc 0 {held}
vblankheld vblankheldsrc 0 {held}
xenwake vdd vss venwakesrc enwake logic_in
xenrun vdd vss venrunsrc enrun logic_in
xblankheld vdd vss vblankheldsrc blankheld logic_in
xloadwake vdd vss zcwake zcbwake flag_load
xloadrun vdd vss zcrun zcbrun flag_load"""
    blank = simulate.pwl(simulate.pulse_points(vdd, [0.0, RELEASE]))
    body = simulate.detector(code, waves={"ven": held, "vblank": blank}, dut=dut)
    body += simulate.switch_on_dc(output="dc 50m") + GEAR
    saved = ["i(vmeter)", "v(zc)", "i(vmeterwake)", "i(vmeterrun)", "v(enwake)"]
    times, (current, flag, waking, running, enable) = simulate.transient(corner, "supply", body, WAKE_STOP, saved,
                                                                         step=10e-9)
    low = measure.crossing(times, flag, 0.1 * vdd, "rise", RELEASE)
    high = measure.crossing(times, flag, 0.9 * vdd, "rise", low)
    if high > ENABLED[0]:
        raise measure.MeasureError("zc did not rise after the release")

    wake = wake_up(times, waking, running, enable, vdd)
    return {"tau_out": (high - low) / math.log(9), "idd": measure.average(times, current, *ENABLED), **wake}


def wake_up(times, waking, running, enable, vdd):
    """tau_wake, wake_charge and the figures beside them from a waking and a running detector's currents.

    The settle time runs from en's mid-supply crossing until the waking current stays within the band of
    the running one's average, and is ln 10 time constants of the model's ready state. The wake charge is
    what the waking detector draws from en to the end of the record beyond the model's own rise from its
    current before en, and the charge over the first wake-up time is printed beside them."""
    stop = times[-1]
    started = measure.crossing(times, enable, vdd / 2, "rise")
    if started + 5 * simulate.WAKE_TIME > stop:
        raise measure.MeasureError(f"en rises at {started:.3g} s, too late in a record that ends at {stop:.3g} s")
    target = measure.average(times, running, started, stop)
    settle = measure.settle_time(times, waking, target, WAKE_BAND, started)
    if settle is None:
        raise measure.MeasureError(f"the waking detector never stays within {WAKE_BAND:.0%} of the running one")
    tau = settle / math.log(1 / WAKE_BAND)

    span = stop - started
    asleep = measure.average(times, waking, times[0] + (started - times[0]) / 2, started)
    drawn = measure.average(times, waking, started, stop) * span
    rising = asleep * span + (target - asleep) * (span - tau * (1 - math.exp(-span / tau)))
    return {"tau_wake": tau, "wake_charge": drawn - rising, "settle": settle,
            "woken": measure.average(times, waking, started, started + simulate.WAKE_TIME) * simulate.WAKE_TIME}


def disabled_current(corner, code):
    """Settled supply current with en low and blank high, as the converter holds the detector between
    deliveries: en falls from the running state and the average is taken over the last millisecond."""
    vdd = corner.vdd
    dut = "vmeter vdd vddut dc 0\nxdut vddut vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd"
    enable = simulate.pwl([(0, vdd), (EN_FALL, vdd), (EN_FALL + 2e-9, 0)])
    body = simulate.detector(code, blank=1, waves={"ven": enable}, dut=dut)
    body += simulate.switch_on_dc(output="dc 50m") + GEAR
    # gmin's 1 pS across every reverse-biased junction would outweigh the leakage, as in the supply bench
    times, (current, flag) = simulate.transient(corner, "disabled", body, DISABLED[1], ["i(vmeter)", "v(zc)"],
                                                step=10e-6, setup=["option gmin=1e-15"])
    if max(value for moment, value in zip(times, flag) if moment > DISABLED[0]) > 0.1 * vdd:
        raise measure.MeasureError("zc is not low with en low")
    return measure.average(times, current, *DISABLED)


def model_lines(parameters):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return ("nzcd vdd vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd_model\n"
            f".model bunzcd_model bunzcd {card}")


def model_threshold(corner, code, dut, setup):
    """The model's own DC threshold (mV) at the code, by the same bisection as the transistors'."""
    text = "\n".join(["* bunzcd model threshold", simulate.preamble(corner), simulate.detector(code, dut=dut),
                      simulate.switch_on_dc(), ".control", *setup, "set num_threads=1",
                      f"option temp={corner.temp}", simulate.set_supply(corner.vdd),
                      *simulate.threshold_lines(code, corner.vdd, "vthmodel"), ".endc", ".end"]) + "\n"
    return measure.figures(simulate.run(corner, "model_threshold", text), ["vthmodel"])["vthmodel"]


def main():
    corner = simulate.Corner()
    osdi = compile_model(corner.folder)
    setup = [f"pre_osdi {osdi}"]

    # parameters from the transistors
    code, vth_mv, ron, _ = simulate.threshold_at(corner)
    parameters, stages = stage_parameters(corner, code)
    parameters["sense_rate"] = sense_step(corner, code, stages)
    supply = supply_current(corner, code)
    parameters.update(tau_out=supply["tau_out"], idd=supply["idd"], idd_off=disabled_current(corner, code),
                      tau_wake=supply["tau_wake"], wake_charge=supply["wake_charge"])

    # model and transistors on the same ramp
    transistors = ramp.ramp(corner, code, vth_mv, ron)
    dut = model_lines(parameters)
    vth_model_mv = model_threshold(corner, code, dut, setup)
    model = ramp.ramp(corner, code, vth_mv, ron, dut=dut, setup=setup, name="ramp_model", threshold_mv=vth_model_mv)
    error = 100 * abs(model["delay_ns"] - transistors["delay_ns"]) / transistors["delay_ns"]

    print(f"temp_c = {corner.temp:g}")
    print(f"vdd_v = {corner.vdd:g}")
    print(f"trim_code = {code}")
    print(f"ron_ohm = {ron:.4f}")
    print(f"vth_transistor_mv = {vth_mv:.4f}")
    print(f"vth_model_mv = {vth_model_mv:.4f}")
    for name in PARAMETERS:
        print(f"param_{name} = {parameters[name]:.6g}")
    print(f"wake_settle_us = {supply['settle'] * 1e6:.4f}")
    print(f"wake_time_charge_pc = {supply['woken'] * 1e12:.3f}")
    print(f"sw_min_v = {min(transistors['sw_min_v'], model['sw_min_v']):.4f}")
    print(f"sw_max_v = {max(transistors['sw_max_v'], model['sw_max_v']):.4f}")
    print(f"delay_transistor_ns = {transistors['delay_ns']:.3f}")
    print(f"delay_model_ns = {model['delay_ns']:.3f}")
    print(f"delay_error_pct = {error:.2f}")


if __name__ == "__main__":
    simulate.main(main, "model")
