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
    curves = _curves(folder, "core_tc", CODES)
    tc = {code: measure.box_tc_ppm(*curve) for code, curve in curves.items()}
    code = measure.best(tc)
    temps, volts = curves[code]
    return {
        "tc_best_ppm": tc[code],
        "best_code": code,
        "tc_untrimmed_ppm": tc[16],
        "vref_mv": measure.value_at(temps, volts, 27) * 1e3,
    }


def core_ls(folder):
    curves = _curves(folder, "core_ls", CODES)
    sensitivity = {code: measure.line_sensitivity_pct_per_v(*curve) for code, curve in curves.items()}
    code = measure.worst(sensitivity)
    return {"ls_pct_per_v": sensitivity[code], "ls_worst_code": code}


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

    # each ramp must end at the current of the last enable
    enabled = finals[len(finals) - 1]
    ramps = {ramp: _ramp_start(os.path.join(folder, name), enabled) for name, ramp in RAMPS.items()}
    ramp = measure.worst(ramps)
    return {
        "start_us": starts[index] * 1e6,
        "start_worst_enable": index + 1,
        "ramp_start_us": ramps[ramp] * 1e6,
        "ramp_start_worst_ramp_us": ramp,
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
    return {
        "flip_ns": flips[measure.worst(flips)] * 1e9,
        "idd_static_pa": static[measure.worst(static)] * 1e12,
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
    error = measure.value_at(time, vout, rise + 20e-6) - first["final"]

    # the dropped wake is judged against the final value of the next
    overshoot = _overshoots(time, vout, spans, (first["last"], third["last"], third["last"]))
    worst = measure.worst(overshoot)

    # count at which READY would rise just after the first wake settled, from the default count's edge
    settled_count = math.ceil((first["settled"] - first["ready"]) / CLOCK_PERIOD + DEFAULT_COUNT)
    return {
        "settle_error_mv": abs(error) * 1e3,
        "ready_margin_us": (first["ready"] - first["settled"]) * 1e6,
        "vout_mv": first["final"] * 1e3,
        "vref_kick_mv": abs(first["kick"]) * 1e3,
        "settle_us": (first["settled"] - rise) * 1e6,
        "ready_us": (first["ready"] - rise) * 1e6,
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
