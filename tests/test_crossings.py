import pytest

from elkora import crossings

CORNERS = {
    "sf_cold": {"name": "sf_cold", "process": "sf", "vdd": 1.5, "temp": 0, "params": {"vdd_logic": 1.08}},
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vdd_logic": 1.2}},
    "tt_wcs": {"name": "tt_wcs", "process": "tt", "vdd": 1.8, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}

ROWS = [
    {"name": "phase_margin", "figure": "buffer_pm.pm_deg", "min": 55, "unit": "deg"},
    {"name": "startup", "figure": "core_startup.settle_s", "max": 0.5, "unit": "s"},
    {"name": "function", "figure": "wake.vout_mv", "min": 180, "max": 220, "unit": "mV", "corners": ["tt"]},
    {"name": "settling", "figure": "wake.settle_error_mv", "max": 1, "unit": "mV"},
    {"name": "standby", "figure": "supply.idd_pd_na", "max": 2, "unit": "nA", "corners": ["tt"]},
    {"name": "standby_hot", "figure": "supply.idd_pd_na", "max": 20, "corners": ["fast"], "stretch": True},
    {"name": "noise", "figure": "noise.vn_uv_rms", "max": 60, "unit": "uV", "stretch": True},
    {"name": "spread", "figure": "core_tc.tc_best_ppm", "max": 300, "corners": ["tt"], "samples": 20},
]

BUFFER = crossings.Case("buffer_pm-sf_cold", "buffer_pm", "sf_cold")
BUFFER_TEXT = """\
buffer_pm sf_cold cload=5p temp=0 vdd=1.5: pm_deg=71.25, ugf_khz=412.5
buffer_pm sf_cold cload=10p temp=0 vdd=1.5: pm_deg=54.9, ugf_khz=301
row buffer_phase_margin, missed on the schematic: 54.9 deg (at least 55) at sf_cold cload=10p temp=0 vdd=1.5
Not a sign-off. Schematic of elkora_bias, elkora_buffer; runs in /tmp/x/spec
"""


def judged(case, text, returncode=0, corners=CORNERS, rows=ROWS):
    points, messages = crossings.parse(case, text)
    return crossings.judge(crossings.Result(case, returncode, points, messages), corners, rows)


def by_figure(table):
    return {(row.settings, row.figure): (row.value, row.status) for row in table}


def test_parse_reads_every_point():
    points, messages = crossings.parse(BUFFER, BUFFER_TEXT)
    assert messages == []
    assert [point.settings for point in points] == [
        {"cload": "5p", "temp": "0", "vdd": "1.5"},
        {"cload": "10p", "temp": "0", "vdd": "1.5"},
    ]
    assert points[0].figures == {"pm_deg": (71.25,), "ugf_khz": (412.5,)}
    assert points[1].figures["pm_deg"] == (54.9,)


def test_parse_skips_other_benches_and_the_verdict_lines():
    case = crossings.Case("buffer_pm-tt", "buffer_pm", "tt")
    points, messages = crossings.parse(case, BUFFER_TEXT)
    assert points == [] and messages == []


def test_judge_holds_each_point_to_its_limit():
    table = by_figure(judged(BUFFER, BUFFER_TEXT))
    assert table[("sf, 1.5 V, 0 C, vddd 1.08 V, cload 5p", "pm_deg")] == ("71.25", "pass")
    assert table[("sf, 1.5 V, 0 C, vddd 1.08 V, cload 10p", "pm_deg")] == ("54.9", "miss")
    # a figure that no row names is left out of the table
    assert not any(figure == "ugf_khz" for _, figure in table)


@pytest.mark.parametrize("value, status", [(0.49, "pass"), (0.51, "miss")])
def test_judge_a_maximum_from_both_sides(value, status):
    case = crossings.Case("core_startup-tt_wcs", "core_startup", "tt_wcs")
    table = judged(case, f"core_startup tt_wcs temp=27 vdd=1.8: settle_s={value}, settle_slowest_code=31\n")
    assert [(row.figure, row.status) for row in table] == [("settle_s", status)]
    assert table[0].settings == "tt, 1.8 V, 27 C, wcs passives"
    assert table[0].limit == "at most 0.5 s"


@pytest.mark.parametrize("value, status", [(179.9, "miss"), (200.0, "pass"), (220.1, "miss")])
def test_judge_a_window_at_its_own_corner(value, status):
    case = crossings.Case("wake-tt", "wake", "tt")
    table = by_figure(judged(case, f"wake tt temp=27 vdd=1.8: settle_error_mv=0.2, vout_mv={value}\n"))
    assert table[("tt, 1.8 V, 27 C, vddd 1.2 V", "vout_mv")] == (f"{value:.4g}", status)


def test_a_row_bound_elsewhere_is_printed_not_judged():
    case = crossings.Case("wake-sf_cold", "wake", "sf_cold")
    table = by_figure(judged(case, "wake sf_cold temp=0 vdd=1.5: settle_error_mv=0.2, vout_mv=90.5\n"))
    assert table[("sf, 1.5 V, 0 C, vddd 1.08 V", "vout_mv")] == ("90.5", "printed")
    assert table[("sf, 1.5 V, 0 C, vddd 1.08 V", "settle_error_mv")] == ("0.2", "pass")


def test_mismatch_rows_are_not_judged():
    case = crossings.Case("core_tc-tt", "core_tc", "tt")
    table = judged(case, "core_tc tt temp=27 vdd=1.8: tc_best_ppm=400, best_code=3\n")
    statuses = {row.figure: row.status for row in table}
    assert statuses["tc_best_ppm"] == "printed"


@pytest.mark.parametrize("order", [("pass", "miss"), ("miss", "pass")])
def test_a_miss_is_kept_whichever_point_comes_first(order):
    values = {"pass": 60, "miss": 50}
    text = "".join(
        f"buffer_pm sf_cold cload={load} temp=0 vdd=1.5: pm_deg={values[status]}\n"
        for load, status in zip(("5p", "10p"), order)
    )
    table = judged(BUFFER, text)
    assert [row.status for row in table] == list(order)


def test_stretch_rows_are_marked():
    case = crossings.Case("noise-tt", "noise", "tt")
    table = judged(case, "noise tt temp=27 vdd=1.8: vn_uv_rms=61.8\n")
    assert [(row.status, row.limit) for row in table] == [("miss (stretch)", "at most 60 uV (stretch)")]


@pytest.mark.parametrize("text_value, status", [("0.2..0.3", "pass"), ("0.3..0.6", "miss"), ("0.6..0.3", "miss")])
def test_a_figure_printed_twice_holds_at_both_values(text_value, status):
    case = crossings.Case("core_startup-tt", "core_startup", "tt")
    table = judged(case, f"core_startup tt temp=27 vdd=1.8: settle_s={text_value}\n")
    assert [row.status for row in table] == [status]
    assert table[0].value == text_value.replace("..", " to ")


def test_a_garbled_figure_without_a_row_is_ignored():
    table = judged(BUFFER, "buffer_pm sf_cold cload=5p temp=0 vdd=1.5: pm_deg=71, ugf_hz=fast\n")
    assert [(row.figure, row.status) for row in table] == [("pm_deg", "pass")]


def test_a_failed_run_is_a_miss():
    text = (
        "core_startup tt_wcs: the measure final found nothing, and other figures rest on it;"
        " see /tmp/x/run.log\nNot a sign-off.\n"
    )
    case = crossings.Case("core_startup-tt_wcs", "core_startup", "tt_wcs")
    table = judged(case, text, returncode=1)
    assert [(row.figure, row.status) for row in table] == [("run", "miss")]
    assert "found nothing" in table[0].value and "/tmp" not in table[0].value


def test_an_unexplained_exit_status_is_a_miss():
    points, messages = crossings.parse(BUFFER, BUFFER_TEXT)
    text = BUFFER_TEXT.replace("missed", "met")
    assert crossings.failures(1, text, points, messages) == ["exit status 1"]
    assert crossings.failures(2, BUFFER_TEXT, points, messages) == ["exit status 2"]
    assert crossings.failures(1, BUFFER_TEXT, [], messages) == ["exit status 1"]
    result = crossings.Result(BUFFER, 1, points, crossings.failures(1, text, points, messages))
    table = crossings.judge(result, CORNERS, ROWS)
    assert ("run", "exit status 1", "miss") in [(row.figure, row.value, row.status) for row in table]


def test_a_missed_row_of_signoff_explains_its_exit_status():
    points, messages = crossings.parse(BUFFER, BUFFER_TEXT)
    assert crossings.failures(1, BUFFER_TEXT, points, messages) == []
    assert crossings.failures(0, "", points, messages) == []


def test_a_silent_run_is_a_miss():
    table = judged(BUFFER, "Not a sign-off. Schematic of elkora_buffer\n")
    assert [(row.figure, row.value, row.status) for row in table] == [("run", "no figure", "miss")]


def test_a_missing_figure_is_a_miss():
    case = crossings.Case("core_startup-tt", "core_startup", "tt")
    table = judged(case, "core_startup tt temp=27 vdd=1.8: settle_slowest_code=31\n")
    assert [(row.figure, row.value, row.status) for row in table] == [("settle_s", "not printed", "miss")]


@pytest.mark.parametrize("text_value", ["nan", "inf", "0.4.1", "fast", "0.1..", "0.1..0.2..0.3", "0.1..nan"])
def test_a_garbled_figure_is_a_miss(text_value):
    case = crossings.Case("core_startup-tt", "core_startup", "tt")
    table = judged(case, f"core_startup tt temp=27 vdd=1.8: settle_s={text_value}\n")
    assert [(row.value, row.status) for row in table] == [(text_value, "miss")]


def test_load_follows_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[spec]]\nname = "a"\nfigure = "x.y"\nmax = 1\n'
    )
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n\n[[spec]]\nname = "b"\nfigure = "x.z"\nmin = 0\n')
    (tmp_path / "cross.toml").write_text(
        'include = "main.toml"\n\n[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.5\ntemp = 70\n'
    )
    corners, rows = crossings.load("cross.toml", str(tmp_path))
    assert sorted(corners) == ["hot", "tt"]
    assert [row["name"] for row in rows] == ["a", "b"]


def test_load_fails_on_a_missing_include(tmp_path):
    (tmp_path / "cross.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(FileNotFoundError):
        crossings.load("cross.toml", str(tmp_path))


def test_every_case_names_a_known_corner_and_bench():
    corners, _ = crossings.load(crossings.CONFIG)
    names = [case.name for case in crossings.cases()]
    assert len(names) == len(set(names))
    for case in crossings.cases():
        assert case.corner in corners
        assert case.bench in crossings.BENCH_ORDER


def test_the_command_sets_the_corner_and_the_case():
    case = crossings.Case("supply-tt-ramp_10m", "supply", "tt", {"vdd": 3.3, "ramp": "10m"})
    line = crossings.command(case, CORNERS, "build/crossings")
    assert line[:6] == ["signoff", "sim", "bench/crossings.toml", "supply", "--corner", "tt"]
    assert "--schematic" in line
    pairs = [line[index + 1] for index, word in enumerate(line) if word == "--at"]
    assert pairs == ["vdd=3.3", "temp=27", "ramp=10m"]
    assert line[-4:] == ["--out", "build/crossings/supply-tt-ramp_10m", "-j", "1"]
