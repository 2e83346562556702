import re

FIGURE = re.compile(r"^(checks|failures|unknown_outputs) = (\S+)$")


class LogicBenchError(RuntimeError):
    pass


def bench_figures(text):
    """Failures and unknown outputs that the trim register's testbench printed, checked against its own FAIL and UNKNOWN lines."""
    if text is None:
        raise LogicBenchError("the testbench gave no output")
    counts = {}
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        found = FIGURE.match(line)
        if not found:
            continue
        name, word = found.groups()
        if name in counts:
            raise LogicBenchError(f"{name} is printed twice")
        if not word.isdigit():
            raise LogicBenchError(f"{name} = {word} is no count")
        counts[name] = int(word)
    for name in ("checks", "failures", "unknown_outputs"):
        if name not in counts:
            raise LogicBenchError(f"the testbench printed no {name}")
    if counts["checks"] == 0:
        raise LogicBenchError("the testbench made no check")

    failed = sum(line.startswith("FAIL ") for line in lines)
    unknown = sum(line.startswith("UNKNOWN ") for line in lines)
    if failed != counts["failures"]:
        raise LogicBenchError(f"failures = {counts['failures']}, but {failed} FAIL lines")
    if unknown != counts["unknown_outputs"]:
        raise LogicBenchError(f"unknown_outputs = {counts['unknown_outputs']}, but {unknown} UNKNOWN lines")
    return {"failures": counts["failures"], "unknown_outputs": counts["unknown_outputs"]}
