#!/usr/bin/env python3
"""Converter record: energy per cycle of the detector model against a fixed timer in a DCM buck-boost."""

import argparse
import csv
import os
import pathlib
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import simulate  # noqa: E402
from model import compile_model  # noqa: E402

# each process runs at the locked corner that carries its supply and passives
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
TEMPERATURES = (-40.0, 27.0, 85.0)
TRIM_TEMP = 27.0
TIMER_POINT = ("tt", 27.0)
OFFSETS = (0, 1)
CYCLES = 1000

# converter timing and parts
PERIOD = 20e-3
ON_TIME = 20e-6
DEAD_TIME = 20e-9
GATE_DELAY = 10e-9
BLANK_MARGIN = 40e-9
WAKE_TIME = simulate.WAKE_TIME
TAIL = 300e-9
EDGE = 100e-9
WINDING_OHM = 2.0
COPPER_TC = 3.9e-3
VIN_START = 0.5
VOUT_START = 2.5

# delay cell: one start edge at 1 us, its discharge over by 60 us, then the idle current
CELL_WINDOW = 60e-6
CELL_IDLE_FROM = 50e-6

# aims per cycle: no loss away from the timer's own point, and at most this loss there
TIMER_POINT_LOSS_NJ = 0.1

PARAMETERS = ("n_slope", "unit_share", "offset", "park", "a1", "tau1", "lo1", "hi1", "a2", "tau2", "lo2", "hi2",
              "sense_rate", "tau_out", "idd", "idd_off", "tau_wake", "wake_charge")
BENCH_FIGURES = ("temp_c", "vdd_v", "trim_code", "ron_ohm", "delay_model_ns", "delay_transistor_ns",
                 "wake_settle_us", "wake_time_charge_pc")
COLUMNS = ("forward", "forward_time", "reverse", "undelivered", "stored", "supplied", "enabled", "sensing",
           "vout", "vin")
CELL_FIGURES = ("delay_s", "returned_s", "active_c", "idle_a")


class RecordError(Exception):
    pass


def bench_folder(out, process, temp):
    """The model bench's run folder for one process and temperature under signoff's output folder."""
    prefix = f"{CORNERS[process]}_temp_"
    matches = [folder for folder in (pathlib.Path(out) / "spec" / "model").glob(prefix + "*")
               if folder.is_dir() and _temperature_of(folder.name[len(prefix):]) == temp]
    if len(matches) != 1:
        raise RecordError(f"expected one model bench folder for {process} at {temp:g} C under {out}, "
                          f"found {len(matches)}")
    return matches[0]


def _temperature_of(text):
    try:
        return float(text)
    except ValueError:
        return None


def bench_point(out, process, temp):
    """The model card and the figures that the model bench printed at one process and temperature."""
    folder = bench_folder(out, process, temp)
    log = folder / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    values = measure.strict_figures(log.read_text(), [f"param_{name}" for name in PARAMETERS] + list(BENCH_FIGURES),
                                    prefix="param_")
    if values["temp_c"] != temp:
        raise RecordError(f"{log} ran at {values['temp_c']:g} C, not {temp:g} C")
    for name in ("ron_ohm", "vdd_v", "param_tau_wake", "param_idd"):
        if values[name] <= 0:
            raise RecordError(f"{name} = {values[name]} in {log}")
    header = folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing")
    card = {name: values[f"param_{name}"] for name in PARAMETERS}
    return {"card": card, "header": header, **{name: values[name] for name in BENCH_FIGURES}}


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


def applied_code(trimmed, offset):
    """The code that the trim logic applies: the search's result plus the offset, held at 31."""
    if offset not in OFFSETS:
        raise RecordError(f"trim offset {offset}, expected 0 or 1")
    return min(trimmed + offset, 31)


def cell_figures(text):
    """Delay (s) and supply charge per converter cycle (C) of the delay cell, from its run's figures."""
    values = measure.strict_figures(text, CELL_FIGURES)
    if values["delay_s"] <= 0 or values["active_c"] <= 0 or values["idle_a"] < 0:
        raise RecordError(f"delay cell figures out of range: {values}")
    if values["returned_s"] > CELL_IDLE_FROM:
        raise RecordError(f"the delay cell's ramp returned at {values['returned_s']:.3g} s, inside its idle window")
    return values["delay_s"], values["active_c"] + values["idle_a"] * (PERIOD - CELL_WINDOW)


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


def summary(table, vdd):
    """Averages per cycle: charges in pC, energies in nJ, forward time in us, and the end voltages.

    The table holds charges in nC and times in us. The energy delivered is each cycle's stored charge at
    its mean vout, and the detector's supply energy its supply charge at vdd, split into the wake-up
    (en high outside the delivery), the delivery and the disabled rest of the cycle."""
    def mean(values):
        return sum(values) / len(values)

    supplied, enabled, sensing = (mean(table[name]) * 1e3 for name in ("supplied", "enabled", "sensing"))
    return {
        "reverse_pc": mean(table["reverse"]) * 1e3,
        "reverse_max_pc": max(table["reverse"]) * 1e3,
        "undelivered_pc": mean(table["undelivered"]) * 1e3,
        "undelivered_max_pc": max(table["undelivered"]) * 1e3,
        "delivered_nc": mean(table["forward"]),
        "energy_nj": mean([charge * (before + after) / 2 for charge, before, after
                           in zip(table["stored"], table["vout"], table["vout"][1:])]),
        "forward_us": mean(table["forward_time"]),
        "wake_pc": enabled - sensing,
        "sensing_pc": sensing,
        "disabled_pc": supplied - enabled,
        "supply_nj": supplied * vdd * 1e-3,
        "vout_start": table["vout"][0],
        "vout_end": table["vout"][-1],
        "vin_end": table["vin"][-1],
    }


def fill(text, fields, name):
    """A deck template with each @field@ replaced; a field left over fails."""
    for field, value in fields.items():
        text = text.replace(f"@{field}@", value)
    if "@" in text:
        raise RecordError(f"{name} has a field that the record does not fill")
    return text


def deck(card, code, ron, vdd, temp, osdi, table, reset_time=None, cycles=CYCLES):
    """The converter deck at one point, with the detector (reset_time None) or the timer ending delivery."""
    text = (MODEL / "converter.sp").read_text()
    set_time = ON_TIME + DEAD_TIME
    if reset_time is None:
        trim = "\n".join(f"vt{bit} trim{bit} 0 dc {vdd * (code >> bit & 1):g}" for bit in range(5))
        card_text = " ".join(f"{name}={value:.8g}" for name, value in card.items())
        detector = (f"{trim}\nnzcd vdd 0 sw1 0 en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd_model\n"
                    f".model bunzcd_model bunzcd {card_text}\ncflag zc 0 20f")
        reset_source, reset_node = "", "zc"
    else:
        detector = "* no detector: the timer ends the delivery"
        reset_source = f"vreset resetsrc 0 pulse(0 1.8 {set_time + reset_time - EDGE / 2:.9g} {EDGE:.9g} {EDGE:.9g} 1u {PERIOD:.9g})"
        reset_node = "resetsrc"
    fields = {
        "vin_start": f"{VIN_START:g}", "vout_start": f"{VOUT_START:g}",
        "ron": f"{ron:.6g}", "winding": f"{WINDING_OHM * (1 + COPPER_TC * (temp - TRIM_TEMP)):.6g}",
        "vdd": f"{vdd:g}", "detector": detector,
        "on_time": f"{ON_TIME:.9g}", "period": f"{PERIOD:.9g}", "set_time": f"{set_time:.9g}",
        "set_start": f"{set_time - EDGE / 2:.9g}",
        "wake_start": f"{set_time - WAKE_TIME - EDGE / 2:.9g}", "wake_width": f"{WAKE_TIME + EDGE:.9g}",
        "reset_source": reset_source, "reset_node": reset_node,
        "gate_delay": f"{GATE_DELAY:.9g}", "blank_delay": f"{GATE_DELAY + BLANK_MARGIN:.9g}",
        "tail_delay": f"{TAIL:.9g}", "tail_ns": f"{TAIL * 1e9:g}",
        "osdi": str(osdi), "temp": f"{temp:g}", "stop": f"{cycles * PERIOD:.9g}", "max_step": f"{PERIOD / 20:.9g}",
        "table": str(table),
    }
    return fill(text, fields, "converter.sp")


def cell_deck(header, vdd):
    """The delay cell deck at one point, on the model bench's own kit header there."""
    text = (MODEL / "delay_cell.sp").read_text()
    fields = {"header": str(header), "cells": f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              "vdd": f"{vdd:g}", "half": f"{vdd / 2:g}", "window": f"{CELL_WINDOW:.9g}",
              "idle_from": f"{CELL_IDLE_FROM:.9g}"}
    return fill(text, fields, "delay_cell.sp")


def converter(folder, name, card, code, ron, vdd, temp, osdi, reset_time=None, cycles=CYCLES):
    table = folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    simulate.run_in(folder, name, deck(card, code, ron, vdd, temp, osdi, table.name, reset_time, cycles), timeout=3600)
    return summary(cycle_table(table, cycles), vdd)


def model_bench(out, processes, temperatures, jobs):
    command = ["signoff", "sim", "signoff/bunzcd.toml", "model",
               "--corner", ",".join(CORNERS[process] for process in processes),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temperatures), "--out", str(out), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = pathlib.Path(out).parent / "model_bench.log"
    log.write_text(f"command: {shlex.join(command)}\n" + result.stdout + result.stderr)

    # signoff also exits non-zero for a missed row of its own, so the runs' logs decide, and the rows are passed on
    return bench_log(log)


def bench_log(log):
    """The model bench's command and the rows that signoff printed, from the log that model_bench wrote."""
    lines = log.read_text().splitlines() if log.is_file() else []
    command = lines[0][len("command: "):] if lines and lines[0].startswith("command: ") else None
    return command, [line.strip() for line in lines if line.startswith("row ")]


def net_energy(detector, timer, timer_supply_nj):
    """Net energy per cycle (nJ) of the detector against the timer: each one's delivered energy less its
    own supply energy."""
    return (detector["energy_nj"] - detector["supply_nj"]) - (timer["energy_nj"] - timer_supply_nj)


def choose_offset(nets):
    """The trim offset with the larger net energy at the timer's own point."""
    if set(nets) != set(OFFSETS):
        raise RecordError(f"nets for offsets {sorted(nets)}, expected {list(OFFSETS)}")
    return max(OFFSETS, key=lambda offset: nets[offset])


def minus(text):
    """Numbers in the document with a true minus sign."""
    return text.replace("-", "−")


def celsius(temp):
    return minus(f"{temp:g}") + " °C"


def misses(rows):
    """Words for every point that misses its aim: a loss at the timer's own point of the limit or more,
    and any loss elsewhere."""
    found = []
    for row in rows:
        own = (row["process"], row["temp"]) == TIMER_POINT
        if own and row["net_nj"] <= -TIMER_POINT_LOSS_NJ:
            found.append(f"{row['process']} {celsius(row['temp'])}: the detector loses {-row['net_nj']:.3f} nJ per "
                         f"cycle against the timer, at least the {TIMER_POINT_LOSS_NJ:g} nJ aimed at where the timer "
                         "was sized")
        elif not own and row["net_nj"] < 0:
            found.append(f"{row['process']} {celsius(row['temp'])}: the detector loses {-row['net_nj']:.3f} nJ per "
                         "cycle against the timer, where it should gain")
    return found


def worst_delay_error(points):
    """Words for the point at which the model's delay is furthest from the transistors'."""
    key, point = max(points.items(), key=lambda item: abs(item[1]["delay_model_ns"] / item[1]["delay_transistor_ns"] - 1))
    ratio = point["delay_model_ns"] / point["delay_transistor_ns"]
    return {"worst_point": f"{key[0]} {celsius(key[1])}",
            "worst_sense": f"{abs(ratio - 1) * 100:.0f} % " + ("sooner" if ratio < 1 else "later"),
            "worst_effect": "optimistic" if ratio < 1 else "pessimistic"}


def markdown(rows, offsets, points, context):
    """doc/converter.md from the record's rows, the timer point's two offsets and each point's parameters."""
    results = ["| Process | Temperature (°C) | Supply (V) | Reverse, detector (pC) | Undelivered, detector (pC) "
               "| Reverse, timer (pC) | Undelivered, timer (pC) | Delivered, detector (nJ) | Delivered, timer (nJ) "
               "| Own supply, detector (nJ) | Own supply, timer (nJ) | Net, detector against timer (nJ) |",
               "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        results.append(
            f"| {row['process']} | {minus(format(row['temp'], 'g'))} | {row['vdd']:g} | {row['detector']['reverse_pc']:.2f} "
            f"| {row['detector']['undelivered_pc']:.2f} | {row['timer']['reverse_pc']:.2f} "
            f"| {row['timer']['undelivered_pc']:.2f} | {row['detector']['energy_nj']:.3f} "
            f"| {row['timer']['energy_nj']:.3f} | {row['detector']['supply_nj']:.4f} | {row['timer_supply_nj']:.4f} "
            f"| {minus(format(row['net_nj'], '+.3f'))} |")
    compared = ["| Offset | Code | Threshold at 27 °C (mV) | Reverse (pC) | Undelivered (pC) | Delivered (nJ) "
                "| Own supply (nJ) | Net against timer (nJ) |", "|---|---|---|---|---|---|---|---|"]
    for offset, row in sorted(offsets.items()):
        compared.append(f"| {offset} | {row['code']} | {minus(format(row['threshold_mv'], '.3f'))} | {row['detector']['reverse_pc']:.2f} "
                        f"| {row['detector']['undelivered_pc']:.2f} | {row['detector']['energy_nj']:.3f} "
                        f"| {row['detector']['supply_nj']:.4f} | {minus(format(row['net_nj'], '+.3f'))} |")
    parameters = ["| Process | Temperature (°C) | Code | S2 on-resistance (Ω) | `tau_wake` (µs) | `wake_charge` (pC) "
                  "| `idd` (µA) | `idd_off` (nA) | Wake-up, delivery, disabled (pC) | Timer delay (µs) "
                  "| Timer supply (pC) | Delay on the ramp, model and transistors (ns) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        point, detector = points[(row["process"], row["temp"])], row["detector"]
        card = point["card"]
        parameters.append(
            f"| {row['process']} | {minus(format(row['temp'], 'g'))} | {row['code']} | {point['ron_ohm']:.3f} "
            f"| {card['tau_wake'] * 1e6:.3f} | {minus(format(card['wake_charge'] * 1e12, '.2f'))} | {card['idd'] * 1e6:.2f} "
            f"| {card['idd_off'] * 1e9:.1f} | {detector['wake_pc']:.1f}, {detector['sensing_pc']:.1f}, "
            f"{detector['disabled_pc']:.1f} | {row['timer_delay_us']:.4f} | {row['timer_charge_pc']:.1f} "
            f"| {point['delay_model_ns']:.1f}, {point['delay_transistor_ns']:.1f} |")
    missed = misses(rows)
    return TEMPLATE.format(**{
        **context, "results": "\n".join(results), "compared": "\n".join(compared),
        "parameters": "\n".join(parameters),
        "misses": "\n".join(f"- {line}" for line in missed) if missed else "- none: every point meets its aim",
    })


TEMPLATE = """\
<!-- Generated by model/converter.py (`{command}`); edit the script, not this file. -->
# Converter record

The record runs the bunzcd Verilog-A model in a behavioural discontinuous non-inverting buck-boost, the harvester converter of the sensor node, for {cycles} cycles at each point, and compares it with the fixed timer that it replaces. The detector is enabled only around each delivery and draws its own supply, and the timer draws its delay cell's, so the headline figure is the net energy per cycle of the detector against the timer. Every figure of the detector comes from the model.

## Converter

A 1.0 V Thevenin source behind 100 kΩ stands for the rectified wind harvester, so at most 2.5 µW is on offer, and it charges a 10 µF input capacitor. Each cycle of {period_ms:g} ms energizes a 1 mH inductor (2 Ω winding, copper temperature coefficient included) from the input with S1 and S3 on for {on_time_us:g} µs, which gives about 10 mA of peak current at the 0.5 V input. After {dead_ns:g} ns of dead time S2 and S4 deliver into a 1 mF storage capacitor that starts at 2.5 V and carries a 2.5 MΩ sleep load. The inductor current falls at about 2.5 mA/µs over some 4 µs, and the converter then idles for the rest of the period. The four switches are behavioural, each with the on-resistance that the model bench measured for the sensed switch at that point, and each has a body diode. Each switch node has 10 pF and an RC snubber (5.6 kΩ, 47 pF) that damps the ringing after the current has gone.

## Detector and timer

The detector model senses S2 (`sw` at its drain, `swgnd` at its source). The controller raises `en` {wake_us:g} µs, the wake-up time, before each delivery and lowers it with the turn-off command after the flag. It turns S2 and S4 off on the rising edge of `zc` through a gate delay of {gate_ns:g} ns. `blank` falls {blank_ns:g} ns after the turn-on command, once the switch is fully on, and rises 1 ns after the turn-off command, ahead of the switch. The detector's supply charge is integrated over each cycle in three parts: the wake-up (`en` high before the delivery), the delivery, and the disabled rest of the cycle.

The trim code at each process is the highest code whose model threshold at 27 °C lies above zero, as the production search picks it, plus the trim offset. Offset 1 applies the next code up, which by the model's step law puts the threshold one step lower. Both offsets run at {timer_point}, and offset {offset}, the one with the larger net energy there, is used at every other point.

The timer ends each delivery a fixed time after the turn-on command, through the same controller and gate delay. It is sized at {timer_point} as the mean time that S2 conducted forward current in the detector's offset-0 run there ({forward_us:.4f} µs), so that it opens the switches at zero current at that point. Elsewhere that time is scaled by the delay of a kit delay cell (`model/delay_cell.sp`: a kit buffer drives a 1.25 MΩ res_high_po into 5 pF of MIM capacitor, read by two kit inverters). The cell runs at the point's process and temperature with its passives at the corner's extreme, on the kit models of the model bench's own run there. Its whole supply charge over a cycle, that is the capacitor's charge, the first inverter's crowbar current on the slow ramp and the leakage for the rest of the period, is charged to the timer. The timer's runs have no detector.

## Points

{points_run} Each process runs at the supply and passives of its locked corner ({supplies}), and the detector is supplied at that voltage in the record. The model's parameters and the switch's on-resistance at each point come from the model bench's block simulations of the four extracted leaves (frontend, bias, blanking and gain2) at that process, supply and temperature. {bench_source}

## Results

Figures per cycle, averaged over the {cycles} cycles of each run:

{results}

The reverse charge flows back from the output through S4, the inductor and S2 while they are still on after the inductor current has reversed. The undelivered charge is what the inductor still carried forward when S2 and S4 opened early, and it reaches the output through the body diodes. The energy delivered is the charge into the storage capacitor at its voltage. The net energy is the detector's delivered energy less its own supply energy, less the same for the timer, so a positive figure is a gain of the detector. The storage capacitor moved by at most {vout_move_mv:.1f} mV over a run.

The two trim offsets at {timer_point}:

{compared}

## Aims

The detector must gain against the timer at every point but {timer_point}, where the timer was sized, and lose less than {loss_limit:g} nJ per cycle there. Points that miss:

{misses}

## Parameters at each point

{parameters}

The model bench takes `tau_wake` and `wake_charge` from a transient of the whole detector with `en` rising and `blank` high, beside a copy that runs from its operating point. `tau_wake` is the time until the supply current stays within 10 % of the running copy's, divided by ln 10, and the model holds `zc` low until its ready state has risen that far. `wake_charge` is the charge that the transistors draw beyond the model's own rise of the current, so that each wake-up of the model draws the same charge. The transistors settled in {settle_range} after `en` and drew {wake_range} pC over the first {wake_us:g} µs, against the wake-up column of the table. `idd_off` is the average from 5 to 6 ms after `en` falls, with `blank` high at the trimmed code, as the supply bench takes it. The wake-up, delivery and disabled columns are the model's supply charge per cycle in the record.

## Limits of the record

Each run is one transient of the whole record under ngspice's own timestep control (reltol 1e-4, steps of at most {max_step_ms:g} ms), with no cycle extrapolated. The detector's figures carry the model's own delay error, largest at {worst_point}, where the model flags {worst_sense} than the transistors, so its reverse charge there is {worst_effect}. Nothing was run at other supplies or on mismatch samples. The model bench's run printed these rows of its own:

{bench_rows}
"""


def points_text(processes, temperatures):
    run = [f"{process} {celsius(temp)}" for process in processes for temp in temperatures]
    missing = [f"{process} {celsius(temp)}" for process in CORNERS for temp in TEMPERATURES
               if process not in processes or temp not in temperatures]
    if not missing:
        return "The record runs tt, ss and ff at −40, 27 and 85 °C."
    return ("This record ran " + ", ".join(run) + ". It did not run " + ", ".join(missing)
            + ", so it is not the whole record.")


def supplies_text(points):
    """The supply of each process that the model bench ran, with its corner's passives."""
    passives = {"tt": "typical passives", "ss": "resistors and capacitors high", "ff": "resistors and capacitors low"}
    found = {}
    for (process, _), point in points.items():
        found.setdefault(process, set()).add(point["vdd_v"])
    if any(len(values) != 1 for values in found.values()):
        raise RecordError(f"a process ran at more than one supply: {found}")
    return ", ".join(f"{process} at {values.pop():g} V with {passives[process]}" for process, values in found.items())


def span_text(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if round(low, digits) == round(high, digits) else f"{low:.{digits}f} to {high:.{digits}f}"


def plot_rows(path, rows):
    """The record's rows flat, one a turn-off, for the plot."""
    flat = []
    for row in rows:
        for mode in ("detector", "timer"):
            flat.append({"process": row["process"], "temp": row["temp"], "mode": mode,
                         "lost_pc": row[mode]["reverse_pc"] + row[mode]["undelivered_pc"],
                         "net_nj": row["net_nj"] if mode == "detector" else 0.0})
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(flat[0]))
        writer.writeheader()
        writer.writerows(flat)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/converter")
    parser.add_argument("--doc", default="doc/converter.md")
    parser.add_argument("--params", help="an earlier model bench output folder, read in place of a new run")
    parser.add_argument("--processes", default=",".join(CORNERS))
    parser.add_argument("--temperatures", default=",".join(f"{temp:g}" for temp in TEMPERATURES))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    started = time.monotonic()
    processes = [process for process in CORNERS if process in arguments.processes.split(",")]
    temperatures = [temp for temp in TEMPERATURES if temp in [float(word) for word in arguments.temperatures.split(",")]]
    if TIMER_POINT[0] not in processes or TIMER_POINT[1] not in temperatures:
        raise RecordError("the record needs the timer's own point, tt at 27 C")
    if TRIM_TEMP not in temperatures:
        raise RecordError("the record needs 27 C, where each process is trimmed")
    cycles = arguments.cycles
    out = (ROOT / arguments.out).resolve()
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # parameters from the model bench at every point
    if arguments.params:
        bench = pathlib.Path(arguments.params).resolve()
        command, bench_rows = bench_log(bench.parent / "model_bench.log")
        bench_source = (f"The model bench's output was read from `{arguments.params}`, written earlier"
                        + (f" by `{command}`" if command else "") + ".")
    else:
        bench = out / "params"
        command, bench_rows = model_bench(bench, processes, temperatures, arguments.jobs)
        bench_source = f"The model bench ran as `{command}`."
    keys = [(process, temp) for process in processes for temp in temperatures]
    points = {key: bench_point(bench, *key) for key in keys}
    trimmed = {process: trim_code(points[(process, TRIM_TEMP)]["card"]) for process in processes}
    osdi = compile_model(runs)

    # delay cell at every point, relative to the timer's own point
    def cell_run(key):
        point = points[key]
        name = f"cell_{key[0]}_{key[1]:g}"
        return cell_figures(simulate.run_in(runs, name, cell_deck(point["header"], point["vdd_v"])))

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        cells = dict(zip(keys, pool.map(cell_run, keys)))

    def detector_run(key, offset):
        point = points[key]
        code = applied_code(trimmed[key[0]], offset)
        name = f"detector_{key[0]}_{key[1]:g}_offset{offset}"
        return converter(runs, name, point["card"], code, point["ron_ohm"], point["vdd_v"], key[1], osdi,
                         cycles=cycles)

    def timer_run(key, delay):
        point = points[key]
        name = f"timer_{key[0]}_{key[1]:g}"
        return converter(runs, name, point["card"], 0, point["ron_ohm"], point["vdd_v"], key[1], osdi, delay, cycles)

    # both offsets at the timer's point, which also sizes the timer
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        own = dict(zip(OFFSETS, pool.map(lambda offset: detector_run(TIMER_POINT, offset), OFFSETS)))
    forward_us = own[0]["forward_us"]
    delays = {key: forward_us * 1e-6 * cells[key][0] / cells[TIMER_POINT][0] for key in keys}

    # the timer everywhere and the detector at the other points, then the offset from the timer's point
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        timers = {key: pool.submit(timer_run, key, delays[key]) for key in keys}
        own_timer = timers[TIMER_POINT].result()
        timer_supply = {key: cells[key][1] * points[key]["vdd_v"] * 1e9 for key in keys}
        own_nets = {offset: net_energy(own[offset], own_timer, timer_supply[TIMER_POINT]) for offset in OFFSETS}
        offset = choose_offset(own_nets)
        others = {key: pool.submit(detector_run, key, offset) for key in keys if key != TIMER_POINT}
        detectors = {key: future.result() for key, future in others.items()}
        detectors[TIMER_POINT] = own[offset]
        timer = {key: future.result() for key, future in timers.items()}

    # table, record and plot data
    rows = []
    for key in keys:
        process, temp = key
        rows.append({"process": process, "temp": temp, "vdd": points[key]["vdd_v"],
                     "code": applied_code(trimmed[process], offset),
                     "detector": detectors[key], "timer": timer[key], "timer_supply_nj": timer_supply[key],
                     "timer_delay_us": delays[key] * 1e6, "timer_charge_pc": cells[key][1] * 1e12,
                     "net_nj": net_energy(detectors[key], timer[key], timer_supply[key])})
    offsets = {}
    for each in OFFSETS:
        code = applied_code(trimmed[TIMER_POINT[0]], each)
        offsets[each] = {"code": code, "detector": own[each], "net_nj": own_nets[each],
                         "threshold_mv": threshold(points[TIMER_POINT]["card"], code, TRIM_TEMP) * 1e3}
    for row in rows:
        print(f"converter {row['process']} {row['temp']:g} C: net_nj = {row['net_nj']:.4f}, "
              f"detector reverse_pc = {row['detector']['reverse_pc']:.3f}, undelivered_pc = "
              f"{row['detector']['undelivered_pc']:.3f}, supply_nj = {row['detector']['supply_nj']:.4f}; "
              f"timer reverse_pc = {row['timer']['reverse_pc']:.3f}, undelivered_pc = "
              f"{row['timer']['undelivered_pc']:.3f}, supply_nj = {row['timer_supply_nj']:.4f}")
    for each, row in offsets.items():
        print(f"converter tt 27 C offset {each}: code = {row['code']}, net_nj = {row['net_nj']:.4f}")
    plot_rows(out / "record.csv", rows)

    record_command = "make converter"
    if arguments.params or processes != list(CORNERS) or temperatures != list(TEMPERATURES) or cycles != CYCLES:
        record_command = shlex.join(["python3", "model/converter.py"] + sys.argv[1:])
    context = {
        "command": record_command, "bench_source": bench_source, "cycles": f"{cycles:,}", "period_ms": PERIOD * 1e3,
        "on_time_us": ON_TIME * 1e6, "dead_ns": DEAD_TIME * 1e9, "gate_ns": GATE_DELAY * 1e9,
        "blank_ns": (GATE_DELAY + BLANK_MARGIN) * 1e9, "wake_us": WAKE_TIME * 1e6,
        "timer_point": f"{TIMER_POINT[0]} {celsius(TIMER_POINT[1])}", "offset": offset, "forward_us": forward_us,
        "points_run": points_text(processes, temperatures), "supplies": supplies_text(points),
        "loss_limit": TIMER_POINT_LOSS_NJ,
        "max_step_ms": PERIOD / 20 * 1e3,
        "settle_range": span_text([point["wake_settle_us"] for point in points.values()], 2) + " µs",
        "wake_range": span_text([point["wake_time_charge_pc"] for point in points.values()], 1),
        "vout_move_mv": max(abs(row[mode]["vout_end"] - row[mode]["vout_start"]) for row in rows
                            for mode in ("detector", "timer")) * 1e3,
        **worst_delay_error(points),
        "bench_rows": "\n".join(f"- {row}" for row in bench_rows) or "- none found in the bench's log",
    }
    (ROOT / arguments.doc).write_text(markdown(rows, offsets, points, context))
    print(f"model bench: {command or 'an earlier run'}")
    print(f"converter record: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, measure.MeasureError, subprocess.CalledProcessError, subprocess.TimeoutExpired,
            KeyError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
