#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anira.flow import FlowReportError, figures  # noqa: E402

DESIGN = "anira_trim"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc writes its scratch files under TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work), FLOW_VARIANT=VARIANT)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"]
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        fail(f"the flow exited with {done.returncode}; see {log}\n" + "\n".join(tail))

    try:
        values = figures(work / "logs" / PLATFORM / DESIGN / VARIANT, work / "reports" / PLATFORM / DESIGN / VARIANT)
    except FlowReportError as error:
        fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
