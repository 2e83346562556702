import pytest

from anira.logic import LogicBenchError, bench_figures

CLEAN = "checks = 276\nfailures = 0\nunknown_outputs = 0\nanira_trim_tb.sv:135: $finish called at 8240000 (1ps)\n"
FAILED = """FAIL 50 ns: reset asserted, before any clock edge: trim = 000000, expected 100000
FAIL 130 ns: after reset release: trim = 000000, expected 100000
UNKNOWN 6 ns: reset asserted: trim[5] = x
checks = 276
failures = 2
unknown_outputs = 1
"""


def test_clean_run():
    assert bench_figures(CLEAN) == {"failures": 0, "unknown_outputs": 0}


def test_failures_and_unknowns_are_not_swapped():
    assert bench_figures(FAILED) == {"failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("text, message", [
    (None, "gave no output"),
    ("", "printed no checks"),
    (CLEAN.replace("failures = 0\n", ""), "printed no failures"),
    (CLEAN.replace("unknown_outputs = 0\n", ""), "printed no unknown_outputs"),
    (CLEAN.replace("checks = 276", "checks = 0"), "made no check"),
    (CLEAN + "failures = 0\n", "failures is printed twice"),
    (CLEAN.replace("failures = 0", "failures = x"), "is no count"),
    (CLEAN.replace("unknown_outputs = 0", "unknown_outputs = -1"), "is no count"),
    ("FAIL 10 ns: write of 3\n" + CLEAN, "failures = 0, but 1 FAIL lines"),
    (FAILED.replace("unknown_outputs = 1", "unknown_outputs = 0"), "unknown_outputs = 0, but 1 UNKNOWN lines"),
])
def test_bad_bench_output_fails(text, message):
    with pytest.raises(LogicBenchError, match=message):
        bench_figures(text)
