"""Figures taken from simulated waveforms and sweeps."""

import math
import os


class MeasureError(ValueError):
    pass


def _checked(xs, ys, least=2):
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} abscissae against {len(ys)} values")
    if len(xs) < least:
        raise MeasureError(f"{len(xs)} points, {least} needed")
    if not all(map(math.isfinite, xs + ys)):
        raise MeasureError("a value is not a finite number")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("the abscissa does not rise")
    return xs, ys


def box_tc_ppm(temps, volts):
    """Box method: (Vmax - Vmin) / (Vmean x temperature span), in ppm/C."""
    temps, volts = _checked(temps, volts)
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise MeasureError("the mean output is not positive")
    return (max(volts) - min(volts)) / (mean * (temps[-1] - temps[0])) * 1e6


def line_sensitivity_pct_per_v(supplies, volts):
    """(Vmax - Vmin) / (Vmean x supply span), in %/V."""
    supplies, volts = _checked(supplies, volts)
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise MeasureError("the mean output is not positive")
    return (max(volts) - min(volts)) / (mean * (supplies[-1] - supplies[0])) * 100


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    xs, ys = _checked(xs, ys)
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def best(figures):
    """The key with the smallest figure; the lowest key wins a tie."""
    if not figures:
        raise MeasureError("nothing to choose from")
    return min(sorted(figures), key=lambda key: figures[key])


def worst(figures):
    """The key with the largest figure; the lowest key wins a tie."""
    if not figures:
        raise MeasureError("nothing to choose from")
    return max(sorted(figures), key=lambda key: figures[key])


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside it."""
    times, values = _checked(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def settle_time(times, values, final, band, start=None):
    """Time from start after which the waveform stays within band of final.

    The waveform must end inside the band, and must leave it at least once after start, or the
    time would only say where the record began.
    """
    times, values = _checked(times, values)
    if band <= 0:
        raise MeasureError("the band must be positive")
    start = times[0] if start is None else start
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:g} lies outside the waveform")
    if abs(values[-1] - final) > band:
        raise MeasureError(f"the waveform ends {values[-1] - final:+.3g} from its final value, outside {band:g}")
    last_out = None
    for index in range(len(times) - 1, -1, -1):
        if times[index] < start:
            break
        if abs(values[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        raise MeasureError("the waveform never leaves the band after start")
    # interpolate the crossing into the band
    t0, v0, t1, v1 = times[last_out], values[last_out], times[last_out + 1], values[last_out + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return crossing - start


def first_crossing(times, values, level, rising=True, start=None):
    """Time of the first crossing of level in the given direction at or after start."""
    times, values = _checked(times, values)
    start = times[0] if start is None else start
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 < start:
            continue
        crossed = v0 < level <= v1 if rising else v0 > level >= v1
        if crossed:
            when = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            if when >= start:
                return when
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g}")


def read_columns(path, names=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        data = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if any(len(row) != len(header) for row in data):
        raise MeasureError(f"{path} has a line of another length than its header")
    columns = {name: [row[index] for row in data] for index, name in enumerate(header)}
    for name in names or ():
        if name not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


def print_figures(figures):
    """Figures as a bench prints them, one "name = value" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# widening of the reach, for codes, temperatures and supplies between the start-ups'
REACH_MARGIN = {"vref": 5e-3, "vreg": 20e-3}
# a start-up's end counts as reached when it moved less than a tenth of that over its last 0.5 s
REACH_DRIFT = {"vref": 0.5e-3, "vreg": 2e-3}
REACH_COLUMNS = ("vref", "vreg", "vref_drift", "vreg_drift")


def branch_ranges(columns, margin=REACH_MARGIN):
    """VREF and VREG ranges of the working branch, from the ends of the core's start-up transients.

    columns: vref, vreg and their drifts over each start-up's last 0.5 s, as the core_reach file
    of bench/core_nodesets.inc holds them. Each range runs from the lowest to the highest end,
    widened by margin.
    """
    for name in REACH_COLUMNS:
        if name not in columns:
            raise MeasureError(f"the start-up reach has no column {name}")
    if not columns["vref"]:
        raise MeasureError("the start-up reach holds no run")
    ranges = {}
    for name in ("vref", "vreg"):
        ends, drifts = columns[name], columns[f"{name}_drift"]
        if len(ends) != len(drifts) or not all(map(math.isfinite, list(ends) + list(drifts))):
            raise MeasureError(f"the start-up reach of {name} is not a column of numbers")
        if max(map(abs, drifts)) > REACH_DRIFT[name]:
            raise MeasureError(f"a start-up's {name} still moves {max(map(abs, drifts)):.3g} V in its last 0.5 s")
        ranges[name] = (min(ends) - margin[name], max(ends) + margin[name])
    return ranges


def on_branch(vreg, vref, ranges):
    """True when every point (vreg, vref) lies inside ranges["vreg"] and ranges["vref"]."""
    if vreg is None or vref is None:
        raise MeasureError("a branch point is missing")
    vreg, vref = list(vreg), list(vref)
    if not vreg or len(vreg) != len(vref):
        raise MeasureError(f"{len(vreg)} values of vreg against {len(vref)} of vref")
    if not all(map(math.isfinite, vreg + vref)):
        raise MeasureError("a branch point is not a finite number")
    try:
        (vreg_low, vreg_high), (vref_low, vref_high) = ranges["vreg"], ranges["vref"]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the branch ranges need a low and a high end for vreg and vref") from None
    return all(vreg_low <= g <= vreg_high and vref_low <= r <= vref_high for g, r in zip(vreg, vref))


def branch_holds(folder, stems, reach="core_reach"):
    """Whether every point in the wrdata files stems (columns v(vref) and v(xcore.vreg)) of folder
    lies on the working branch that the start-up reach file of the same run gives."""
    ranges = branch_ranges(read_columns(os.path.join(folder, reach), REACH_COLUMNS))
    for stem in stems:
        columns = read_columns(os.path.join(folder, stem), ["v(vref)", "v(xcore.vreg)"])
        if not on_branch(columns["v(xcore.vreg)"], columns["v(vref)"], ranges):
            return False
    return True
