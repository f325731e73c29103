"""Figures from the files that a bench wrote: python3 -m elkora.post BENCH [FOLDER]."""

import math
import os
import sys

from elkora import measure

CODES = range(32)


def _curves(folder, stem, codes):
    curves = {}
    for code in codes:
        columns = measure.read_columns(os.path.join(folder, f"{stem}_{code}"), ["v(vref)"])
        scale = next(iter(columns))
        curves[code] = (columns[scale], columns["v(vref)"])
    return curves


ZERO_CELSIUS = 273.15
PAIRS = {"v(vpair)": "", "v(vstack)": "stack_"}


def device_step(folder):
    columns = measure.read_columns(os.path.join(folder, "device_step"), [*PAIRS, "v(vlow)"])
    temps = columns["temp-sweep"]
    figures = {}
    for column, prefix in PAIRS.items():
        slope, intercept = measure.line_fit(temps, columns[column])
        figures[f"{prefix}step_mv"] = (intercept - slope * ZERO_CELSIUS) * 1e3
        figures[f"{prefix}step_slope_uv_per_k"] = slope * 1e6
    figures["stack_low_vsd_min_mv"] = min(columns["v(vlow)"]) * 1e3
    return figures


def core_tc(folder):
    points = ("coarse", "fine", "hot", "bare")
    stems = [f"core_tc_{code}" for code in CODES] + [f"core_tc_{point}" for point in points]
    if not measure.branch_holds(folder, stems):
        return {"branch_ok": 0}
    curves = _curves(folder, "core_tc", CODES)
    tc = {code: measure.box_tc_ppm(*curve) for code, curve in curves.items()}
    code = measure.best(tc)
    temps, volts = curves[code]

    # code 16 from transient operating points
    vref = {point: measure.read_columns(os.path.join(folder, f"core_tc_{point}"), ["v(vref)"])["v(vref)"][0]
            for point in points}
    return {
        "branch_ok": 1,
        "tc_best_ppm": tc[code],
        "best_code": code,
        "tc_untrimmed_ppm": tc[16],
        "vref_mv": measure.value_at(temps, volts, 27) * 1e3,
        "solver_shift_mv": abs(vref["fine"] - vref["coarse"]) * 1e3,
        "well_shift_mv": abs(vref["hot"] - vref["bare"]) * 1e3,
    }


def core_ls(folder):
    if not measure.branch_holds(folder, [f"core_ls_{code}" for code in CODES]):
        return {"branch_ok": 0}
    curves = _curves(folder, "core_ls", CODES)
    sensitivity = {code: measure.line_sensitivity_pct_per_v(*curve) for code, curve in curves.items()}
    code = measure.worst(sensitivity)
    return {"branch_ok": 1, "ls_pct_per_v": sensitivity[code], "ls_worst_code": code}


STARTUP_CODES = (0, 16, 31)


def core_startup(folder):
    curves = _curves(folder, "core_startup", STARTUP_CODES)
    times = {}
    for code, (time, volts) in curves.items():
        with open(os.path.join(folder, f"core_startup_final_{code}")) as handle:
            final = float(handle.read())
        times[code] = measure.settle_time(time, volts, final, 1e-3, start=0.0)
    code = measure.worst(times)
    return {"settle_s": times[code], "settle_slowest_code": code}


def _enables(time, enable):
    """Rise and fall of each high level of enable; a level still high ends with the record."""
    level = (max(enable) + min(enable)) / 2
    spans, start = [], time[0]
    while True:
        try:
            rise = measure.first_crossing(time, enable, level, rising=True, start=start)
        except measure.MeasureError:
            return spans
        try:
            fall = measure.first_crossing(time, enable, level, rising=False, start=rise)
        except measure.MeasureError:
            fall = time[-1]
        spans.append((rise, fall))
        if fall >= time[-1]:
            return spans
        start = fall


# supply ramp of each record, in us
RAMPS = {"bias_start_ramp_1u": 1, "bias_start_ramp_1m": 1000}


def _ramp_start(path, enabled):
    columns = measure.read_columns(path, ["v(vdda)", "i(vibias)"])
    time, supply, current = columns["time"], columns["v(vdda)"], columns["i(vibias)"]
    top = supply[-1]
    if top <= 0 or supply[0] > 0.1 * top:
        raise measure.MeasureError(f"{path}: the supply does not ramp up from 0")
    up = next(t for t, volts in zip(time, supply) if volts >= top * (1 - 1e-6))
    final = current[-1]
    if abs(final - enabled) > abs(enabled) * 0.05:
        raise measure.MeasureError(
            f"{path}: the bias current ends at {final:.4g} A, not within 5% of {enabled:.4g} A after an enable"
        )
    band = abs(final) * 0.05
    if all(abs(amps - final) <= band for t, amps in zip(time, current) if t >= up):
        return 0.0
    return measure.settle_time(time, current, final, band, start=up)


# A dead loop settles too, on its leakage, so a current below this counts as no start. It is a
# hundredth of the smallest corner's bias current (0.16 uA at slow).
STARTED_CURRENT = 1e-9


# the sequencer enables the buffer three clock cycles after the bias generator
BUFFER_GAP = 3e-6
# the last 2 us of the own-start record must lie within a fifth of the 5 % band
OWN_TAIL = 2e-6
OWN_TAIL_DRIFT = 0.01


def _own_start(path):
    """Start of the bias current on one enable with the buffer held off, against its own final value."""
    columns = measure.read_columns(path, ["v(en)", "i(vibias)"])
    time, current = columns["time"], columns["i(vibias)"]
    spans = _enables(time, columns["v(en)"])
    if len(spans) != 1 or spans[0][1] < time[-1]:
        raise measure.MeasureError(f"{path}: {len(spans)} enables, one held to the end needed")
    rise = spans[0][0]
    window = [(t, i) for t, i in zip(time, current) if t >= rise]
    final = current[-1]
    if abs(final) < STARTED_CURRENT:
        raise measure.MeasureError(f"{path}: the current ends at {final:.3g} A, so the bias generator did not start")
    tail = [i for t, i in window if t >= time[-1] - OWN_TAIL]
    if time[-1] - rise < 2 * OWN_TAIL or max(abs(i - final) for i in tail) > abs(final) * OWN_TAIL_DRIFT:
        raise measure.MeasureError(f"{path}: the current is still moving at the end of the record")
    start = measure.settle_time(*zip(*window), final, abs(final) * 0.05) + window[0][0] - rise

    # The enable edge couples a short pulse of the opposite sign into the pin, so the peak is
    # taken in the direction of the settled current.
    direction = math.copysign(1.0, final)
    peak = max(i * direction for _, i in window)
    return {"start": start, "final": abs(final), "peak": peak}


def bias_start(folder):
    columns = measure.read_columns(os.path.join(folder, "bias_start.dat"), ["v(en)", "i(vibias)"])
    time, current = columns["time"], columns["i(vibias)"]
    spans = _enables(time, columns["v(en)"])
    if len(spans) < 2:
        raise measure.MeasureError(f"{len(spans)} enables in the record, two needed")
    starts, finals = {}, {}
    for index, (rise, fall) in enumerate(spans):
        # the disable edge disturbs the pin current, so the record ends where final is taken
        end = fall - (fall - rise) * 0.02
        window = [(t, i) for t, i in zip(time, current) if rise <= t <= end]
        if len(window) < 3:
            raise measure.MeasureError(f"enable {index + 1} holds {len(window)} points")
        finals[index] = measure.value_at(time, current, end)
        if abs(finals[index]) < STARTED_CURRENT:
            raise measure.MeasureError(
                f"enable {index + 1} ends at {finals[index]:.3g} A: the bias generator did not start")
        band = abs(finals[index]) * 0.05
        starts[index] = measure.settle_time(*zip(*window), finals[index], band) + window[0][0] - rise
    index = measure.worst(starts)
    own = _own_start(os.path.join(folder, "bias_start_own.dat"))

    # each ramp must end at the current of the last enable
    enabled = finals[len(finals) - 1]
    ramps = {ramp: _ramp_start(os.path.join(folder, name), enabled) for name, ramp in RAMPS.items()}
    ramp = measure.worst(ramps)
    return {
        "start_us": starts[index] * 1e6,
        "start_worst_enable": index + 1,
        "ramp_start_us": ramps[ramp] * 1e6,
        "ramp_start_worst_ramp_us": ramp,
        "own_start_us": own["start"] * 1e6,
        "own_margin_us": (BUFFER_GAP - own["start"]) * 1e6,
        "own_peak_ratio": own["peak"] / own["final"],
        "own_ua": own["final"] * 1e6,
    }


# the input is high from 1 us to 3 us: the static current is read near the end of each level
STATIC_TIMES = {"input high": 2.9e-6, "input low": 4.9e-6}


def levelshift(folder):
    columns = measure.read_columns(
        os.path.join(folder, "levelshift.dat"), ["v(in)", "v(out)", "v(vddd)", "v(vdda)", "i(vdda)"]
    )
    time = columns["time"]
    half_logic, half_analog = columns["v(vddd)"][-1] / 2, columns["v(vdda)"][-1] / 2
    flips = {}
    for edge, rising in (("rise", True), ("fall", False)):
        start = measure.first_crossing(time, columns["v(in)"], half_logic, rising=rising)
        flips[edge] = measure.first_crossing(time, columns["v(out)"], half_analog, rising=rising, start=start) - start
    static = {level: abs(measure.value_at(time, columns["i(vdda)"], when)) for level, when in STATIC_TIMES.items()}
    figures = {
        "flip_ns": flips[measure.worst(flips)] * 1e9,
        "idd_static_pa": static[measure.worst(static)] * 1e12,
    }
    figures.update(_no_vddd(folder))
    return figures


# an enable is on above 90 % of vdda and off below 10 %
ENABLED = 0.9
DISABLED = 0.1
OFF_INSTANCES = ["v(off15)", "v(off18)", "v(off33)"]
DROP_OUTPUTS = ["v(drop_bias)", "v(drop_buf)"]


class StillEnabled(measure.MeasureError):
    """An enable output that does not fall within the record."""


def _last_exit_below(time, values, level):
    """Time after which the waveform stays below level for the rest of the record."""
    if values[-1] >= level:
        raise StillEnabled(f"the output ends at {values[-1]:.3g} V, not below {level:.3g} V")
    for index in range(len(values) - 1, -1, -1):
        if values[index] >= level:
            t0, v0, t1, v1 = time[index], values[index], time[index + 1], values[index + 1]
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise measure.MeasureError("the output never was above the level")


def _no_vddd(folder):
    """Enable outputs without vddd: at an operating point, after a fall of vddd, and the drop-out level."""
    off = measure.read_columns(os.path.join(folder, "levelshift_off.dat"), OFF_INSTANCES)
    figures = {"off_no_vddd_v": max(off[name][0] for name in OFF_INSTANCES)}

    # A shifter that stays enabled has no drop-off time or drop-out level. Those figures are
    # left out, so that their rows fail, and the operating point's figure still stands.
    try:
        figures.update(_drop_off(folder))
    except StillEnabled as error:
        print(f"levelshift: {error}", file=sys.stderr)
    return figures


def _drop_off(folder):
    """Time to both enables off after vddd falls, and the vddd at which an enable is lost."""
    drop = measure.read_columns(
        os.path.join(folder, "levelshift_drop.dat"),
        ["v(vdda_drop)", "v(vddd_drop)", *DROP_OUTPUTS, "v(vddd_slow)", "v(out_slow)"],
    )
    time, vdda = drop["time"], drop["v(vdda_drop)"][0]
    fall = measure.first_crossing(time, drop["v(vddd_drop)"], drop["v(vddd_drop)"][0] / 2, rising=False)
    gone = measure.first_crossing(time, drop["v(vddd_drop)"], 1e-3, rising=False, start=fall)
    offs = {}
    for name in DROP_OUTPUTS:
        if measure.value_at(time, drop[name], fall) < ENABLED * vdda:
            raise measure.MeasureError(f"{name} is not enabled before vddd falls")
        offs[name] = _last_exit_below(time, drop[name], DISABLED * vdda)

    # drop-out: vddd at the enable's first fall through half vdda on the slow ramp
    if drop["v(out_slow)"][0] < ENABLED * vdda:
        raise measure.MeasureError("the slow-ramp shifter is not enabled at the start")
    try:
        lost = measure.first_crossing(time, drop["v(out_slow)"], vdda / 2, rising=False)
    except measure.MeasureError:
        raise StillEnabled("the slow-ramp shifter stays enabled with vddd at 0") from None
    return {
        "drop_off_us": (offs[measure.worst(offs)] - gone) * 1e6,
        "dropout_v": measure.value_at(time, drop["v(vddd_slow)"], lost),
    }


def _window(time, values, start, stop):
    return [(t, v) for t, v in zip(time, values) if start <= t <= stop]


def _settled(time, vout, rise, end, final):
    """Time at which the output, from rise to end, enters 1 mV of final for good."""
    window = _window(time, vout, rise, end)
    if len(window) < 2:
        raise measure.MeasureError(f"the wake from {rise:g} s holds {len(window)} points")
    return measure.settle_time(*zip(*window), final, 1e-3) + window[0][0]


# the enable's falling edge disturbs the output, so a wake's final value is read this long before it
BEFORE_FALL = 50e-9
BEFORE_RISE = 0.1e-6
CLOCK_PERIOD = 1e-6
DEFAULT_COUNT = 25


def _wake(time, vout, vref, ready, rise, fall, logic):
    """Figures of one wake that runs until READY: final value with the kick taken out, settling."""
    end = min(fall - BEFORE_FALL, time[-1])
    ready_at = measure.first_crossing(time, ready, logic / 2, rising=True, start=rise)
    if ready_at > end:
        raise measure.MeasureError(f"READY does not rise in the wake from {rise:g} s")
    before = measure.value_at(time, vref, rise - BEFORE_RISE)
    kick = measure.value_at(time, vref, end) - before
    last = measure.value_at(time, vout, end)
    final = last - kick
    settled = _settled(time, vout, rise, end, final)
    return {"final": final, "last": last, "kick": kick, "ready": ready_at, "settled": settled, "end": end}


def _wake_figures(time, vout, rise, wake):
    """Figures of one wake from rise: error 20 us on, READY margin, output, kick and timing."""
    error = measure.value_at(time, vout, rise + 20e-6) - wake["final"]
    return {
        "settle_error_mv": abs(error) * 1e3,
        "ready_margin_us": (wake["ready"] - wake["settled"]) * 1e6,
        "vout_mv": wake["final"] * 1e3,
        "vref_kick_mv": abs(wake["kick"]) * 1e3,
        "settle_us": (wake["settled"] - rise) * 1e6,
        "ready_us": (wake["ready"] - rise) * 1e6,
    }


def _overshoots(time, vout, spans, targets):
    """Peak of the output above its settled value in each wake, numbered from 1."""
    overshoot = {}
    for index, ((start, stop), target) in enumerate(zip(spans, targets)):
        window = _window(time, vout, start, stop)
        if not window:
            raise measure.MeasureError(f"enable {index + 1} holds no point")
        overshoot[index + 1] = max(volts for _, volts in window) - target
    return overshoot


def wake(folder):
    columns = measure.read_columns(os.path.join(folder, "wake.dat"), ["v(vout)", "vref", "v(ready)", "v(enable)"])
    time = columns["time"]
    vout, vref, ready = columns["v(vout)"], columns["vref"], columns["v(ready)"]
    logic = max(columns["v(enable)"])
    spans = _enables(time, columns["v(enable)"])
    if len(spans) != 3:
        raise measure.MeasureError(f"{len(spans)} enables in the record, three needed")

    # the first wake at the default count, the second dropped during its count, the third at the floor
    first = _wake(time, vout, vref, ready, *spans[0], logic)
    third = _wake(time, vout, vref, ready, *spans[2], logic)
    rise = spans[0][0]

    # the dropped wake is judged against the final value of the next
    overshoot = _overshoots(time, vout, spans, (first["last"], third["last"], third["last"]))
    worst = measure.worst(overshoot)

    # count at which READY would rise just after the first wake settled, from the default count's edge
    settled_count = math.ceil((first["settled"] - first["ready"]) / CLOCK_PERIOD + DEFAULT_COUNT)
    return {
        **_wake_figures(time, vout, rise, first),
        "overshoot_mv": overshoot[worst] * 1e3,
        "overshoot_worst_wake": worst,
        "settled_count": settled_count,
        "floor_margin_us": (third["ready"] - third["settled"]) * 1e6,
        "floor_ready_us": (third["ready"] - spans[2][0]) * 1e6,
    }


def buffer_wake(folder):
    columns = measure.read_columns(os.path.join(folder, "buffer_wake.dat"), ["v(vout)", "v(en_bias_d)"])
    time, vout = columns["time"], columns["v(vout)"]
    spans = _enables(time, columns["v(en_bias_d)"])
    if len(spans) != 3:
        raise measure.MeasureError(f"{len(spans)} enables in the record, three needed")
    ends = [min(fall - BEFORE_FALL, time[-1]) for _, fall in spans]
    finals = [measure.value_at(time, vout, end) for end in ends]
    overshoot = _overshoots(time, vout, spans, (finals[0], finals[2], finals[2]))
    worst = measure.worst(overshoot)
    settle = {}
    for index in (0, 2):
        rise = spans[index][0]
        settle[index + 1] = _settled(time, vout, rise, ends[index], finals[index]) - rise
    slowest = measure.worst(settle)
    return {
        "overshoot_mv": overshoot[worst] * 1e3,
        "overshoot_worst_wake": worst,
        "settle_us": settle[slowest] * 1e6,
        "settle_slowest_wake": slowest,
    }


# the sweep of the vout_tc bench, 0 to 70 C in 5 C steps
SWEEP_TEMPS = [5.0 * step for step in range(15)]

# A buffer whose bias loop sits at zero current, or whose output stage is stuck, leaves VOUT far
# from VREF, so a point further apart than this fails the record instead of giving a figure.
OFFSET_LIMIT = 0.05


def _vout_curves(folder):
    vref, vout = {}, {}
    for code in CODES:
        path = os.path.join(folder, f"vout_tc_{code}")
        columns = measure.read_columns(path, ["v(vref)", "v(vout)"])
        rows = sorted(zip(columns[next(iter(columns))], columns["v(vref)"], columns["v(vout)"]))
        temps = [row[0] for row in rows]
        if len(temps) != len(SWEEP_TEMPS) or any(abs(t - want) > 1e-6 for t, want in zip(temps, SWEEP_TEMPS)):
            raise measure.MeasureError(f"{path}: the sweep does not cover 0 to 70 C in 5 C steps")
        apart = max(abs(out - ref) for _, ref, out in rows)
        if apart > OFFSET_LIMIT:
            raise measure.MeasureError(f"{path}: VOUT lies {apart * 1e3:.1f} mV from VREF, so the buffer is not running")
        vref[code] = (temps, [row[1] for row in rows])
        vout[code] = (temps, [row[2] for row in rows])
    return vref, vout


def vout_tc(folder):
    vref, vout = _vout_curves(folder)
    out_tc = {code: measure.box_tc_ppm(*curve) for code, curve in vout.items()}
    ref_tc = {code: measure.box_tc_ppm(*curve) for code, curve in vref.items()}
    code, ref_code = measure.best(out_tc), measure.best(ref_tc)
    offset = measure.value_at(*vout[code], 27) - measure.value_at(*vref[code], 27)
    return {
        "vout_tc_ppm": out_tc[code],
        "vout_best_code": code,
        "vref_tc_ppm": ref_tc[ref_code],
        "vref_best_code": ref_code,
        "offset_mv": offset * 1e3,
    }


# READY below this is low at every corner, whose lowest logic supply is 1.08 V
READY_HIGH = 0.5
# the output before the load must be flat within a tenth of the settling band
SETTLED_DRIFT = 0.1e-3
LOAD_BAND = 1e-3
BEFORE_EDGE = 0.1e-6


def load_step(folder):
    columns = measure.read_columns(os.path.join(folder, "load_step.dat"), ["v(vout)", "v(ready)", "i(vload)"])
    time, vout, load = columns["time"], columns["v(vout)"], columns["i(vload)"]
    if min(columns["v(ready)"]) < READY_HIGH:
        raise measure.MeasureError("READY is not high over the whole record")
    if max(load) <= 0:
        raise measure.MeasureError("no current is drawn from vout")
    on = measure.first_crossing(time, load, max(load) / 2, rising=True)
    off = measure.first_crossing(time, load, max(load) / 2, rising=False, start=on)

    # reference levels, each read just before its edge
    resting = [volts for t, volts in zip(time, vout) if t <= on - BEFORE_EDGE]
    if len(resting) < 2 or max(resting) - min(resting) > SETTLED_DRIFT:
        raise measure.MeasureError("vout is not settled before the load")
    unloaded = measure.value_at(time, vout, on - BEFORE_EDGE)
    loaded = measure.value_at(time, vout, off - BEFORE_EDGE)
    under = _window(time, vout, on, off - BEFORE_EDGE)
    after = _window(time, vout, off, time[-1])
    if len(under) < 2 or len(after) < 2:
        raise measure.MeasureError("the record holds too few points under the load or after it")

    # Both recoveries are timed back to within 1 mV of the unloaded output, the error that a
    # sampling load sees. The loaded level differs from it by the output impedance times the load.
    settle = measure.settle_time(*zip(*under), unloaded, LOAD_BAND) + under[0][0] - on
    release_settle = measure.settle_time(*zip(*after), unloaded, LOAD_BAND) + after[0][0] - off
    return {
        "droop_mv": (unloaded - min(volts for _, volts in under)) * 1e3,
        "settle_us": settle * 1e6,
        "release_overshoot_mv": (max(volts for _, volts in after) - loaded) * 1e3,
        "release_settle_us": release_settle * 1e6,
        "load_shift_mv": (loaded - unloaded) * 1e3,
    }


# a sag must take vddd at least this far below its level
SAG_DEPTH = 0.1


def _sag(time, vddd):
    """Span of the sag: vddd below the middle of its first and its lowest level."""
    high, low = vddd[0], min(vddd)
    if low > high * (1 - SAG_DEPTH):
        raise measure.MeasureError(f"vddd only falls from {high:.3g} V to {low:.3g} V, so the record holds no sag")
    middle = (high + low) / 2
    start = measure.first_crossing(time, vddd, middle, rising=False)
    end = measure.first_crossing(time, vddd, middle, rising=True, start=start)
    return start, end


def vddd_sag(folder):
    columns = measure.read_columns(
        os.path.join(folder, "vddd_sag.dat"), ["v(vout)", "vref", "v(ready)", "v(vddd)", "v(rst_n)"]
    )
    time, vout, vref, ready = columns["time"], columns["v(vout)"], columns["vref"], columns["v(ready)"]
    logic = columns["v(vddd)"][0]
    start, end = _sag(time, columns["v(vddd)"])
    if measure.first_crossing(time, ready, logic / 2, rising=True) > start:
        raise measure.MeasureError("READY is not high before the sag, so the macro was not awake")
    during = [volts for _, volts in _window(time, ready, start, end)]
    if not during:
        raise measure.MeasureError("the sag holds no point of READY")
    if min(during) > logic / 2:
        raise measure.MeasureError("READY stays high through the sag")

    # the wake after the sag starts when rst_n is released and runs to the end of the record
    rise = measure.first_crossing(time, columns["v(rst_n)"], logic / 2, rising=True, start=start)
    after = _wake(time, vout, vref, ready, rise, math.inf, logic)
    overshoot = _overshoots(time, vout, [(rise, after["end"])], [after["last"]])[1]
    return {
        "ready_sag_max_v": max(during),
        **_wake_figures(time, vout, rise, after),
        "overshoot_mv": overshoot * 1e3,
    }


BENCHES = {
    "device_step": device_step,
    "core_tc": core_tc,
    "core_ls": core_ls,
    "core_startup": core_startup,
    "bias_start": bias_start,
    "levelshift": levelshift,
    "wake": wake,
    "buffer_wake": buffer_wake,
    "vout_tc": vout_tc,
    "load_step": load_step,
    "vddd_sag": vddd_sag,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m elkora.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
