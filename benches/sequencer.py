"""Self-checking sequencer testbench around the converter model, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/logmap_model.sv", "rtl/logmap_sequencer.sv", "tests/sequencer/logmap_model_tb.sv"]
PARAMETERS = "tests/cases/model_parameters_typical.txt"
SHOWN = 30


class BenchError(Exception):
    pass


def summary(log):
    """Checks and failures from the testbench's last lines."""
    for line in log.splitlines():
        if re.search(r"VVP ERROR|^ERROR|FATAL|\*\*\* Error", line):
            raise BenchError(f"the simulation reported an error: {line.strip()}")
    counts = {}
    for name in ("codes", "checks", "failures"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", log)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} lines of '{name} = N', not one")
        counts[name] = int(found[0])
    if counts["checks"] == 0 or counts["codes"] == 0:
        raise BenchError("the testbench made no checks")
    if counts["failures"] > counts["checks"]:
        raise BenchError("more failures than checks")
    return counts


def run(folder):
    for name in SOURCES + [PARAMETERS]:
        if not (ROOT / name).is_file():
            raise BenchError(f"{name} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    compiled = folder / "logmap_model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / name) for name in SOURCES],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    simulation = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={ROOT / PARAMETERS}"],
                                cwd=folder, capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (folder / "logmap_model_tb.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{log[-2000:]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    try:
        log = run(folder)
        counts = summary(log)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN]:
        print(line)
    print(f"codes = {counts['codes']}")
    print(f"checks = {counts['checks']}")
    print(f"failures = {counts['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
