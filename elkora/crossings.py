"""Each block's benches at the crossing corners, outside CI: python3 -m elkora.crossings."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/crossings.toml"

PROCESS_CORNERS = ("slow_cold", "fast_hot_low", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
BLOCK_BENCHES = ("core_tc", "core_ls", "core_startup", "bias_start", "buffer_pm", "levelshift", "supply")
SHIFTER_CORNERS = ("slow_cold_high", "sf_cold_high")
PASSIVE_CORNERS = ("tt_wcs", "tt_bcs")
PASSIVE_BENCHES = ("buffer_pm", "bias_start", "core_startup")
RAMPS = ("10u", "10m")
STARTUP_RAMP_CORNERS = ("tt", "slow", "fast")
BENCH_ORDER = BLOCK_BENCHES + ("wake",)

# figures without a row that the table still shows
REPORTED = ("core_tc.vref_mv", "core_tc.best_code", "bias_start.ibias_ua", "wake.vref_kick_mv")


@dataclass
class Case:
    name: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)


@dataclass
class Point:
    settings: dict
    figures: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)


@dataclass
class Result:
    case: Case
    returncode: int
    points: list
    messages: list


@dataclass
class Row:
    case: str
    corner: str
    settings: str
    bench: str
    figure: str
    value: str
    limit: str
    status: str


def cases():
    # longest first: the 10 ms ramp of the whole circuit takes most of an hour
    found = [Case(f"supply-tt-ramp_{ramp}", "supply", "tt", {"vdd": 3.3, "ramp": ramp}) for ramp in reversed(RAMPS)]
    for corner in SHIFTER_CORNERS:
        found.append(Case(f"wake-{corner}", "wake", corner))
    for ramp in RAMPS:
        for corner in STARTUP_RAMP_CORNERS:
            found.append(Case(f"core_startup-{corner}-ramp_{ramp}", "core_startup", corner, {"ramp": ramp}))
    for corner in PROCESS_CORNERS:
        for bench in BLOCK_BENCHES:
            found.append(Case(f"{bench}-{corner}", bench, corner))
    for corner in SHIFTER_CORNERS:
        found.append(Case(f"levelshift-{corner}", "levelshift", corner))
    for corner in PASSIVE_CORNERS:
        for bench in PASSIVE_BENCHES:
            found.append(Case(f"{bench}-{corner}", bench, corner))
    return found


def load(path, root=ROOT):
    """Corners and rows of a configuration, following its includes."""
    with open(os.path.join(root, path), "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = {}, []
    if "include" in data:
        corners, rows = load(data["include"], root)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    rows.extend(data.get("spec", []))
    return corners, rows


def settings_of(case, corners):
    corner = corners[case.corner]
    at = {"vdd": corner["vdd"], "temp": corner["temp"]}
    at.update(case.at)
    return at


def command(case, corners, out):
    line = ["signoff", "sim", CONFIG, case.bench, "--corner", case.corner, "--schematic", "--samples", "0"]
    for name, value in settings_of(case, corners).items():
        line += ["--at", f"{name}={value}"]
    return line + ["--out", os.path.join(out, case.name), "-j", "1"]


FIGURE = re.compile(r"^(\w+)=(\S+)$")


def values_of(text):
    """A printed value, or the least and greatest of a figure printed more than once (a..b)."""
    values = tuple(float(part) for part in text.split(".."))
    if len(values) > 2 or not all(map(math.isfinite, values)):
        raise ValueError(text)
    return values


def parse(case, text):
    """Points and messages that signoff sim printed for one bench."""
    points, messages = [], []
    for line in text.splitlines():
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != case.bench or words[1] != case.corner:
            continue
        matches = [FIGURE.match(item) for item in body.split(", ")]
        if not all(matches):
            messages.append(body)
            continue
        point = Point(dict(word.split("=", 1) for word in words[2:] if "=" in word))
        for match in matches:
            name, text_value = match.groups()
            try:
                point.figures[name] = values_of(text_value)
            except ValueError:
                point.garbled[name] = text_value
        points.append(point)
    return points, messages


def run(case, corners, out):
    line = command(case, corners, out)
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, f"{case.name}.log"), "w") as handle:
        handle.write(" ".join(line) + "\n" + done.stdout + done.stderr)
    points, messages = parse(case, done.stdout)
    messages += failures(done.returncode, done.stdout + done.stderr, points, messages)
    return Result(case, done.returncode, points, messages)


MISSED_ROW = re.compile(r"^row \w+, missed", re.MULTILINE)


def failures(returncode, text, points, messages):
    """What to add for an exit status that the printed lines do not explain."""
    # signoff sim also exits with 1 when one of its own rows is missed, which is no failure of the run
    explained = returncode == 1 and points and MISSED_ROW.search(text)
    if returncode == 0 or messages or explained:
        return []
    return [f"exit status {returncode}"]


def binds(row, corner):
    if row.get("samples"):
        return False
    return "corners" not in row or corner in row["corners"]


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def number(value):
    try:
        return f"{float(value):g}"
    except ValueError:
        return str(value)


def describe(corner, settings):
    words = [corner["process"], f"{number(settings['vdd'])} V", f"{number(settings['temp'])} C"]
    if "vdd_logic" in corner.get("params", {}):
        words.append(f"vddd {number(corner['params']['vdd_logic'])} V")
    passives = {corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    if passives != {"typ"}:
        words.append("/".join(sorted(passives)) + " passives")
    words += [f"{name} {value}" for name, value in settings.items() if name not in ("vdd", "temp")]
    return ", ".join(words)


def judge(result, corners, rows):
    """Table rows of one case. A failed run, a missing figure and a garbled figure are misses."""
    case = result.case
    corner = corners[case.corner]
    named = [row for row in rows if row["figure"].startswith(case.bench + ".")]
    bound = [row for row in named if binds(row, case.corner)]
    shown = {row["figure"].split(".", 1)[1] for row in named}
    shown.update(figure.split(".", 1)[1] for figure in REPORTED if figure.startswith(case.bench + "."))
    expected = {row["figure"].split(".", 1)[1] for row in bound}
    table = []

    def add(settings, figure, value, limit, status):
        table.append(Row(case.name, case.corner, describe(corner, settings), case.bench, figure, value, limit, status))

    default = settings_of(case, corners)
    for message in result.messages:
        add(default, "run", message.split("; see ")[0], "", "miss")
    if not result.points:
        if not result.messages:
            add(default, "run", "no figure", "", "miss")
        return table
    for point in result.points:
        settings = dict(default)
        settings.update(point.settings)
        for name in sorted(shown | expected):
            limits = [row for row in bound if row["figure"] == f"{case.bench}.{name}"]
            limit = " and ".join(limit_text(row) for row in limits)
            if name in point.garbled:
                add(settings, name, point.garbled[name], limit, "miss")
                continue
            if name not in point.figures:
                if name in expected:
                    add(settings, name, "not printed", limit, "miss")
                continue
            values = point.figures[name]
            text = " to ".join(f"{value:.4g}" for value in values)
            hard = [row for row in limits if not row.get("stretch")]
            soft = [row for row in limits if row.get("stretch")]
            if hard:
                status = "pass" if all(meets(row, value) for row in hard for value in values) else "miss"
            elif soft:
                met = all(meets(row, value) for row in soft for value in values)
                status = "pass (stretch)" if met else "miss (stretch)"
            else:
                status = "printed"
            add(settings, name, text, limit, status)
    return table


def rst_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text) + "\n"


def corner_line(name, corner):
    passives = "/".join(sorted({corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}))
    logic = corner.get("params", {}).get("vdd_logic")
    return [
        name,
        corner["process"],
        f"{number(corner['vdd'])} V",
        f"{number(corner['temp'])} C",
        f"{number(logic)} V" if logic is not None else "",
        passives,
    ]


def document(table, corners):
    used = [name for name in corners if any(row.corner == name for row in table)]
    misses = [row for row in table if row.status == "miss"]
    judged = [row for row in table if row.status != "printed"]
    if misses:
        summary = f"Of {len(judged)} judged figures, {len(misses)} missed their limit or were not produced:\n\n"
        summary += "\n".join(
            f"- {row.bench} at {row.corner} ({row.settings}): {row.figure} {row.value}"
            + (f", limit {row.limit}" if row.limit else "")
            for row in misses
        )
    else:
        summary = f"All {len(judged)} judged figures met their limits."
    lines = [[row.corner, row.settings, row.bench, row.figure, row.value, row.limit, row.status] for row in table]
    return "\n".join([
        "Crossing runs",
        "=============",
        "",
        "CI judges every row at three corners (tt, slow and fast), which pair slow transistors with a",
        "low supply and cold, and fast transistors with a high supply and heat. The crossing runs put",
        "each block's benches once at the corners between them: slow and cold, fast and hot at 1.5 V",
        "(the pre-regulator's headroom), the skewed sf and fs corners, the level shifters and the whole",
        "circuit with vdda at 3.3 V and vddd at 1.08 V, vdda ramps of 10 us and 10 ms, and worst and",
        "best passives against typical transistors. They run outside CI because of their CPU time.",
        "",
        "Every figure is from the schematic, made by ``signoff sim`` on ``bench/crossings.toml``, which",
        "adds the crossing corners to the sign-off configuration. A case runs at its corner's supply",
        "and temperature, which replace a row's own (tc_trimmed is held at 1.5 V at fast_hot_low, for",
        "example). The ramp cases set the deck parameter ``ramp``. The supply bench runs its ramp cases",
        "at tt and 3.3 V, where the row with vddd held at 0 binds. A row that the specification binds at",
        "named corners only is not judged at the others, and its figure is printed. A case whose",
        "simulation fails, or that does not print a row's figure, counts as a miss.",
        "",
        "The page is written by ``make crossings``, which keeps each run and its log in",
        "``build/crossings``.",
        "",
        "Corners",
        "-------",
        "",
        rst_table(
            ["corner", "process", "vdda", "temperature", "vddd", "passives"],
            [corner_line(name, corners[name]) for name in used],
            [16, 10, 10, 12, 10, 10],
        ),
        "Results",
        "-------",
        "",
        summary,
        "",
        rst_table(
            ["case", "settings", "bench", "figure", "value", "limit", "status"],
            lines,
            [14, 28, 12, 16, 10, 16, 8],
        ),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elkora.crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", help="case names, for a partial run that writes no page")
    options = parser.parse_args(argv)

    corners, rows = load(CONFIG)
    chosen = cases()
    if options.only:
        unknown = set(options.only) - {case.name for case in chosen}
        if unknown:
            parser.error(f"no case {', '.join(sorted(unknown))}")
        chosen = [case for case in chosen if case.name in options.only]
    out = os.path.join(ROOT, options.out)
    os.makedirs(out, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run, case, corners, out) for case in chosen]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            print(f"{result.case.name}: exit status {result.returncode}", flush=True)
    results = [future.result() for future in futures]

    # the page groups the cases by bench
    results.sort(key=lambda result: BENCH_ORDER.index(result.case.bench))
    table = [row for result in results for row in judge(result, corners, rows)]
    for row in table:
        print(f"{row.case:34} {row.figure:20} {row.value:>12} {row.limit:24} {row.status}")

    if not options.only:
        with open(os.path.join(ROOT, options.doc), "w") as handle:
            handle.write(document(table, corners))
    misses = [row for row in table if row.status == "miss"]
    print(f"{len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
