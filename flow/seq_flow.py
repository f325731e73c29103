import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree

from elkora.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "seq_flow")
CORES = 2


def drc_violations(path):
    """Violations left by the last pass of the detailed router, from its metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    except ValueError:
        raise MeasureError(f"{path} is not JSON") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise MeasureError(f"{path} has no count of detailed-route violations")
    return count


def deck_violations(path):
    """Items in the report database of the kit's KLayout DRC deck."""
    try:
        root = xml.etree.ElementTree.parse(path).getroot()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    except xml.etree.ElementTree.ParseError:
        raise MeasureError(f"{path} is not a report database") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError(f"{path} has no list of items")
    return len(items.findall("item"))


def worst_slacks(path):
    """Worst max (setup, recovery, max delay) and min (hold, removal) slack of one corner's report, in ns."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise MeasureError(f"{path} does not give its time unit as 1ns")
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path} has {len(found)} worst {side} slacks, 1 expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: worst {side} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: worst {side} slack is {found[0]}, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def figures(route_metrics, deck_report, timing_reports):
    """The three figures; timing_reports maps each corner to its report."""
    if not timing_reports:
        raise MeasureError("no corner was timed")
    slacks = [worst_slacks(path) for path in timing_reports.values()]
    return {
        "drc_violations": drc_violations(route_metrics) + deck_violations(deck_report),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def run(command, log, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        raise MeasureError(f"{command[0]} failed ({done.returncode}): see {log}")


def flow_variables(make, names):
    printed = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", printed.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if printed.returncode or missing:
        raise MeasureError(f"the flow does not give {', '.join(missing) or 'its variables'}: {printed.stderr.strip()}")
    return {name: values[name].split() for name in names}


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    scratch = os.path.join(WORK, "tmp")
    os.makedirs(scratch, mode=0o700)
    # the tools' caches and the gui's runtime folder stay in the build
    env = dict(os.environ, TMPDIR=scratch, XDG_RUNTIME_DIR=scratch)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    run(make + ["finish"], os.path.join(WORK, "flow.log"), env)

    corners = flow_variables(make, ["CORNERS"])["CORNERS"]
    found = flow_variables(make, ["RESULTS_DIR", "LOG_DIR", "SDC_FILE"] + [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = found["RESULTS_DIR"][0]
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise MeasureError(f"the flow left no {name} in {results}")

    reports = {}
    for corner in corners:
        corner_env = dict(
            env,
            SEQ_NETLIST=os.path.join(results, "6_final.v"),
            SEQ_SPEF=os.path.join(results, "6_final.spef"),
            SEQ_SDC=found["SDC_FILE"][0],
            SEQ_LIBS=" ".join(found[f"{corner.upper()}_LIB_FILES"]),
        )
        reports[corner] = os.path.join(WORK, f"timing_{corner}.rpt")
        run(["sta", "-no_init", "-exit", os.path.join(ROOT, "flow", "timing.tcl")], reports[corner], corner_env)

    # the router skips the via enclosure rules of the platform's LEF (DRT-0349), so the GDS also
    # goes through the kit's deck, on one thread
    deck = os.path.join(WORK, "drc")
    drc_script = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run([os.environ.get("PYTHON_EXE", "python3"), drc_script, f"--path={os.path.join(results, '6_final.gds')}",
         "--mp=1", "--no_density", f"--run_dir={deck}"], os.path.join(WORK, "drc.log"), env)
    deck_reports = [name for name in os.listdir(deck) if name.endswith(".lyrdb")]
    if len(deck_reports) != 1:
        raise MeasureError(f"the kit's DRC deck left {len(deck_reports)} report databases in {deck}, 1 expected")

    route_metrics = os.path.join(found["LOG_DIR"][0], "5_2_route.json")
    for name, value in figures(route_metrics, os.path.join(deck, deck_reports[0]), reports).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
