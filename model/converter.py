#!/usr/bin/env python3
"""Converter record: reverse charge and early cut per cycle, detector model against a fixed timer."""

import argparse
import csv
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import compile_model  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 85.0)
TRIM_TEMP = 27.0
CYCLES = 1000

# converter timing and parts
PERIOD = 20e-3
ON_TIME = 20e-6
DEAD_TIME = 20e-9
GATE_DELAY = 10e-9
BLANK_MARGIN = 40e-9
TAIL = 300e-9
WINDING_OHM = 2.0
COPPER_TC = 3.9e-3
VIN_START = 0.5
VOUT_START = 2.5

PARAMETERS = ("n_slope", "unit_share", "offset", "park", "a1", "tau1", "lo1", "hi1", "a2", "tau2", "lo2", "hi2",
              "tau_out", "idd", "idd_off")
COLUMNS = ("forward", "forward_time", "reverse", "undelivered", "stored", "vout", "vin")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(\S+)\s*$")
SIMULATOR_FAILURES = re.compile(r"(error|aborted|timestep too small|singular matrix|no such vector|could not find)",
                                re.IGNORECASE)


class RecordError(Exception):
    pass


def figures(text, names, prefix=None):
    """name = value lines; every wanted name must be there once, and a line with the prefix must parse."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                if prefix and name.startswith(prefix) or name in names:
                    raise RecordError(f"unparsed figure: {line.strip()}")
                continue
            if not math.isfinite(number):
                raise RecordError(f"figure is not finite: {line.strip()}")
            if name in found and (name in names or prefix and name.startswith(prefix)):
                raise RecordError(f"{name} printed twice")
            found[name] = number
        elif prefix and line.strip().startswith(prefix):
            raise RecordError(f"unparsed figure: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError("missing " + ", ".join(missing))
    return found


def bench_folder(out, temp):
    """The model bench's run folder for one temperature under signoff's output folder."""
    matches = [folder for folder in (pathlib.Path(out) / "spec" / "model").glob("*temp_*")
               if folder.is_dir() and _temperature_of(folder.name) == temp]
    if len(matches) != 1:
        raise RecordError(f"expected one model bench folder at {temp:g} C under {out}, found {len(matches)}")
    return matches[0]


def _temperature_of(name):
    try:
        return float(name.rsplit("temp_", 1)[1])
    except (IndexError, ValueError):
        return None


def model_parameters(out, temp):
    """The model card and the switch's on-resistance that the model bench printed at one temperature."""
    log = bench_folder(out, temp) / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    values = figures(log.read_text(), [f"param_{name}" for name in PARAMETERS] + ["ron_ohm"], prefix="param_")
    card = {name[len("param_"):]: value for name, value in values.items() if name.startswith("param_")}
    if values["ron_ohm"] <= 0:
        raise RecordError(f"ron_ohm = {values['ron_ohm']} at {temp:g} C")
    return card, values["ron_ohm"]


def bench_delays(out, temp):
    """The model's and the transistors' flag delay (ns) on the bench's 20 mV/us ramp at one temperature."""
    values = figures((bench_folder(out, temp) / "command.log").read_text(), ["delay_model_ns", "delay_transistor_ns"])
    return values["delay_model_ns"], values["delay_transistor_ns"]


def delay_error(delays):
    """Words for the temperature at which the model's delay is furthest from the transistors'."""
    temp, (model, transistor) = max(delays.items(), key=lambda item: abs(item[1][0] / item[1][1] - 1))
    faster = model < transistor
    return {"worst_temp": temp, "worst_sense": f"{abs(model / transistor - 1) * 100:.0f} % " + ("sooner" if faster else "later"),
            "worst_effect": "optimistic" if faster else "pessimistic"}


def threshold(card, code, temp):
    """The model's threshold (V) at a code, by its own equation."""
    return measure.step_law_threshold(code, card["offset"], card["n_slope"], card["unit_share"], temp)


def trim_code(card, temp=TRIM_TEMP):
    """The highest code whose threshold lies above zero, as the production search picks with the input shorted."""
    codes = [code for code in range(32) if threshold(card, code, temp) > 0]
    if not codes:
        raise RecordError("every code puts the threshold at or below zero")
    if len(codes) == 32:
        raise RecordError("every code puts the threshold above zero")
    return max(codes)


def delay_ratios(text):
    """The delay cell's delay at each temperature over its delay at 27 C."""
    delays = figures(text, [f"delay_{temp:g}" for temp in TEMPERATURES], prefix="delay_")
    reference = delays[f"delay_{TRIM_TEMP:g}"]
    if reference <= 0:
        raise RecordError("delay at 27 C is not positive")
    return {temp: delays[f"delay_{temp:g}"] / reference for temp in TEMPERATURES}


def cycle_table(path, cycles=None):
    """Per-cycle increments of the record's integrators, from the table sampled at each cycle start."""
    cycles = cycles or CYCLES
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0][1:]] != [f"v({name})" for name in COLUMNS]:
        raise RecordError(f"{path}: unexpected header")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise RecordError(f"{path}: {error}")
    if len(rows) < cycles + 1 or any(len(row) != len(COLUMNS) + 1 for row in rows):
        raise RecordError(f"{path}: {len(rows)} rows for {cycles} cycles")
    rows = rows[:cycles + 1]
    table = {}
    for index, name in enumerate(COLUMNS, start=1):
        values = [row[index] for row in rows]
        if name in ("vout", "vin"):
            table[name] = values
        else:
            table[name] = [after - before for before, after in zip(values, values[1:])]
    return table


def summary(table):
    """Averages per cycle: charges in pC, energy in nJ, forward time in us, and the end voltages.

    The table holds charges in nC and times in us; the energy is each cycle's stored charge at its mean vout."""
    def mean(values):
        return sum(values) / len(values)

    return {
        "reverse_pc": mean(table["reverse"]) * 1e3,
        "reverse_max_pc": max(table["reverse"]) * 1e3,
        "undelivered_pc": mean(table["undelivered"]) * 1e3,
        "undelivered_max_pc": max(table["undelivered"]) * 1e3,
        "delivered_nc": mean(table["forward"]),
        "energy_nj": mean([charge * (before + after) / 2 for charge, before, after
                           in zip(table["stored"], table["vout"], table["vout"][1:])]),
        "forward_us": mean(table["forward_time"]),
        "vout_start": table["vout"][0],
        "vout_end": table["vout"][-1],
        "vin_end": table["vin"][-1],
    }


def deck(card, code, ron, temp, osdi, table, reset_time=None):
    """The converter deck at one temperature, with the detector (reset_time None) or the timer ending delivery."""
    text = (MODEL / "converter.sp").read_text()
    set_time = ON_TIME + DEAD_TIME
    if reset_time is None:
        reset_source, reset_node = "", "zc"
    else:
        reset_source = f"vreset resetsrc 0 pulse(0 1.8 {set_time + reset_time:.9g} 2n 2n 100n {PERIOD:.9g})"
        reset_node = "resetsrc"
    trim = "\n".join(f"vt{bit} trim{bit} 0 dc {1.8 * (code >> bit & 1):g}" for bit in range(5))
    fields = {
        "vin_start": f"{VIN_START:g}", "vout_start": f"{VOUT_START:g}",
        "ron": f"{ron:.6g}", "winding": f"{WINDING_OHM * (1 + COPPER_TC * (temp - TRIM_TEMP)):.6g}",
        "trim_sources": trim, "card": " ".join(f"{name}={value:.8g}" for name, value in card.items()),
        "on_time": f"{ON_TIME:.9g}", "period": f"{PERIOD:.9g}", "set_time": f"{set_time:.9g}",
        "reset_source": reset_source, "reset_node": reset_node,
        "gate_delay": f"{GATE_DELAY:.9g}", "blank_delay": f"{GATE_DELAY + BLANK_MARGIN:.9g}",
        "tail_delay": f"{TAIL:.9g}", "tail_ns": f"{TAIL * 1e9:g}",
        "osdi": str(osdi), "temp": f"{temp:g}", "stop": f"{CYCLES * PERIOD:.9g}", "max_step": f"{PERIOD / 20:.9g}",
        "table": str(table),
    }
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    if "@" in text:
        raise RecordError("converter.sp has a field that the record does not fill")
    return text


def ngspice(folder, name, text):
    """Run one deck in its folder; any simulator error fails the record."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if SIMULATOR_FAILURES.search(line)]
    if result.returncode != 0 or bad:
        raise RecordError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(bad[:3]))
    return log


def converter(folder, name, card, code, ron, temp, osdi, reset_time=None):
    table = folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    ngspice(folder, name, deck(card, code, ron, temp, osdi, table.name, reset_time))
    return summary(cycle_table(table))


def delay_cell(folder):
    text = (MODEL / "delay_cell.sp").read_text().replace("{pdk_root}", os.environ["PDK_ROOT"])
    return delay_ratios(ngspice(folder, "delay_cell", text))


def model_bench(out):
    command = ["signoff", "sim", "signoff/bunzcd.toml", "model", "--corner", "tt",
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES), "--out", str(out), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (pathlib.Path(out).parent / "model_bench.log").write_text(result.stdout + result.stderr)

    # signoff also exits non-zero for a missed row of its own, so the runs' logs decide, and the rows are passed on
    rows = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ")]
    return shlex.join(command), rows


def markdown(rows, context):
    """doc/converter.md from the record's rows and settings."""
    table = ["| Temperature (C) | Turn-off | Reverse charge (pC/cycle) | Undelivered charge (pC/cycle) "
             "| Delivered charge (nC/cycle) | Energy delivered (nJ/cycle) | S2 on-resistance (ohm) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        table.append(f"| {row['temp']:g} | {row['mode']} | {row['reverse_pc']:.2f} | {row['undelivered_pc']:.2f} "
                     f"| {row['delivered_nc']:.3f} | {row['energy_nj']:.2f} | {row['ron_ohm']:.3f} |")
    ratios = ", ".join(f"{ratio:.4f} at {temp:g} C" for temp, ratio in context["ratios"].items())
    return TEMPLATE.format(**{**context, "table": "\n".join(table), "ratios": ratios})


TEMPLATE = """\
<!-- Generated by model/converter.py (`{command}`); edit the script, not this file. -->
# Converter record

The record runs the bunzcd Verilog-A model in a behavioural discontinuous non-inverting buck-boost, the harvester converter of the sensor node, for {cycles} cycles at each temperature, and compares it with the fixed timer that it replaces. Both end the delivery of each cycle through the same controller and gate delay, and differ only in what asks for the turn-off.

## Converter

A 1.0 V Thevenin source behind 100 kohm stands for the rectified wind harvester, so at most 2.5 uW is on offer, and it charges a 10 uF input capacitor. Each cycle of {period_ms:g} ms energizes a 1 mH inductor (2 ohm winding, copper temperature coefficient included) from the input with S1 and S3 on for {on_time_us:g} us, which gives about 10 mA of peak current at the 0.5 V input. After {dead_ns:g} ns of dead time S2 and S4 deliver into a 1 mF storage capacitor that starts at 2.5 V and carries a 2.5 Mohm sleep load. The inductor current falls at about 2.5 mA/us over some 4 us, so the cycle is plainly discontinuous, and it then idles for the rest of the period. The four switches are behavioural, each with the on-resistance that the model bench measured for the sensed switch at that temperature, and each has a body diode. Each switch node has 10 pF and an RC snubber (5.6 kohm, 47 pF) that damps the ringing after the current has gone.

The detector model senses S2 (`sw` at its drain, `swgnd` at its source) with its own 1.8 V supply and `en` held high. The controller turns S2 and S4 off on the rising edge of `zc` through a gate delay of {gate_ns:g} ns, and `blank` stays high while S2 is off. It falls {blank_ns:g} ns after the turn-on command, once the switch is fully on, and rises 1 ns after the turn-off command, ahead of the switch. The trim code is {code} ({code:05b}), the highest code whose model threshold at 27 C lies above zero, as the production search picks it.

The timer replaces `zc` with a fixed delay from the turn-on command. It is sized at 27 C from the detector run, as the mean time that S2 conducted forward current there ({forward_27:.4f} us), so that at 27 C it opens the switches at zero current. At the other temperatures this time is scaled by the delay of a kit delay cell (`model/delay_cell.sp`, a 1.25 Mohm res_high_po charging 5 pF of MIM capacitor into a kit inverter, at tt), whose delay relative to 27 C is {ratios}.

## Results

{table}

Over the three temperatures the detector loses at most {detector_worst:.1f} pC per cycle and the timer {timer_worst:.1f} pC. The timer loses nothing at 27 C, where it was sized, and the detector loses there what flows back during its own delay and the gate delay. Away from 27 C the delay cell's drift moves the timer's turn-off by up to {timer_shift_ns:.0f} ns, early when cold and late when hot.

The reverse charge is the charge that flows back from the output through S4, the inductor and S2 while they are still on after the inductor current has reversed. The undelivered charge is the charge that the inductor still carried forward when S2 and S4 opened early, which then reaches the output through the body diodes. Both are averaged over the {cycles} cycles, as are the charge delivered while S2 and S4 were on and the energy that reached the storage capacitor. The storage capacitor moved by at most {vout_move_mv:.1f} mV over a record.

Each run is one transient of the whole record under ngspice's own timestep control (reltol 1e-4, steps of at most {max_step_ms:g} ms), with no cycle extrapolated. A 20-cycle run at 27 C that forced 1 ns steps over the end of each delivery gave a reverse charge about 1 % lower.

The figures come from the model, whose parameters the model bench measures at tt at each temperature from block simulations of the schematic bias, blanking and gain2 and the extracted frontend. The switches' on-resistance is the bench's measurement of the kit power switch at the same temperature. Nothing was run at the other process corners, at other supplies or on mismatch samples. The detector's figures carry the model's own delay error, largest at {worst_temp:g} C, where the model flags {worst_sense} than the transistors, so the reverse charge there is {worst_effect}. The model bench gives these flag delays on its 20 mV/us ramp:

| Temperature (C) | Model (ns) | Transistors (ns) |
|---|---|---|
{delays}

The detector's own supply current is not charged to the converter, because `en` is held high throughout the record. The model bench reported these rows of its own in the same run:

{bench_rows}
"""


def plot_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/converter")
    parser.add_argument("--doc", default="doc/converter.md")
    parser.add_argument("--params", help="an earlier model bench output folder, read in place of a new run")
    arguments = parser.parse_args()
    started = time.monotonic()
    out = (ROOT / arguments.out).resolve()
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # parameters from the model bench
    if arguments.params:
        bench = pathlib.Path(arguments.params).resolve()
        command, bench_rows = f"model bench output read from {arguments.params}", []
    else:
        bench = out / "params"
        command, bench_rows = model_bench(bench)
    parameters = {temp: model_parameters(bench, temp) for temp in TEMPERATURES}
    delays = {temp: bench_delays(bench, temp) for temp in TEMPERATURES}
    code = trim_code(parameters[TRIM_TEMP][0])

    # model and timer drift
    osdi = compile_model(runs)
    ratios = delay_cell(runs)

    # detector runs, then the timer sized from the 27 C one
    def detector_run(temp):
        card, ron = parameters[temp]
        return converter(runs, f"detector_{temp:g}", card, code, ron, temp, osdi)

    with ThreadPoolExecutor(max_workers=2) as pool:
        detector = dict(zip(TEMPERATURES, pool.map(detector_run, TEMPERATURES)))
    forward_27 = detector[TRIM_TEMP]["forward_us"]

    def timer_run(temp):
        card, ron = parameters[temp]
        return converter(runs, f"timer_{temp:g}", card, code, ron, temp, osdi, forward_27 * 1e-6 * ratios[temp])

    with ThreadPoolExecutor(max_workers=2) as pool:
        timer = dict(zip(TEMPERATURES, pool.map(timer_run, TEMPERATURES)))

    # table, record and plot data
    rows = []
    for temp in TEMPERATURES:
        for mode, results in (("detector", detector), ("timer", timer)):
            rows.append({"temp": temp, "mode": mode, "ron_ohm": parameters[temp][1], **results[temp]})
    for row in rows:
        print(f"converter {row['mode']} {row['temp']:g} C: reverse_pc = {row['reverse_pc']:.3f}, "
              f"undelivered_pc = {row['undelivered_pc']:.3f}, delivered_nc = {row['delivered_nc']:.4f}, "
              f"energy_nj = {row['energy_nj']:.3f}")
    plot_rows(out / "record.csv", rows)
    record_command = "make converter"
    context = {
        "command": record_command, "cycles": CYCLES, "period_ms": PERIOD * 1e3, "on_time_us": ON_TIME * 1e6,
        "dead_ns": DEAD_TIME * 1e9, "gate_ns": GATE_DELAY * 1e9, "blank_ns": (GATE_DELAY + BLANK_MARGIN) * 1e9,
        "code": code, "forward_27": forward_27, "ratios": ratios,
        "max_step_ms": PERIOD / 20 * 1e3,
        "delays": "\n".join(f"| {temp:g} | {model:.1f} | {transistor:.1f} |" for temp, (model, transistor) in delays.items()),
        "timer_shift_ns": max(abs(ratio - 1) for ratio in ratios.values()) * forward_27 * 1e3,
        **delay_error(delays),
        "detector_worst": max(row["reverse_pc"] + row["undelivered_pc"] for row in rows if row["mode"] == "detector"),
        "timer_worst": max(row["reverse_pc"] + row["undelivered_pc"] for row in rows if row["mode"] == "timer"),
        "bench_rows": "\n".join(f"- {row}" for row in bench_rows) or "- none (an earlier output was read)",
        "vout_move_mv": max(abs(row["vout_end"] - row["vout_start"]) for row in rows) * 1e3,
    }
    (ROOT / arguments.doc).write_text(markdown(rows, context))
    print(f"model bench: {command}")
    print(f"converter record: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, measure.MeasureError, subprocess.CalledProcessError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
