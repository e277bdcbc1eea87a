"""Measurements shared by the bunzcd benches: crossings, delays, averages and thresholds."""

import math
import re


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _check(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError("fewer than two points")
    for value in (*times, *values):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number: {value!r}")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the axis is not ascending")


def crossings(times, values, level, edge="rise", after=None):
    """Every time at which values pass level in the given direction, interpolated linearly."""
    _check(times, values)
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge!r}")
    found = []
    for index in range(1, len(times)):
        start, end = values[index - 1] - level, values[index] - level
        rising = start < 0 <= end
        falling = start > 0 >= end
        if (edge == "rise" and rising) or (edge == "fall" and falling) or (edge == "either" and (rising or falling)):
            share = start / (start - end)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if after is None or moment > after:
                found.append(moment)
    return found


def crossing(times, values, level, edge="rise", after=None):
    """The first crossing, which must exist."""
    found = crossings(times, values, level, edge, after)
    if not found:
        raise MeasureError(f"no {edge} crossing of {level}" + (f" after {after}" if after is not None else ""))
    return found[0]


def delay(times, cause, cause_level, effect, effect_level, cause_edge="rise", effect_edge="rise", after=None):
    """From the first cause crossing to the first effect crossing after it."""
    start = crossing(times, cause, cause_level, cause_edge, after)
    return crossing(times, effect, effect_level, effect_edge, start) - start


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    _check(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside {times[0]} to {times[-1]}")

    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settle_time(times, values, target, band, start):
    """Time after start at which values enter target +- band and stay there to the end; None if they never do."""
    _check(times, values)
    if band <= 0 or target == 0:
        raise MeasureError("the band and the target must be non-zero")
    limit = abs(band * target)
    entered = None
    for moment, value in zip(times, values):
        if moment < start:
            continue
        inside = abs(value - target) <= limit
        if inside and entered is None:
            entered = moment
        elif not inside:
            entered = None
    return None if entered is None else entered - start


def threshold(sweep, flag, level):
    """The sweep value at which the flag first rises through level."""
    return crossing(sweep, flag, level, "rise")


def trim_code(flags):
    """The highest code whose flag is low with the input shorted, or None if every flag is high."""
    low = [code for code, flag in enumerate(flags) if not flag]
    return max(low) if low else None


def steps_lsb(thresholds):
    """Smallest and largest step between neighbouring codes, in units of the mean step."""
    if len(thresholds) < 3:
        raise MeasureError("need at least three codes")
    steps = [earlier - later for earlier, later in zip(thresholds, thresholds[1:])]
    mean = (thresholds[0] - thresholds[-1]) / (len(thresholds) - 1)
    if mean <= 0:
        raise MeasureError("the threshold does not fall with the code")
    return min(steps) / mean, max(steps) / mean


def trim_cover(at_lowest_code, at_highest_code):
    """Margin by which zero lies between the thresholds at the two end codes; negative when outside."""
    return min(at_lowest_code, -at_highest_code)


def value_at(times, values, moment):
    """The waveform's value at one moment inside the record, interpolated linearly."""
    _check(times, values)
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment} lies outside {times[0]} to {times[-1]}")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = 1.0 if span == 0 else (moment - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def worst_shift(reference, levels):
    """The shift from reference with the largest magnitude, signed."""
    for value in (reference, *levels):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number: {value!r}")
    return worst([level - reference for level in levels])


def worst(values, key=abs):
    """The value farthest from zero (or largest by key)."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=key)


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """Read 'name = number' lines; every name must be present and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError as error:
                raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    return found


def table(path, columns):
    """Read an ngspice wrdata file: pairs of (axis, value) columns, one row a line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    axis = [row[0] for row in rows]
    return axis, [[row[2 * index + 1] for row in rows] for index in range(columns)]


# Model parameters

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def thermal_voltage(temp_c):
    """kT/q in volts at a temperature in degrees Celsius."""
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def step_law(vth_code0, vth_code13, vth_code31, temp_c):
    """offset, n and x of vth(k) = offset + n*Ut*ln((1 + 13x)/(1 + kx)), fitted exactly to three thresholds (V).

    x follows from the ratio of the two spans, which grows with x from 13/18, then n from the lower span."""
    for value in (vth_code0, vth_code13, vth_code31, temp_c):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number: {value!r}")
    lower, upper = vth_code0 - vth_code13, vth_code13 - vth_code31
    if lower <= 0 or upper <= 0:
        raise MeasureError("the threshold does not fall with the code")
    target = lower / upper
    if target <= 13 / 18:
        raise MeasureError(f"span ratio {target:.4f} lies at or below 13/18, which no share gives")

    def ratio(share):
        return math.log(1 + 13 * share) / math.log((1 + 31 * share) / (1 + 13 * share))

    low, high = 1e-9, 100.0
    if ratio(high) < target:
        raise MeasureError(f"span ratio {target:.4f} needs a share above {high}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    share = math.sqrt(low * high)
    slope = lower / (thermal_voltage(temp_c) * math.log(1 + 13 * share))
    return vth_code13, slope, share


def step_law_threshold(code, offset, slope, share, temp_c, fixed=13):
    """The step law's threshold (V) at a code, with fixed units into the reference branch."""
    return offset + slope * thermal_voltage(temp_c) * math.log((1 + fixed * share) / (1 + code * share))


def low_frequency_delay(frequencies, phases, within=0.1):
    """Group delay (s) at low frequency: the least-squares slope of the phase (rad) against angular
    frequency over the points whose phase lies within the given radians of zero, the lag of a linear
    stage behind a ramp."""
    _check(frequencies, phases)
    points = [(2 * math.pi * f, phase) for f, phase in zip(frequencies, phases) if abs(phase) <= within]
    if len(points) < 2 or abs(phases[0]) > within:
        raise MeasureError(f"fewer than two points with a phase within {within} rad at the low end")
    delay = -sum(omega * phase for omega, phase in points) / sum(omega * omega for omega, _ in points)
    if delay <= 0:
        raise MeasureError("the phase leads at low frequency")
    return delay


def peaking(magnitudes):
    """Largest magnitude of a frequency response over its first (lowest-frequency) one; 1 when it never rises."""
    for value in magnitudes:
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number: {value!r}")
    if len(magnitudes) < 2:
        raise MeasureError("fewer than two points")
    if magnitudes[0] <= 0 or min(magnitudes) < 0:
        raise MeasureError("a magnitude is negative or the first is not positive")
    return max(magnitudes) / magnitudes[0]


def strict_figures(text, names, prefix=None):
    """Read 'name = number' lines strictly: every wanted name exactly once and finite, and every line that
    starts with prefix a figure that parses."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        wanted = match and (match[1] in names or prefix and match[1].startswith(prefix))
        if not match:
            if prefix and line.strip().startswith(prefix):
                raise MeasureError(f"unparsed figure: {line.strip()}")
            continue
        if not wanted:
            continue
        try:
            number = float(match[2])
        except ValueError as error:
            raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from error
        if not math.isfinite(number):
            raise MeasureError(f"{match[1]} is not finite: {match[2]!r}")
        if match[1] in found:
            raise MeasureError(f"{match[1]} printed twice")
        found[match[1]] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    return found
