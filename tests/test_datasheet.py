import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
from datasheet import Line, collect, open_table, point, summary, trim_table, worst_of  # noqa: E402

from anira.runs import RunError, replace, report, values  # noqa: E402

CASE = Path(__file__).with_name("cases") / "signoff_run"


# POINTS

@pytest.mark.parametrize("where, corner, settings", [
    ("tt", "tt", {}),
    ("fast code=63 vdd=2.7", "fast", {"code": "63", "vdd": "2.7"}),
    ("fast_code_0_vdd_2.7_sample_10", "fast", {"code": "0", "vdd": "2.7", "sample": "10"}),
    ("tt sample 13", "tt", {"sample": "13"}),
    ("tt, sigma of 30 samples", "tt", {}),
])
def test_point(where, corner, settings):
    assert point(where) == (corner, settings)


def test_point_without_corner_fails():
    with pytest.raises(RunError, match="names no corner"):
        point("nokit code=0")


# SUMMARY

def line(**settings):
    return Line("figure", "", "dB", ("row", "psrr_dc"), **settings)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_worst_at_tt_in_either_order(order):
    points = [("tt code=0", 87.0), ("tt code=63", 81.6), ("slow code=0", 101.6), ("fast code=63", 71.5)][::order]
    assert summary(line(worst="low"), points) == (71.5, 81.6, 101.6)
    assert summary(line(worst="high"), points) == (71.5, 87.0, 101.6)


def test_typical_at_a_code():
    points = [("tt code=0", 57.4), ("tt code=32", 54.8), ("tt code=63", 36.4), ("slow code=0", 62.6)]
    assert summary(line(code=32), points) == (36.4, 54.8, 62.6)


@pytest.mark.parametrize("values, far", [([-5.8, 3.6], -5.8), ([5.8, -3.6], 5.8)])
def test_far_from_zero(values, far):
    assert worst_of(values, "far") == far


def test_unknown_direction_fails():
    with pytest.raises(ValueError, match="no worst direction"):
        worst_of([1.0], "nokit")


def test_samples_give_their_mean():
    points = [("tt sample 1", -0.6), ("tt sample 2", 1.4), ("slow sample 1", 0.2)]
    assert summary(line(samples=True), points) == pytest.approx((-0.6, 1.0 / 3, 1.4))


def test_single_point_is_typical_alone():
    assert summary(line(), [("tt", 22.0)]) == (None, 22.0, None)


def test_no_tt_leaves_typical_empty():
    assert summary(line(worst="low"), [("fast code=0 vdd=2.7", 89.3), ("fast code=63 vdd=2.7", 86.0)]) == \
        (86.0, None, 89.3)


def test_no_points_is_no_summary():
    assert summary(line(), []) is None


# COLLECT

def test_collect_keeps_corners_or_samples():
    table = values(CASE)
    mismatch = Line("trimmed", "", "mV", ("row", "trim_error_mismatch"), samples=True)
    assert collect(mismatch, CASE, table) == [("tt sample 1", -0.6), ("tt sample 2", 1.3)]
    at_code = line(only={"code": "0"})
    assert collect(at_code, CASE, table) == [("tt code=0", 87.0), ("slow code=0", 101.6)]


def test_collect_from_logs_leaves_out_other_supplies():
    resistance = Line("source resistance", "", "kohm", ("log", "recovery", "zout_kohm"), code=32)
    assert collect(resistance, CASE, values(CASE)) == [("slow_code_32", 59.9336), ("tt_code_32", 54.8187)]


def test_collect_row_not_in_run_is_empty():
    assert collect(Line("model", "", "mV", ("row", "model_agreement")), CASE, values(CASE)) == []


# TABLES

def test_trim_table_by_corner():
    text = "\n".join(trim_table(CASE))
    # tt: reset errors -5.6492 and 20.0, mean 7.2 and sigma 18.1; trimmed 1.2996 and -1.0
    assert "   * - tt\n     - 2\n     - 7.2\n     - 18.1\n     - -5.6 to 20.0\n     - -1.00 to 1.30\n     - 1.30\n" \
           "     - 26 to 34" in text
    assert "   * - slow\n     - 1\n     - 8.0\n     -\n     - 8.0 to 8.0" in text
    # all four: the largest trimmed error is the fast sample's -1.85, by magnitude
    assert "   * - all\n     - 4\n" in text and "     - -1.85 to 1.30\n     - 1.85\n     - 26 to 42" in text


def test_trim_table_without_a_corner_fails(run_copy):
    shutil.rmtree(run_copy / "spec" / "trim" / "slow_sample_1")
    with pytest.raises(RunError, match="no samples at slow"):
        trim_table(run_copy)


def test_open_table_statuses():
    text = "\n".join(open_table(report(CASE)))
    assert "   * - model_agreement\n     - open\n     - the model is not built yet" in text
    assert "   * - logic_bench\n     - met\n     - 0 failures at tt" in text
    assert "   * - flow_routed\n     - not in this run" in text


@pytest.fixture
def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


# MARKERS

def test_replace_between_markers():
    text = "Head\n\n.. BEGIN GENERATED AREA\n\nold\n\n.. END GENERATED AREA\n\nTail\n"
    assert replace(text, "AREA", ["new"]) == "Head\n\n.. BEGIN GENERATED AREA\n\nnew\n\n.. END GENERATED AREA\n\nTail\n"


@pytest.mark.parametrize("text", [
    "no markers at all",
    ".. BEGIN GENERATED AREA\n.. END GENERATED AREA\n.. BEGIN GENERATED AREA\n",
    ".. END GENERATED AREA\n.. BEGIN GENERATED AREA\n",
])
def test_replace_with_bad_markers_fails(text):
    with pytest.raises(RunError, match="markers"):
        replace(text, "AREA", ["new"])


def test_datasheet_holds_every_marker():
    text = datasheet.DATASHEET.read_text()
    for key in ("PINS", "CHARACTERISTICS", "TRIM", "OPEN", "AREA", "PSRR", "STARTUP"):
        assert replace(text, key, ["x"])


def test_pin_table_figures():
    text = "\n".join(datasheet.pin_table(CASE, values(CASE)))
    assert "     - analog supply, 22.0 uA at tt" in text
    assert "     - 0.93 to 1.18 V over the codes, the magic voltage trimmed" in text
    assert "Source resistance 55 to 60 kohm (55 kohm at code 32 and tt)" in text
    assert "at most 18.4 us after" in text
    assert "3.7 nA from VDDA at tt in power-down, back within 0.1 % at most 41.5 us after PD falls" in text


def test_pin_table_without_a_figure_fails():
    table = values(CASE)
    del table["startup_level"]
    with pytest.raises(RunError, match="no vref at code 0"):
        datasheet.pin_table(CASE, table)


def test_characteristics_rows():
    text = "\n".join(datasheet.characteristics(CASE, values(CASE), "extracted core"))
    assert "   * - PSRR at DC\n     - codes 0 and 63\n     - 71.5\n     - 81.6\n     - 101.6\n     - dB\n" \
           "     - psrr_dc, extracted core" in text
    assert "   * - Trimmed VREF span over temperature\n     - -40 to 125 C at the corner's VDDA\n     - 1.44\n" \
           "     - 1.89\n     - 1.93\n" in text
    assert "   * - Verilog-A model less the transistors\n     - trimmed VREF, -40 to 125 C\n     -\n     -\n     -\n" \
           "     - mV\n     - model_agreement, not in this run" in text


def test_characteristics_without_a_logged_bench_fails(run_copy):
    shutil.rmtree(run_copy / "spec" / "drift")
    with pytest.raises(RunError, match="drift is missing"):
        datasheet.characteristics(run_copy, values(run_copy), "extracted core")


CORE = CASE.with_name("signoff_core_run")


def test_area_packing_from_the_drawn_core():
    # the cut-down core holds 106 + 13 um2 of rppd and one 47.637 um2 npn13G2 cell, drawn on twice that
    lines, drawn, packing, others = datasheet.area_table(CORE)
    assert drawn == pytest.approx(333.274)
    assert packing == pytest.approx(2.0)
    assert others > 0
    assert f"     - about {round(drawn + 2.0 * others, -3):,.0f}\n     - estimate" in "\n".join(lines)


def test_area_without_the_drawn_figure_fails(tmp_path):
    copy = tmp_path / "core"
    shutil.copytree(CORE, copy)
    report_file = copy / "report.json"
    report_file.write_text(report_file.read_text().replace("bg_core.area_um2", "bg_core.wiring_fF"))
    with pytest.raises(RunError, match="no bg_core.area_um2"):
        datasheet.area_table(copy)
