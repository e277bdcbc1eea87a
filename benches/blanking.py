#!/usr/bin/env python3
"""Blanking bench: body-diode swings of sw in both directions, then release above and below the threshold."""

import math
import sys

import measure
import simulate

SLOPE = 20e3
HIGH_START, HIGH_STOP = 2e-6, 4e-6
DEAD = 20e-9
SETTLE = 300e-9  # current brought to its target while the switch is on and blanked
RELEASE = HIGH_STOP + DEAD + 460e-9
WINDOW = 1e-6
FORWARD = 1e-3  # inductor current when the high side opens, so the low side's body diode conducts
REVERSE = -3e-3  # current into vin when the high side opens, so its own body diode carries sw above vdd
DIODE = 0.65
CASES = {"above5": 5.0, "below1": -1.0, "below5": -5.0}

# Earliest release: blank's source falls 0.5 ns after ls_on's, which puts the pins 0.6 to 1.0 ns apart
EARLY = 0.5e-9

# Power-up: the supply rises from 0 V with mid at 0 V, and the detector wakes one wake-up time
# after en rises
RAMP = 1e-6
PROBE = 50e-9

PATH = ["xdut", "xblanking"]
MOS = ("nfet", "pfet")


# netlist reading

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(*texts):
    """Every .subckt of the texts: name -> (ports, body lines)."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(line)
    return found


def instance(line):
    """Name, nodes and model (or subcircuit) of an X line; parameters dropped."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise measure.MeasureError(f"not an instance: {line!r}")
    return words[0], words[1:-1], words[-1]


def flatten(circuits, bench_line, path):
    """The last cell of path, its ports mapped to the bench's node names, and the prefix of its own nodes.

    bench_line is the bench's instance of the first cell in path."""
    name, nodes, cell = instance(bench_line.lower())
    if name != path[0]:
        raise measure.MeasureError(f"the bench line names {name}, not {path[0]}")
    prefix = ""
    for depth, step in enumerate(path):
        if cell not in circuits:
            raise measure.MeasureError(f"no subcircuit {cell}")
        ports, body = circuits[cell]
        if len(ports) != len(nodes):
            raise measure.MeasureError(f"{step} gives {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        names = dict(zip(ports, nodes))
        prefix += step + "."
        if depth + 1 == len(path):
            return cell, names, prefix
        lines = [line for line in body if line.split()[0] == path[depth + 1]]
        if len(lines) != 1:
            raise measure.MeasureError(f"{cell} holds {len(lines)} instances named {path[depth + 1]}")
        _, inner, cell = instance(lines[0])
        nodes = [global_name(names, prefix, node) for node in inner]
    raise measure.MeasureError("an empty path")


def global_name(ports, prefix, node):
    """A node of a cell in the bench's terms: its port's outer node, ground, or its hierarchical name."""
    if node == "0":
        return node
    return ports.get(node, prefix + node)


def devices(circuits, bench_line, path):
    """Every MOS device of the cell at path as (name, drain, gate, source, body) in the bench's node names."""
    cell, ports, prefix = flatten(circuits, bench_line, path)
    found = []
    for line in circuits[cell][1]:
        if not line.startswith(("x", "m")):
            continue
        name, nodes, model = instance(line)
        if not any(kind in model for kind in MOS):
            continue
        if len(nodes) != 4:
            raise measure.MeasureError(f"{name} has {len(nodes)} terminals")
        found.append((name, *[global_name(ports, prefix, node) for node in nodes]))
    if not found:
        raise measure.MeasureError(f"no MOS device in {cell}")
    return found


def gate_excess(terminals, supply):
    """Largest difference between a device's gate and another of its terminals, less the supply.

    terminals maps each device to (drain, gate, source, body) waveforms; returns (excess, device)."""
    worst, which = None, None
    for name, (drain, gate, source, body) in terminals.items():
        for other in (drain, source, body):
            if len(other) != len(gate) or not gate:
                raise measure.MeasureError(f"{name}: waveforms of unequal length")
            gap = max(abs(g - o) for g, o in zip(gate, other))
            if worst is None or gap > worst:
                worst, which = gap, name
    if worst is None:
        raise measure.MeasureError("no device to judge")
    return worst - supply, which


def largest_across(terminals):
    """Largest voltage between any two terminals of any one device."""
    return max(max(abs(a - b) for a, b in zip(first, second))
               for waves in terminals.values() for index, first in enumerate(waves) for second in waves[index + 1:])


# cases

def blanking_devices(corner):
    """Each device of the blanking cell in the detector deck, with its terminal nodes."""
    bench_line = next(line for line in simulate.detector().splitlines() if line.startswith("xdut "))
    netlists = [open(corner.netlist).read(), (simulate.ROOT / "spice" / "bunzcd.spice").read_text()]
    return devices(subcircuits(*netlists), bench_line, PATH)


def supply_ramp(vdd, stop):
    """Supply points rising from 0 V to vdd over RAMP and held to stop."""
    if stop <= RAMP:
        raise measure.MeasureError(f"the run ends at {stop} s, within the {RAMP} s ramp")
    return [(0.0, 0.0), (RAMP, vdd), (stop, vdd)]


def case(corner, listed, code, vth_mv, ron, name, release, overdrive_mv=None, en=1, reverse=False, held=False,
         ramp=False):
    """One blanked switch-off and turn-on, with the gates of the listed devices recorded; release is the
    time at which the blank source falls.

    overdrive_mv puts the drop at release that far above the threshold (None holds the forward current). A reverse case opens the high side
    with REVERSE flowing into vin and stays blanked. A ramp case raises the supply from 0 V with mid at 0 V
    before the high side turns on, while vin stays at the corner's supply."""
    vdd = corner.vdd
    inductance = ron * 1.0 / SLOPE
    turn_on = HIGH_STOP + DEAD
    # The stop lies off the 1 ns grid of the edges: a last step of 1e-21 s after a run of whole steps
    # stopped the simulator at ff_hot.
    stop = release + WINDOW + 0.3e-9
    beyond = stop + 1e-6

    # vout sets di/dt: to the opening current on the high side, to the target on the low side, then held
    if reverse:
        charging = vdd - REVERSE * inductance / (HIGH_STOP - HIGH_START)
        vout = [(0, charging), (HIGH_STOP, charging), (HIGH_STOP + 2e-9, 0.0), (beyond, 0.0)]
    else:
        current = FORWARD if overdrive_mv is None else -(vth_mv + overdrive_mv) * 1e-3 / ron
        target = -current * ron
        charging = vdd - FORWARD * inductance / (HIGH_STOP - HIGH_START)
        falling = ((FORWARD - current) * inductance - DIODE * DEAD) / (DEAD + SETTLE)
        vout = [(0, charging), (HIGH_STOP, charging), (HIGH_STOP + 2e-9, falling),
                (turn_on + SETTLE, falling), (turn_on + SETTLE + 2e-9, target), (beyond, target)]

    # With the detector unpowered nothing can hold a gate near sw, so the output waits at 0 V for the
    # supply and rises to its first level, with both switches off, before the high side turns on
    if ramp:
        vout = [(0.0, 0.0), (RAMP, 0.0), (RAMP + 0.5e-6, vout[0][1])] + vout[1:]

    # blanked from the operating point on, since sw starts at vout with both switches off
    blank = [(0.0, vdd), (beyond, vdd)] if held else [(0.0, vdd), (release, vdd), (release + 2e-9, 0.0), (beyond, 0.0)]
    waves = {"vblank": simulate.pwl(blank)}
    supply = "dc {vsup}"
    if ramp:
        # the logic levels rise with the supply that powers their buffers
        rising = supply_ramp(vdd, beyond)
        supply = simulate.pwl(rising)
        waves = {"vblank": simulate.pwl(rising)}
        waves.update({f"vt{bit}": simulate.pwl([(t, v * (code >> bit & 1)) for t, v in rising]) for bit in range(5)})
    body = simulate.detector(code, en=en, waves=waves, supply=supply)
    if ramp:
        body += "\n.ic v(xdut.xblanking.mid)=0\n"

    # Trapezoidal integration rings by tens of mV on the logic nodes at each edge, which this figure would count
    body += "\n.option method=gear\n"
    body += simulate.switching(inductance, vout, [HIGH_START, HIGH_STOP], [turn_on], vdd)

    nodes = sorted({node for _, *terminals in listed for node in terminals})
    saved = ["v(sw)-v(swgnd)", "v(zc)", "v(blank)", "v(ls_on)"] + [f"v({node})" for node in nodes]
    times, (sense, flag, blank, driver, *waves_out) = simulate.transient(corner, name, body, stop, saved)
    voltage = dict(zip(nodes, waves_out))
    terminals = {device: [voltage[node] for node in (drain, gate, source, bulk)]
                 for device, drain, gate, source, bulk in listed}
    excess, worst = gate_excess(terminals, vdd)
    result = {"sw_min": min(voltage["sw"]), "sw_max": max(voltage["sw"]), "excess": excess, "worst": worst,
              "across": largest_across(terminals), "drop_mv": None, "resolve_ns": None, "high_ns": 0.0,
              "delay_ns": None}
    if held:
        return result

    released = measure.crossing(times, blank, vdd / 2, "fall", HIGH_STOP)
    switched = measure.crossing(times, driver, vdd / 2, "rise", HIGH_STOP)
    window = [(t, f) for t, f in zip(times, flag) if released <= t <= released + WINDOW]
    rises = measure.crossings(times, flag, vdd / 2, "rise", released)
    result.update(
        drop_mv=next(v for t, v in zip(times, sense) if t >= released) * 1e3,
        resolve_ns=(rises[0] - released) * 1e9 if rises else None,
        high_ns=sum(t1 - t0 for (t0, f0), (t1, f1) in zip(window, window[1:]) if f0 > vdd / 2 and f1 > vdd / 2) * 1e9,
        delay_ns=(released - switched) * 1e9)
    return result


# path resistance

# Detector around the blanking cell, every pin through a kit buffer or resistor
RIG = """
.subckt path_rig vdd ensrc blanksrc testsrc swreturn gndreturn t4 t3 t2 t1 t0
xen vdd 0 ensrc en logic_in
xblank vdd 0 blanksrc blank logic_in
xt4 vdd 0 t4 trim4 logic_in
xt3 vdd 0 t3 trim3 logic_in
xt2 vdd 0 t2 trim2 logic_in
xt1 vdd 0 t1 trim1 logic_in
xt0 vdd 0 t0 trim0 logic_in
xrswitch sw swreturn 0 sky130_fd_pr__res_high_po_5p73 l=1
xrground swgnd gndreturn 0 sky130_fd_pr__res_high_po_5p73 l=1
xrtests testsrc xs 0 sky130_fd_pr__res_high_po_0p35 l=180
xrtestr testsrc xr 0 sky130_fd_pr__res_high_po_0p35 l=180
xblanking vdd 0 en blank sw swgnd xs xr park hold blanking
xbias vdd 0 en pbias bias
xfrontend vdd 0 pbias xs xr trim4 trim3 trim2 trim1 trim0 park d1 dr frontend
xgain2 vdd 0 pbias d1 dr hold zc gain2
xflag zc 0 0 vdd vdd zcb sky130_fd_sc_hd__inv_1
.ends path_rig
"""

# testsrc at TEST_LEVEL drives about 1 uA through each test resistor (0.35 by 180 um)
TEST_LEVEL = 0.2
TEST_CURRENT = 1e-6
COPIES = ("test", "bare")

# drops and returned currents of both copies, in the order the decks write them
READINGS = [f"{kind}{copy}" for kind in ("sensedrop", "replicadrop", "sensecurrent", "replicacurrent")
            for copy in COPIES]


def resistance(drop, bare_drop, current, bare_current):
    """A path's resistance (ohm) from the change in its drop over the change in the current it returns,
    the copy that carries the test current against the bare copy."""
    for value in (drop, bare_drop, current, bare_current):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise measure.MeasureError(f"not a finite number: {value!r}")
    step = current - bare_current
    if not TEST_CURRENT / 2 <= step <= 2 * TEST_CURRENT:
        raise measure.MeasureError(f"a test current of {step * 1e6:.3g} uA, not about {TEST_CURRENT * 1e6:.3g} uA")
    ohm = (drop - bare_drop) / step
    if ohm <= 0:
        raise measure.MeasureError(f"a path of {ohm:.4g} ohm")
    return ohm


def path_pair(readings):
    """Sense and replica path resistance (ohm) from the READINGS of both copies."""
    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise measure.MeasureError("missing: " + ", ".join(missing))
    return tuple(resistance(readings[f"{side}droptest"], readings[f"{side}dropbare"],
                            readings[f"{side}currenttest"], readings[f"{side}currentbare"])
                 for side in ("sense", "replica"))


def rig_lines(supply, enable, blank, test):
    """The sources and both copies of the rig with their meters; each argument is a list of (time, value)
    points, and the trim sources give code 01101 at the supply's level. The bare copy's test resistors
    go to ground."""
    sources = {"vsupply vdd": supply, "ven ensrc": enable, "vblank blanksrc": blank, "vtest testsrc": test}
    sources.update({f"vt{bit} t{bit}": [(time, value * (0b01101 >> bit & 1)) for time, value in supply]
                    for bit in range(5)})
    lines = [RIG] + [f"{name} 0 {simulate.pwl(points)}" for name, points in sources.items()]
    for copy in COPIES:
        source = "testsrc" if copy == "test" else "0"
        lines += [f"x{copy} vdd ensrc blanksrc {source} sw{copy} gnd{copy} t4 t3 t2 t1 t0 path_rig",
                  f"vsw{copy} sw{copy} 0 dc 0", f"vgnd{copy} gnd{copy} 0 dc 0"]
    return "\n".join(lines)


def reading_vectors():
    """The vectors behind READINGS, in their order."""
    vectors = {}
    for copy in COPIES:
        vectors[f"sensedrop{copy}"] = f"v(x{copy}.xs)-v(x{copy}.sw)"
        vectors[f"replicadrop{copy}"] = f"v(x{copy}.xr)-v(x{copy}.swgnd)"
        vectors[f"sensecurrent{copy}"] = f"i(vsw{copy})"
        vectors[f"replicacurrent{copy}"] = f"i(vgnd{copy})"
    return [vectors[name] for name in READINGS]


def saved():
    """The nodes and meters that READINGS need."""
    return " ".join([f"v(x{copy}.{node})" for copy in COPIES for node in ("xs", "sw", "xr", "swgnd")]
                    + [f"i(v{meter}{copy})" for copy in COPIES for meter in ("sw", "gnd")])


def path_resistance(corner):
    """Sense and replica path resistance (ohm), sensing at code 01101 with sw and swgnd near 0 V."""
    vdd = corner.vdd
    readings = dict(zip(READINGS, reading_vectors()))

    # both copies in one operating point, so the frontend's own current drops out of the difference
    text = "\n".join([
        "* bunzcd blanking path resistance", simulate.preamble(corner),
        rig_lines([(0.0, vdd)], [(0.0, vdd)], [(0.0, 0.0)], [(0.0, TEST_LEVEL)]),
        ".control", "set num_threads=1", f"option temp={corner.temp}", f"save {saved()}", "op",
        *[f"let {name} = {vector}" for name, vector in readings.items()],
        *[f'echo "{name} = $&{name}"' for name in readings], ".endc", ".end"]) + "\n"
    return path_pair(measure.figures(simulate.run(corner, "path", text), READINGS))


def woken_path(corner):
    """Sense and replica path resistance (ohm) and mid (V) PROBE after the first release, from a transient
    in which the supply rises from 0 V with mid at 0 V, en rises once the supply is up and blank falls
    the wake-up time later."""
    vdd = corner.vdd
    woken = RAMP + simulate.WAKE_TIME
    moment = woken + PROBE
    stop = moment + 100.3e-9
    supply = supply_ramp(vdd, stop)
    enable = [(0.0, 0.0), (RAMP, 0.0), (RAMP + 2e-9, vdd), (stop, vdd)]
    blank = [(0.0, 0.0), (RAMP, vdd), (woken, vdd), (woken + 2e-9, 0.0), (stop, 0.0)]

    # The frontend's own current leaves through the same path and is still settling just after the
    # release, so there is no operating point to subtract. We take the drop against a second copy of
    # the rig that sees the same edges without the test current, at the same moment.
    test = [(0.0, 0.0), (RAMP, 0.0), (RAMP + 2e-9, TEST_LEVEL), (stop, TEST_LEVEL)]
    text = "\n".join([
        "* bunzcd blanking path resistance after power-up and wake-up", simulate.preamble(corner),
        rig_lines(supply, enable, blank, test),
        ".ic v(xtest.xblanking.mid)=0 v(xbare.xblanking.mid)=0", ".option method=gear",
        ".control", "set num_threads=1", f"option temp={corner.temp}", f"save {saved()} v(xtest.xblanking.mid)",
        f"tran 1n {stop:.6g} 0 10n",
        "wrdata woken.txt " + " ".join(reading_vectors()) + " v(xtest.xblanking.mid)", ".endc", ".end"]) + "\n"
    simulate.run(corner, "woken", text)
    times, columns = measure.table(corner.folder / "woken.txt", len(READINGS) + 1)
    readings = {name: measure.value_at(times, column, moment) for name, column in zip(READINGS, columns)}
    return (*path_pair(readings), measure.value_at(times, columns[-1], moment))


def main():
    corner = simulate.Corner()
    code, vth_mv, ron, _ = simulate.threshold_at(corner)
    listed = blanking_devices(corner)
    late = {name: case(corner, listed, code, vth_mv, ron, name, RELEASE, overdrive) for name, overdrive in CASES.items()}
    early = case(corner, listed, code, vth_mv, ron, "early", HIGH_STOP + DEAD + EARLY)
    reverse = {f"reverse_en{en}": case(corner, listed, code, vth_mv, ron, f"reverse_en{en}", RELEASE, en=en,
                                       reverse=True, held=True) for en in (1, 0)}
    ramped = {f"ramp_{way}": case(corner, listed, code, vth_mv, ron, f"ramp_{way}", RELEASE, en=0,
                                  reverse=way == "reverse", held=True, ramp=True) for way in ("reverse", "forward")}
    results = {**late, "early": early, **reverse, **ramped}
    path, replica = path_resistance(corner)
    woken, woken_replica, woken_mid = woken_path(corner)

    above = results["above5"]
    if above["resolve_ns"] is None:
        raise measure.MeasureError("the flag never rose after a release 5 mV above the threshold")
    worst = max(results, key=lambda name: results[name]["excess"])
    print(f"largest gate excess in case {worst} at {results[worst]['worst']}", file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"vth_trimmed_mv = {vth_mv:.4f}")
    for name in [*CASES, "early"]:
        print(f"drop_{name}_mv = {results[name]['drop_mv']:.3f}")
    print(f"release_delay_ns = {early['delay_ns']:.3f}")
    print(f"sw_min_v = {min(r['sw_min'] for r in results.values()):.4f}")
    print(f"sw_max_v = {max(r['sw_max'] for r in results.values()):.4f}")
    for name, result in results.items():
        print(f"gate_excess_{name}_v = {result['excess']:.4f}")
    print(f"switch_across_v = {max(r['across'] for r in results.values()):.4f}")
    print(f"path_ohm = {path:.1f}")
    print(f"replica_ohm = {replica:.1f}")
    print(f"path_woken_ohm = {woken:.1f}")
    print(f"replica_woken_ohm = {woken_replica:.1f}")
    print(f"mid_woken_v = {woken_mid:.4f}")
    print(f"resolve_ns = {above['resolve_ns']:.3f}")
    print(f"false_ns = {max(results[name]['high_ns'] for name in ('below1', 'below5', 'early')):.3f}")
    print(f"gate_excess_v = {max(r['excess'] for r in results.values()):.4f}")


if __name__ == "__main__":
    simulate.main(main, "blanking")
