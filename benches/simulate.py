"""Deck assembly and ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

FAILURES = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                      r"|.*no such vector|.*measure .* failed|.*could not find|.*vector .* is not available)", re.IGNORECASE)


TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# blank stays high this long after en rises, the detector's wake-up time
WAKE_TIME = 2e-6
FLAGS = [f"flag{code}" for code in range(32)]

# Halvings of the -0.12 V to 0.12 V output range: 30 uV of output, about 6 uV of drop
BISECTIONS = 13


class Corner:
    """The corner that signoff asks for, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ.get("SIGNOFF_DIR") or ".")
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")


def preamble(corner):
    return "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'bunzcd.spice'}",
        f".include {ROOT / 'benches' / 'power_stage.spice'}",
    ])


def detector(code=0b01101, en=1, blank=0, waves=None, trim_sources=True, dut=None, supply="dc {vsup}"):
    """The detector on the power stage, with trim, en and blank from alterable sources through kit buffers.

    waves maps a source name (ven, vblank) to a waveform that replaces its level; dut, lines of SPICE,
    takes the place of the transistor-level instance xdut; supply is the supply source's value."""
    dut = dut or "xdut vdd vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd"
    levels = {f"vt{bit}": code >> bit & 1 for bit in range(5)} if trim_sources else {}
    levels.update(ven=en, vblank=blank)
    waves = waves or {}
    sources = "\n".join(f"{name} {name}src 0 " + waves.get(name, f"dc {{vsup*{level}}}") for name, level in levels.items())
    return f"""
* the detector comes first, so that every deck of a sample draws the same mismatch for it
{dut}

.param vsup=1.8
vsupply supply 0 {supply}
rsupply supply vdd 1
vinput vin 0 dc {{vsup}}

* power stage, Kelvin sense lines, detector ground
xron vin 0 rondrain ron_probe
rsense drain sw 1
rsensegnd swgnd 0 1
rground vss 0 1

{sources}
xen vdd vss vensrc en logic_in
xblank vdd vss vblanksrc blank logic_in
xt4 vdd vss vt4src trim4 logic_in
xt3 vdd vss vt3src trim3 logic_in
xt2 vdd vss vt2src trim2 logic_in
xt1 vdd vss vt1src trim1 logic_in
xt0 vdd vss vt0src trim0 logic_in
xload vdd vss zc zcb flag_load
"""


def set_supply(volts):
    """Control lines that move every supply and logic level to volts."""
    return f"alterparam vsup = {volts}\nreset"


def set_code(code, volts):
    return "\n".join(f"alter vt{bit} dc = {volts if code >> bit & 1 else 0}" for bit in range(5))


def run(corner, name, text):
    """Run one deck in the corner's folder; fail on any simulator error."""
    return run_in(corner.folder, name, text)


def switch_on_dc(inductance="100u", resistance=5, output="dc 0"):
    """Low side on, high side off, current set by the converter output (the value of voutput) through
    the resistance and the inductor."""
    return f"""
vls lssrc 0 dc {{vsup}}
vhs hssrc 0 dc 0
xls vdd vss lssrc ls_on logic_in
xhs vdd vss hssrc hs_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout {inductance}
routput vout outsrc {resistance}
voutput outsrc 0 {output}
"""


def trim_lines(temp, vdd, codes=range(32)):
    """Control lines: the code sweep with the input shorted; flagN is zc at code N.

    The sweep leaves the trimmed code (the highest whose flag is low, as the search keeps a bit while
    zc = 0) set on the trim sources and echoed as tcode, or code 0 with tfound = 0 when every flag is high."""
    trip = vdd / 2
    lines = [f"option temp={temp}", set_supply(vdd), "set tcode = 0", "set tfound = 0"]
    lines += [f"set c{bit} = 0" for bit in range(5)]
    for code in codes:
        lines += [set_code(code, vdd), "op", f"let flag{code} = v(zc)", f'echo "flag{code} = $&flag{code}"',
                  f"if flag{code} < {trip}", f"set tcode = {code}", "set tfound = 1"]
        lines += [f"set c{bit} = {code >> bit & 1}" for bit in range(5)]
        lines.append("end")
    lines += ['echo "tcode = $tcode"', 'echo "tfound = $tfound"']
    return lines


def trimmed_code_lines(vdd):
    """Control lines: put the code that trim_lines chose back on the trim sources, at levels of vdd."""
    lines = []
    for bit in range(5):
        lines += [f"let level = $c{bit} * {vdd}", f"alter vt{bit} dc = $&level"]
    return lines


def offset_code_lines(vdd):
    """Control lines: put the trimmed code plus one, held at 31, on the trim sources and echo it as ocode.

    This is the code that the search drives with its offset set; trim_lines must have run first."""
    lines = []
    for code in range(32):
        stepped = min(code + 1, 31)
        lines += [f"if $tcode = {code}", set_code(stepped, vdd), f"set ocode = {stepped}", "end"]
    return lines + ['echo "ocode = $ocode"']


def threshold_lines(code, vdd, label, table=None):
    """Control lines: the threshold at one code (None: the code already set) by bisection on the
    inductor current with DC operating points, echoed as label in mV (sense line minus ground line).

    Variables, not vectors, carry the bounds, since each op opens a new plot."""
    trip = vdd / 2
    lines = [] if code is None else [set_code(code, vdd)]
    lines += [
        "set lo = -0.12", "set hi = 0.12",
        f"repeat {BISECTIONS}",
        "let mid = ($lo + $hi) / 2", 'set midv = "$&mid"',
        "alter voutput dc = $midv", "op",
        f"if v(zc) > {trip}", "set hi = $midv", "else", "set lo = $midv", "end",
        "end",
        "let mid = ($lo + $hi) / 2", 'set midv = "$&mid"', "alter voutput dc = $midv", "op",
        f"let {label} = (v(sw) - v(swgnd)) * 1e3",
        f'echo "{label} = $&{label}"',
    ]
    if table:
        lines += ["let low = $midv - 0.5m", "let high = $midv + 0.5m", "dc voutput $&low $&high 50u",
                  f"wrdata {table} v(sw)-v(swgnd) v(xdut.d1)-v(xdut.dr)"]
    return lines


def trimmed_lines(corner):
    """Control lines: trim by the full sweep at 27 C and 1.8 V, then move to the corner with that code set."""
    return [*trim_lines(TRIM_TEMP, TRIM_VDD), f"option temp={corner.temp}", set_supply(corner.vdd),
            *trimmed_code_lines(corner.vdd)]


def swept_code(values, vdd):
    """The code that the sweep's flags give, or None when every flag is high."""
    return measure.trim_code([values[name] > vdd / 2 for name in FLAGS])


def threshold_at(corner, forced=None):
    """Trimmed code, DC threshold (mV), on-resistance (ohm) and stage 1 gain at the corner, from one deck.

    forced, a code, takes the place of the trim sweep."""
    if forced is None:
        setting = trimmed_lines(corner)
    else:
        setting = [f"option temp={corner.temp}", set_supply(corner.vdd), f'echo "tcode = {forced}"']
    text = "\n".join([
        "* bunzcd trim, threshold and on-resistance", preamble(corner), detector(0b01101 if forced is None else forced),
        switch_on_dc(),
        ".control", "set num_threads=1", *setting,
        "op", "let ron = v(rondrain) / 10m", 'echo "ron = $&ron"',
        *threshold_lines(None, corner.vdd, "vth", "gain.txt"), ".endc", ".end"]) + "\n"
    values = measure.figures(run(corner, "dc", text), ["tcode", "ron", "vth"])
    _, (sense, stage1) = measure.table(corner.folder / "gain.txt", 2)
    gain = (stage1[-1] - stage1[0]) / (sense[-1] - sense[0])
    return int(values["tcode"]), values["vth"], values["ron"], gain


def pwl(points):
    """A PWL source from (time, value) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pulse_points(level, edges, rise=2e-9):
    """Logic waveform from 0, toggling at each time in edges with 2 ns edges."""
    points, state = [(0.0, 0.0)], 0.0
    for time in edges:
        points.append((time, state))
        state = level - state
        points.append((time + rise, state))
    return points


def switching(inductance, vout, hs_edges, ls_edges, vdd):
    """The power stage driven in time: hs_on and ls_on toggle at the given times, vout is a PWL list."""
    return f"""
vls lssrc 0 {pwl(pulse_points(vdd, ls_edges))}
vhs hssrc 0 {pwl(pulse_points(vdd, hs_edges))}
xls vdd vss lssrc ls_on logic_in
xhs vdd vss hssrc hs_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout {inductance:.6g}
routput vout outsrc 0.1
voutput outsrc 0 {pwl(vout)}
"""


def transient(corner, name, body, stop, saved, step=1e-9, setup=()):
    """Run a transient at the corner and return the time axis and the saved signals; step is the longest.

    setup holds control lines that must come first, such as pre_osdi."""
    text = "\n".join([
        f"* bunzcd {name}", preamble(corner), body, ".control", *setup, "set num_threads=1",
        f"option temp={corner.temp}", set_supply(corner.vdd), f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {name}.txt " + " ".join(saved), ".endc", ".end"]) + "\n"
    run(corner, name, text)
    return measure.table(corner.folder / f"{name}.txt", len(saved))


def main(body, name):
    """Run a bench's main; a measurement or tool that fails exits non-zero with its reason."""
    try:
        body()
    except (measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def run_in(folder, name, text, timeout=1800):
    """Run one deck in the given folder; fail on any simulator error."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURES.match(line.strip())]
    if result.returncode != 0 or bad:
        raise measure.MeasureError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(bad[:3]))
    return log
