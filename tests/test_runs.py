import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from anira.runs import (RunError, commit_matches, core_netlist, figures, printed, report, trim_samples, values,
                        whole_run)

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).with_name("cases") / "signoff_run"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


# VALUES AND REPORT

def test_values_by_row_in_file_order():
    table = values(CASE)
    assert table["psrr_dc"] == [("tt code=0", 87.0), ("tt code=63", 81.6), ("slow code=0", 101.6),
                                ("fast code=63", 71.5)]
    assert table["amp_offset"] == [("tt, sigma of 30 samples", 0.365)]


@pytest.mark.parametrize("line, message", [
    ("psrr_dc,tt code=0,abc,dB,schematic", "not a number"),
    ("psrr_dc,tt code=0,nan,dB,schematic", "not finite"),
    ("psrr_dc,tt code=0", "incomplete line"),
])
def test_values_garbled_line_fails(run, line, message):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(RunError, match=message):
        values(run)


def test_values_without_columns_fails(run):
    (run / "spec" / "values.csv").write_text("name,value\npsrr_dc,87\n")
    with pytest.raises(RunError, match="lacks the columns"):
        values(run)


def test_values_missing_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="missing"):
        values(run)


def test_report_without_inputs_fails(run):
    data = json.loads((run / "report.json").read_text())
    del data["inputs"]
    (run / "report.json").write_text(json.dumps(data))
    with pytest.raises(RunError, match="no inputs"):
        report(run)


def test_report_not_json_fails(run):
    (run / "report.json").write_text("{verdict: OPEN")
    with pytest.raises(RunError, match="not JSON"):
        report(run)


def set_report(run, **changes):
    data = json.loads((run / "report.json").read_text())
    data.update(changes)
    (run / "report.json").write_text(json.dumps(data))


def test_whole_run_open_or_pass(run):
    assert whole_run(run)["verdict"] == "OPEN"
    set_report(run, verdict="PASS", not_run=[])
    assert whole_run(run)["verdict"] == "PASS"


@pytest.mark.parametrize("changes, message", [
    ({"verdict": "PARTIAL"}, "SIGNOFF PARTIAL"),
    ({"verdict": "FAIL"}, "SIGNOFF FAIL"),
    ({"not_run": ["spec"]}, "left out spec"),
])
def test_partial_or_failed_run_fails(run, changes, message):
    set_report(run, **changes)
    with pytest.raises(RunError, match=message):
        whole_run(run)


# CORE NETLIST

def test_core_extracted_or_schematic(run):
    assert core_netlist(run) == "extracted"
    (run / "netlists" / "bg_core.spice").rename(run / "netlists" / "bg_core.schematic.spice")
    assert core_netlist(run) == "schematic"
    (run / "netlists" / "bg_core.schematic.spice").unlink()
    with pytest.raises(RunError, match="no netlist of bg_core"):
        core_netlist(run)


# PRINTED FIGURES

def test_printed_reads_only_whole_lines():
    logged = printed(CASE / "spec" / "recovery" / "tt_code_32" / "run.log")
    assert logged == {"recovery_us": 14.92667, "dip_mv": 511.1101, "zout_kohm": 54.8187}


def test_printed_garbled_number_fails(run):
    log = run / "spec" / "recovery" / "tt_code_32" / "run.log"
    log.write_text(log.read_text().replace("5.4818700000e+01", "5.48e+0l"))
    with pytest.raises(RunError, match="zout_kohm"):
        printed(log)


def test_figures_by_folder():
    assert figures(CASE, "recovery", "zout_kohm") == {"fast_code_0_vdd_2.7": 50.0, "slow_code_32": 59.9336,
                                                      "tt_code_32": 54.8187}
    assert figures(CASE, "trim", "code") == {"tt": 33.0}
    assert figures(CASE, "trim", "code", samples=True) == {"fast_sample_3": 42.0, "slow_sample_1": 30.0,
                                                           "tt_sample_10": 26.0, "tt_sample_2": 34.0}


def test_figures_missing_name_fails():
    with pytest.raises(RunError, match="printed no vref_mv"):
        figures(CASE, "recovery", "vref_mv")


def test_figures_missing_bench_fails():
    with pytest.raises(RunError, match="missing"):
        figures(CASE, "noise", "vn_uv")


def test_figures_folder_without_log_fails(run):
    (run / "spec" / "recovery" / "tt_code_63").mkdir()
    with pytest.raises(RunError, match="no run.log or command.log"):
        figures(run, "recovery", "zout_kohm")


# TRIM SAMPLES

def test_trim_samples_by_corner_then_number():
    assert trim_samples(CASE) == [("tt", 2, -5.6492, 1.2996, 34), ("tt", 10, 20.0, -1.0, 26),
                                  ("slow", 1, 8.0, 0.5, 30), ("fast", 3, -31.4, -1.85, 42)]


def test_trim_sample_without_reset_error_fails(run):
    log = run / "spec" / "trim" / "tt_sample_2" / "command.log"
    log.write_text("error_mv = 1.2996\ncode = 34\n")
    with pytest.raises(RunError, match="printed no reset_error_mv"):
        trim_samples(run)


def test_trim_without_samples_fails(run):
    for folder in (run / "spec" / "trim").glob("*_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(RunError, match="no mismatch samples"):
        trim_samples(run)


# COMMIT

def head_digest(path):
    blob = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{path}"], capture_output=True, check=True).stdout
    return hashlib.sha256(blob).hexdigest()


def with_inputs(run, inputs):
    data = json.loads((run / "report.json").read_text())
    data["inputs"] = inputs
    (run / "report.json").write_text(json.dumps(data))


def test_commit_matches_tracked_inputs(run):
    with_inputs(run, {"benches/../spice/bg_amp.spice": head_digest("spice/bg_amp.spice"),
                      "build/layout/bg_core.gds": "0" * 64})
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    assert commit_matches(run, "HEAD") == head


def test_commit_with_other_file_fails(run):
    with_inputs(run, {"spice/bg_amp.spice": head_digest("spice/bg_bias.spice")})
    with pytest.raises(RunError, match="not the file"):
        commit_matches(run, "HEAD")


def test_commit_with_no_tracked_input_fails(run):
    with_inputs(run, {"build/layout/bg_core.gds": "0" * 64})
    with pytest.raises(RunError, match="no input"):
        commit_matches(run, "HEAD")


def test_unknown_commit_fails(run):
    with pytest.raises(RunError, match="no commit"):
        commit_matches(run, "nokit")
