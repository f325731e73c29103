"""Figures from the files that a bench wrote: python3 -m elkora.post BENCH [FOLDER]."""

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
    time, enable, current = columns["time"], columns["v(en)"], columns["i(vibias)"]
    level = (max(enable) + min(enable)) / 2
    rises, falls, start = [], [], time[0]
    while True:
        try:
            rise = measure.first_crossing(time, enable, level, rising=True, start=start)
        except measure.MeasureError:
            break
        rises.append(rise)
        try:
            fall = measure.first_crossing(time, enable, level, rising=False, start=rise)
        except measure.MeasureError:
            fall = time[-1]
        falls.append(fall)
        start = fall
        if fall >= time[-1]:
            break
    if len(rises) < 2:
        raise measure.MeasureError(f"{len(rises)} enables in the record, two needed")
    starts, finals = {}, {}
    for index, (rise, fall) in enumerate(zip(rises, falls)):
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


def wake(folder):
    columns = measure.read_columns(os.path.join(folder, "wake.dat"), ["v(vout)", "vref", "v(ready)", "v(enable)"])
    time = columns["time"]
    vout, vref = columns["v(vout)"], columns["vref"]
    logic = max(columns["v(enable)"])
    enable = measure.first_crossing(time, columns["v(enable)"], logic / 2, rising=True)
    ready = measure.first_crossing(time, columns["v(ready)"], logic / 2, rising=True, start=enable)
    before = measure.value_at(time, vref, enable - 0.1e-6)
    # the reference's shift from its value before enable, taken out of the buffer's final value
    kick = vref[-1] - before
    final = vout[-1] - kick
    error = measure.value_at(time, vout, enable + 20e-6) - final
    settled = enable + measure.settle_time(time, vout, final, 1e-3, start=enable)
    return {
        "settle_error_mv": abs(error) * 1e3,
        "ready_margin_us": (ready - settled) * 1e6,
        "vout_mv": final * 1e3,
        "vref_kick_mv": abs(kick) * 1e3,
        "settle_us": (settled - enable) * 1e6,
        "ready_us": (ready - enable) * 1e6,
    }


BENCHES = {
    "device_step": device_step,
    "core_tc": core_tc,
    "core_ls": core_ls,
    "core_startup": core_startup,
    "bias_start": bias_start,
    "levelshift": levelshift,
    "wake": wake,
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
