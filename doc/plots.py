"""The datasheet's curves: python3 doc/plots.py VALUES_CSV (make plots).

Reads the model's records (model_parameters.json beside this file), the figures of the last whole
sign-off run (VALUES_CSV), and runs the wake and core_ls benches once at tt through signoff sim for
the waveforms.
"""

import csv
import json
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
sys.path.insert(0, ROOT)

from elkora import measure, model  # noqa: E402

CONFIG = "signoff/elkora.toml"
SIZE = (6.4, 3.6)
DPI = 100


def values(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise measure.MeasureError(f"{path} holds no rows")
    return rows


def simulate(bench, expected):
    """Run folders of a bench at tt, by name; a folder also names a row's own conditions (tt_cload_10p)."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"signoff sim {bench} exited with {result.returncode}")
    runs = os.path.join(ROOT, "build", "signoff", f"elkora.sim.{bench}", "spec", bench)
    found = sorted(name for name in os.listdir(runs) if name == "tt" or name.startswith("tt_"))
    if len(found) != expected:
        raise measure.MeasureError(f"{runs} holds {len(found)} runs at tt, {expected} expected")
    return {name: os.path.join(runs, name) for name in found}


def figure_of(table, row, corner):
    """A row's one figure at a corner; where also names the row's own conditions (tt vdd=1.8)."""
    found = [entry for entry in table if entry["row"] == row and entry["where"].split()[0] == corner]
    if len(found) != 1:
        raise measure.MeasureError(f"the values hold {len(found)} figures of {row} at {corner}, 1 expected")
    return float(found[0]["value"])


def codes_over_temperature(records, table):
    fig, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), sharey=False)
    for axis, corner in zip(axes, model.RECORD_CORNERS):
        core = model.core_of(records["corners"][corner])
        best = core.best_code()
        for code in model.CODES:
            style = dict(color="black", linewidth=1.6) if code == best else dict(color="grey", linewidth=0.5)
            axis.plot(model.TEMPERATURES, [volts * 1e3 for volts in core.curve(code)], **style)
        trimmed = figure_of(table, "tc_trimmed", corner)
        axis.set_title(f"{corner}: model's best code {best}\n(transistors at their best: {trimmed:.1f} ppm/C)", fontsize=9)
        axis.set_xlabel("temperature (C)")
    axes[0].set_ylabel("VREF (mV), model")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "vref_codes.png"), dpi=DPI)


def output_over_supply(folder, table):
    fig, axis = plt.subplots(figsize=SIZE)
    for code in (0, 16, 31):
        columns = measure.read_columns(os.path.join(folder, f"core_ls_{code}"), ["v(vref)"])
        axis.plot(columns["v-sweep"], [volts * 1e3 for volts in columns["v(vref)"]], label=f"code {code}")
    sensitivity = figure_of(table, "line_sensitivity", "tt")
    axis.set_title(f"core_ls at tt, 27 C, extracted core (worst code {sensitivity:.3f} %/V)", fontsize=9)
    axis.set_xlabel("vdda (V)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "vref_supply.png"), dpi=DPI)


# the wake bench's runs at tt and their loads
WAKE_LOADS = {"tt": "5 pF", "tt_cload_10p": "10 pF"}


def wake_transient(runs, table):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[3, 1])
    for name, load in WAKE_LOADS.items():
        if name not in runs:
            raise measure.MeasureError(f"no wake run {name}")
        columns = measure.read_columns(os.path.join(runs[name], "wake.dat"), ["v(vout)", "vref", "v(ready)", "v(enable)"])
        time = [t * 1e6 for t in columns["time"]]
        top.plot(time, [v * 1e3 for v in columns["v(vout)"]], label=f"vout, {load}")
        if name == "tt":
            top.plot(time, [v * 1e3 for v in columns["vref"]], label="vref", linestyle="--")
            bottom.plot(time, columns["v(enable)"], label="enable")
            bottom.plot(time, columns["v(ready)"], label="ready")
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    overshoot = max(figure_of(table, row, "tt") for row in ("wake_overshoot", "wake_overshoot_10p"))
    top.set_title(f"three wakes at tt, code 16 (overshoot at most {overshoot:.4f} mV)", fontsize=9)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "wake.png"), dpi=DPI)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = values(argv[1])
        with open(os.path.join(DOC, "model_parameters.json")) as handle:
            records = json.load(handle)
        codes_over_temperature(records, table)
        output_over_supply(*simulate("core_ls", 1).values(), table)
        wake_transient(simulate("wake", 2), table)
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
