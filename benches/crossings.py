#!/usr/bin/env python3
"""Crossings run: threshold, ramp and blanking at the crossings that the locked corners leave out."""

import argparse
import datetime
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
DOCUMENT = ROOT / "doc" / "crossings.md"

CROSSINGS = ["ss_hot", "ff_cold", "ss_cold_low_rc", "ff_hot_high_rc"]
BENCHES = ["threshold", "ramp", "blanking"]
EXTRA = [("ss_cold", "ramp_code31")]

SHOWN = {
    "threshold": ["trim_code", "vth_trimmed_mv", "vth_untrimmed_mv", "trim_cover_mv"],
    "ramp": ["trim_code", "vth_trimmed_mv", "slope_mv_per_us", "delay_ns"],
    "ramp_code31": ["trim_code", "vth_trimmed_mv", "slope_mv_per_us", "release_pulses", "delay_ns"],
    "blanking": ["trim_code", "vth_trimmed_mv", "resolve_ns", "false_ns", "switch_across_v"],
}
OPTIONAL = {"threshold": ["step_min_lsb", "step_max_lsb"], "ramp": ["stage1_gain"], "ramp_code31": ["stage1_gain"], "blanking": ["gate_excess_v", "path_ohm"]}

ROW = re.compile(r"^row (\w+), ([^:]+)")


def configuration(path):
    """Corners and rows of a configuration and of everything it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    rows = {row["name"]: row for row in data.get("spec", [])}
    if "include" in data:
        more_corners, more_rows = configuration(data["include"])
        corners.update(more_corners)
        rows.update(more_rows)
    return corners, rows


def figures(text, required, optional):
    """The bench's figures: every required one, which must be there, and whichever optional ones are."""
    values = measure.figures(text, required)
    for name in optional:
        try:
            values.update(measure.figures(text, [name]))
        except measure.MeasureError:
            pass
    return values


def view(out):
    """Which netlist of each of the detector's own cells was simulated, from the names signoff gave them."""
    kinds = {}
    for netlist in sorted((out / "netlists").glob("*.spice")):
        cell, _, kind = netlist.name[:-len(".spice")].partition(".")
        if not kind:
            with netlist.open() as text:
                kind = "extraction" if "extracted" in text.readline() else "netlist"
        if not cell.startswith("sky130_"):
            kinds.setdefault(kind, []).append(cell)
    if not kinds:
        return "unknown (no netlists)"
    if list(kinds) == ["schematic"]:
        return "schematic"
    return "; ".join(f"{kind} of {', '.join(cells)}" for kind, cells in sorted(kinds.items()))


def simulate(corner, settings, benches, out):
    """One signoff sim at one crossing, two simulations at a time; its output is kept beside the folder."""
    # The threshold row's own temperatures and supplies would replace the crossing's, so pin both with --at.
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2",
               "--at", f"temp={settings['temp']}", "--at", f"vdd={settings['vdd']}", "--out", str(out / corner)]
    print("$ " + shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    (out / f"{corner}.log").write_text(result.stdout + result.stderr + f"exit {result.returncode}\n")


def collect(corner, benches, out, rows):
    """Figures, rows and failures of one crossing, read back from its folder and signoff's output."""
    log = out / f"{corner}.log"
    if not log.exists():
        return {bench: {"values": {}, "problem": "not run", "rows": {}} for bench in benches}, "none", "never"
    lines = log.read_text().splitlines()
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime).strftime("%Y-%m-%d %H:%M")

    outcome = {}
    for bench in benches:
        logs = sorted((out / corner / "spec" / bench).glob("*/command.log"))
        values, problem = {}, None
        if len(logs) != 1:
            problem = f"{len(logs)} runs found"
        else:
            try:
                values = figures(logs[0].read_text(), SHOWN[bench] + ["sw_min_v", "sw_max_v"], OPTIONAL.get(bench, []))
            except measure.MeasureError as error:
                problem = str(error)
        said = [line for line in lines if line.startswith(f"{bench} ")]
        if problem and said:
            problem += " (" + " ".join(said)[:300] + ")"
        outcome[bench] = {"values": values, "problem": problem, "rows": {}}

    for line in lines:
        match = ROW.match(line)
        if match and match[1] in rows:
            bench = rows[match[1]]["figure"].split(".")[0]
            if bench in outcome:
                # signoff sim names every row's netlist "the schematic"; the Netlist column says what ran
                outcome[bench]["rows"][match[1]] = match[2].replace(" on the schematic", "")
    status = lines[-1] if lines else ""
    if status not in ("exit 0", "exit 1"):
        for entry in outcome.values():
            entry["problem"] = entry["problem"] or f"signoff sim ended with {status or 'nothing'}"
    return outcome, view(out / corner), date


def listing(values, names):
    return ", ".join(f"{name} {values[name]:g}" for name in names if name in values) or "none"


def document(corners, results, command, written):
    lines = [
        "# Crossings",
        "",
        "The locked corners pair slow devices with the cold, low supply and fast devices with the hot, high "
        "supply, and each process with its resistors and capacitors at the same extreme. The crossings below "
        "take the other pairings once, with no mismatch samples. Each runs the threshold, ramp and blanking "
        "benches, and the ramp is also taken at trim code 31 at ss_cold, where stage 1 is slowest once the "
        "frontend is drawn with its group switches on `d1`. The run is kept out of CI, and `make crossings` "
        "repeats it and rewrites this file.",
        "",
        "| Crossing | Process | Temperature (°C) | Supply (V) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name in [*CROSSINGS, *(corner for corner, _ in EXTRA)]:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} | "
                     f"{corner.get('res', 'typical')} |")
    lines += [
        "",
        "The benches trim by the full sweep at 27 °C and 1.8 V and then move to the crossing, as in the locked "
        "runs. The threshold bench is pinned to the crossing's own temperature and supply, since its row would "
        "otherwise sweep them. `ramp_code31` forces code 31 and measures its delay from the DC threshold at "
        "that code, which it prints as `vth_trimmed_mv`. With no mismatch that threshold lies near −13 mV, "
        "lower than the park units cover (5.6 mV at −40 °C), so the parked stage sits on the reverse side and "
        "`zc` may pulse once at release. The bench counts such pulses (`release_pulses`) and times the delay "
        "from the crossing, with `zc` low there. A trimmed part at code 31 has its threshold near zero and "
        "parks on the forward side. The rows are those of `signoff/bunzcd.toml` as signoff judged them at the "
        "crossing, and `ramp_delay_code31` holds the code 31 delay to the same 100 ns.",
        "",
        "## Results",
        "",
        f"This file was written on {written} by `{command}`, and each crossing's date is that of its "
        "last run. `python3 benches/crossings.py --corner NAME` reruns one crossing and rewrites the file.",
        "",
        "| Crossing | Run | Bench | Netlist | Figures | Lowest sw (V) | Highest sw (V) | Rows |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for (corner, bench), (entry, netlist, date) in results.items():
        values = entry["values"]
        low = f"{values['sw_min_v']:g}" if "sw_min_v" in values else "none"
        high = f"{values['sw_max_v']:g}" if "sw_max_v" in values else "none"
        rows = "; ".join(f"{name} {status}" for name, status in entry["rows"].items()) or "no row"
        figures_text = listing(values, SHOWN[bench] + OPTIONAL.get(bench, []))
        if entry["problem"]:
            figures_text = f"failed: {figures_text}"
            failures.append(f"- {bench} at {corner}: {entry['problem']}.")
        lines.append(f"| {corner} | {date} | {bench} | {netlist} | {figures_text} | {low} | {high} | {rows} |")
    lines += ["", "## Failures", ""]
    lines += failures or ["Every bench ran to the end at every crossing."]
    missed = [f"- {name} at {corner} ({bench}): {status}." for (corner, bench), (entry, _, _) in results.items()
              for name, status in entry["rows"].items() if not status.startswith("met")]
    lines += ["", "Rows not met at a crossing:", ""] + missed if missed else ["", "Every row was met at every crossing."]
    DOCUMENT.write_text("\n".join(lines) + "\n")
    return failures, missed


def main():
    plan = {corner: BENCHES for corner in CROSSINGS}
    for corner, bench in EXTRA:
        plan.setdefault(corner, []).append(bench)
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--corner", action="append", choices=list(plan), help="run only this crossing (repeatable)")
    parser.add_argument("--report", action="store_true", help="rewrite the document from the runs in --out")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners, rows = configuration(CONFIG)
    unknown = [name for name in plan if name not in corners]
    if unknown:
        raise SystemExit(f"{CONFIG} has no corner {', '.join(unknown)}")

    for corner in [] if arguments.report else arguments.corner or plan:
        simulate(corner, corners[corner], plan[corner], out)

    results = {}
    for corner, benches in plan.items():
        outcome, netlist, date = collect(corner, benches, out, rows)
        for bench in benches:
            results[(corner, bench)] = (outcome[bench], netlist, date)
    command = shlex.join(["python3", "benches/crossings.py", *sys.argv[1:]])
    if arguments.report:
        command += "` from the runs that `make crossings` left in `" + arguments.out
    written = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    failures, missed = document(corners, results, command, written)
    print(f"{DOCUMENT.relative_to(ROOT)}: {len(results)} runs, {len(failures)} failed, {len(missed)} rows not met")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
