"""Sequencer flow bench: the kit's OpenROAD flow through routing, then OpenSTA at each corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ROOT / "rtl/logmap_sequencer.sv"
DESIGN = "logmap_sequencer"
PLATFORM = "sky130hd"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FINAL = ["6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb", "6_final.def", "6_final.gds"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def route_violations(log):
    """Violations left by the last iteration of detailed routing, from its log."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log):
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    return int(counts[-1])


def check_annotation(report):
    """Refuses an OpenSTA report in which the SPEF left a net without parasitics.

    Only drivers that reach no net, which the report lists as floating, may go
    without them.
    """
    floating = set(re.findall(r"(?m)^floating (\S+)$", report))
    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"(?m)^Found (\d+) {kind} drivers\.\n((?: \S+\n)*)", report)
        if not found:
            raise FlowError(f"the timing report does not count {kind} drivers")
        pins = found[2].split()
        if len(pins) != int(found[1]):
            raise FlowError(f"the timing report counts {found[1]} {kind} drivers and lists {len(pins)}")
        missing = [pin for pin in pins if kind != "unannotated" or pin not in floating]
        if missing:
            raise FlowError(f"the SPEF leaves {kind} the nets of {', '.join(missing)}")


def corner_slacks(report):
    """Worst setup and hold slack (ns) of one corner's OpenSTA report."""
    if not re.search(r"(?m)^\s*time 1ns\s*$", report):
        raise FlowError("the timing report is not in ns")
    check_annotation(report)
    if re.search(r"(?mi)^(error|warning)\b", report):
        raise FlowError("OpenSTA reported a warning or an error")

    slacks = []
    for check in ("setup", "hold"):
        lines = re.findall(rf"(?m)^{check} slack (\S+)\s*$", report)
        if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"the timing report has no single {check} slack")
        value = float(lines[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack {lines[0]} is no path's slack")
        slacks.append(value)
    return tuple(slacks)


def worst_slacks(reports):
    """Worst setup and worst hold slack over the corners' reports, by name."""
    if set(reports) != set(CORNERS):
        raise FlowError(f"timing reports for {sorted(reports)}, not {sorted(CORNERS)}")
    slacks = {corner: corner_slacks(text) for corner, text in reports.items()}
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def run(command, folder, log, **settings):
    # A make above this bench (make -j) passes its job server down in MAKEFLAGS, and the
    # flow's makefile is not safe in parallel, so the flow starts from a clean make state.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update((key, str(value)) for key, value in settings.items())
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{command[0]} failed in {folder} (exit {done.returncode}); see {log}")
    return (folder / log).read_text(errors="replace")


def place_and_route(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # the flow and the timing read their design from a copy in the run folder
    config = folder / "config"
    config.mkdir(parents=True, exist_ok=True)
    for source in [*FLOW.glob("*.mk"), *FLOW.glob("*.sdc"), *FLOW.glob("*.tcl"), RTL]:
        shutil.copy(source, config)

    cores = min(2, os.cpu_count() or 1)
    run(["make", "-f", str(Path(flow_home, "Makefile")), f"FLOW_HOME={flow_home}",
         f"DESIGN_CONFIG={config / 'config.mk'}", f"WORK_HOME={folder}", f"NUM_CORES={cores}", "finish"],
        folder, "flow.log")
    return folder / "results" / PLATFORM / DESIGN / "base", folder / "logs" / PLATFORM / DESIGN / "base"


def time_corners(folder, results):
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    config = folder / "config"
    reports = {}
    for corner, liberty in CORNERS.items():
        reports[corner] = run(["sta", "-no_splash", "-exit", str(config / "timing.tcl")], folder, f"timing_{corner}.txt",
                              LIBERTY=liberty, NETLIST=results / "6_final.v", SPEF=results / "6_final.spef",
                              SDC=config / "logmap_sequencer.sdc")
    return reports


def keep(folder, results, logs, destination):
    """Copies the routed design and its reports, the netlist last so that it dates the set."""
    destination.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        shutil.copy(folder / f"timing_{corner}.txt", destination)
    shutil.copy(logs / "5_2_route.log", destination)
    for name in reversed(FINAL):
        if (results / name).is_file():
            shutil.copy(results / name, destination / name.replace("6_final", DESIGN))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", type=Path, help="folder that receives the routed netlist, SPEF and reports")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(tempfile.mkdtemp(prefix="logmap_flow_"))
    results, logs = place_and_route(folder)

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("the flow left no detailed-route log")
    violations = route_violations(route_log.read_text(errors="replace"))
    setup, hold = worst_slacks(time_corners(folder, results))

    if arguments.results:
        keep(folder, results, logs, arguments.results)
        if "SIGNOFF_DIR" not in os.environ:
            shutil.rmtree(folder)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
