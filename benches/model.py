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
# current through the supply and ground resistors and outb's swing on pbias feed back into d1 and dr.
QUIET = 1e-3
PEAKING = 1.02

# output edge after the wake-up, then supply current windows with en high and low
RELEASE = 8e-6
ENABLED = (10e-6, 14e-6)
EN_FALL = 14e-6
DISABLED = (20e-6, 24e-6)

PARAMETERS = ["n_slope", "unit_share", "offset", "park", "a1", "tau1", "lo1", "hi1", "a2", "tau2", "lo2", "hi2",
              "tau_out", "idd", "idd_off"]


def compile_model(folder):
    """Compile the model into the run folder; a failed compile stops the bench."""
    target = pathlib.Path(folder).resolve() / "bunzcd.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True, capture_output=True, text=True)
    if not target.is_file():
        raise measure.MeasureError(f"openvaf wrote no {target}")
    return target


def stage_deck(corner):
    """Trim, thresholds at codes 0, 13 and 31, then .ac and the swings about the trimmed code's balance point."""
    vdd = corner.vdd
    lines = ["* bunzcd model parameters: step law, stage gains and poles, swings", simulate.preamble(corner),
             simulate.detector(), simulate.switch_on_dc(), ".control", "set num_threads=1",
             *simulate.trimmed_lines(corner)]
    for code in (0, 31, NOMINAL):
        lines += simulate.threshold_lines(code, vdd, f"vth{code}")
    lines += simulate.trimmed_code_lines(vdd)
    lines += simulate.threshold_lines(None, vdd, "vthbalance")

    # stage 2 at the balance point that the bisection left on voutput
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

    # swings far from the threshold on either side
    for side, sign in (("low", -1), ("high", 1)):
        lines += [
            f"let far = $balance + {sign * FAR}", 'set farv = "$&far"', "alter voutput dc = $farv", "op",
            f"let sense{side} = (v(sw) - v(swgnd)) * 1e3", f'echo "sense{side} = $&sense{side}"',
            f"let stage1{side} = v(xdut.d1) - v(xdut.dr)", f'echo "stage1{side} = $&stage1{side}"',
            f"let stage2{side} = v(xdut.xgain2.out)", f'echo "stage2{side} = $&stage2{side}"',
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stage_parameters(corner):
    names = ["vth0", "vth31", f"vth{NOMINAL}", "vthbalance", "trip", "quietflag", "senselow", "sensehigh",
             "stage1low", "stage1high", "stage2low", "stage2high"]
    values = measure.figures(simulate.run(corner, "stages", stage_deck(corner)), names)
    offset, slope, share = measure.step_law(values["vth0"] * 1e-3, values[f"vth{NOMINAL}"] * 1e-3,
                                            values["vth31"] * 1e-3, corner.temp)
    park = measure.step_law_threshold(0, 0.0, slope, share, corner.temp, NOMINAL + PARK_UNITS) - \
        measure.step_law_threshold(0, 0.0, slope, share, corner.temp, NOMINAL)
    if not values["senselow"] < values["vthbalance"] < values["sensehigh"]:
        raise measure.MeasureError("the far points do not lie either side of the threshold")
    if values["quietflag"] > 0.1 * corner.vdd:
        raise measure.MeasureError(f"zc is {values['quietflag']:.3f} V below the balance point, not at rest")

    # Each pole is the stage's group delay at low frequency, the lag of a linear stage behind a ramp,
    # because stage 1 carries more than one pole and its 3 dB corner understates that lag. A response
    # that peaks has a feedback path in it and would give too short a lag, so it stops the bench.
    frequencies1, (stage1, phase1) = measure.table(corner.folder / "stage1.txt", 2)
    frequencies2, (stage2, phase2) = measure.table(corner.folder / "stages.txt", 2)
    for name, magnitudes in (("stage 1", stage1), ("stage 2", stage2)):
        if measure.peaking(magnitudes) > PEAKING:
            raise measure.MeasureError(f"{name} peaks {measure.peaking(magnitudes):.3f} times its gain at low frequency")
    return {
        "n_slope": slope, "unit_share": share, "offset": offset, "park": park,
        "a1": stage1[0], "tau1": measure.low_frequency_delay(frequencies1, phase1), "lo1": values["stage1low"], "hi1": values["stage1high"],
        "a2": stage2[0], "tau2": measure.low_frequency_delay(frequencies2, phase2), "lo2": values["stage2low"] - values["trip"], "hi2": values["stage2high"] - values["trip"],
    }


def supply_current(corner, code):
    """Output edge and detector current with en high, then low, on the detector's own supply meter.

    The drop sits on the reverse side, so zc rises once blank falls after the wake-up time; its 10 to 90 %
    rise is a single pole's ln 9 time constants."""
    vdd = corner.vdd
    dut = "vmeter vdd vddut dc 0\nxdut vddut vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd"
    enable = simulate.pwl([(0, vdd), (EN_FALL, vdd), (EN_FALL + 2e-9, 0)])
    blank = simulate.pwl(simulate.pulse_points(vdd, [0.0, RELEASE]))
    body = simulate.detector(code, waves={"ven": enable, "vblank": blank}, dut=dut)
    body += simulate.switch_on_dc(output="dc 50m")
    times, (current, flag) = simulate.transient(corner, "supply", body, DISABLED[1], ["i(vmeter)", "v(zc)"],
                                                step=10e-9)
    low = measure.crossing(times, flag, 0.1 * vdd, "rise", RELEASE)
    high = measure.crossing(times, flag, 0.9 * vdd, "rise", low)
    if high > ENABLED[0]:
        raise measure.MeasureError("zc did not rise after the release")
    return ((high - low) / math.log(9), measure.average(times, current, *ENABLED),
            measure.average(times, current, *DISABLED))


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
    parameters = stage_parameters(corner)
    tau_out, idd, idd_off = supply_current(corner, code)
    parameters.update(tau_out=tau_out, idd=idd, idd_off=idd_off)

    # model and transistors on the same ramp
    transistors = ramp.ramp(corner, code, vth_mv, ron)
    dut = model_lines(parameters)
    vth_model_mv = model_threshold(corner, code, dut, setup)
    model = ramp.ramp(corner, code, vth_mv, ron, dut=dut, setup=setup, name="ramp_model", threshold_mv=vth_model_mv)
    error = 100 * abs(model["delay_ns"] - transistors["delay_ns"]) / transistors["delay_ns"]

    print(f"trim_code = {code}")
    print(f"ron_ohm = {ron:.4f}")
    print(f"vth_transistor_mv = {vth_mv:.4f}")
    print(f"vth_model_mv = {vth_model_mv:.4f}")
    for name in PARAMETERS:
        print(f"param_{name} = {parameters[name]:.6g}")
    print(f"sw_min_v = {min(transistors['sw_min_v'], model['sw_min_v']):.4f}")
    print(f"sw_max_v = {max(transistors['sw_max_v'], model['sw_max_v']):.4f}")
    print(f"delay_transistor_ns = {transistors['delay_ns']:.3f}")
    print(f"delay_model_ns = {model['delay_ns']:.3f}")
    print(f"delay_error_pct = {error:.2f}")


if __name__ == "__main__":
    simulate.main(main, "model")
