"""Reset bench: the routed sequencer in Icarus on the kit's cell models, with clk and cmp unknown as en falls."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
TESTBENCH = ROOT / "tests/reset/logmap_sequencer_reset_tb.sv"
ROUTED = ROOT / "build/flow/logmap_sequencer.v"

# The kit's models need FUNCTIONAL to leave out their timing checks. UNIT_DELAY
# gives their flip-flops 0.1 ns from clock or reset to output, so that the
# outputs have settled when the testbench checks them 1 ns after en falls.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]


class ResetError(Exception):
    pass


def tool(command, folder, name, **settings):
    environment = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise ResetError(f"{name} failed in {folder} (exit {done.returncode}); see {name}.log")
    return log


def routed_netlist(path=ROUTED):
    """The netlist that make build routes."""
    if not path.is_file():
        raise ResetError(f"{path} is missing; make build routes the sequencer")
    return path


def synthesise(folder, rtl):
    """A Yosys netlist of other RTL, such as a mutant, which has no routed netlist."""
    netlist = folder / "netlist.v"
    tool(["yosys", "-q", "-c", str(ROOT / "scripts/sequencer_synth.tcl")], folder, "yosys",
         LIBERTY=LIBERTY, RTL=rtl, NETLIST=netlist, STAT=folder / "cells.txt")
    if not netlist.is_file():
        raise ResetError("yosys wrote no netlist")
    return netlist


def simulate(folder, design, cell_models=True):
    """Runs the reset testbench on the design files and returns its log."""
    sources = [str(TESTBENCH), *map(str, design)]
    if cell_models:
        sources += DEFINES + [str(model) for model in CELL_MODELS]
    tool(["iverilog", "-g2012", "-o", "reset.vvp", *sources], folder, "iverilog")
    return tool(["vvp", "-n", "reset.vvp"], folder, "vvp")


def count(log, name):
    values = re.findall(rf"(?m)^{name} = (\d+)\s*$", log)
    if len(values) != 1:
        raise ResetError(f"the testbench printed {len(values)} values of {name}")
    return int(values[0])


def unknown_outputs(log):
    """Output bits of the sequencer seen unknown after reset, from the testbench's log."""
    if not re.search(r"(?m)\$finish called at \d+", log):
        raise ResetError("the testbench did not reach its end")
    if re.search(r"(?mi)^(error|fatal)\b", log):
        raise ResetError("the testbench reported an error")

    frames, loaded, changes = count(log, "frames"), count(log, "codes_loaded"), count(log, "changes")
    if changes == 0:
        raise ResetError("the testbench saw no output change")
    if loaded < frames:
        raise ResetError(f"{loaded} codes loaded in {frames} frames")

    unknown = count(log, "unknown_outputs")
    listed = re.findall(r"(?m)^unknown (\S+) first at \S+ us$", log)
    if len(listed) != unknown or len(set(listed)) != unknown:
        raise ResetError(f"the testbench counts {unknown} unknown outputs and lists {len(listed)}")
    return unknown


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(tempfile.mkdtemp(prefix="logmap_reset_"))
    folder.mkdir(parents=True, exist_ok=True)

    log = simulate(folder, [routed_netlist()])
    unknown = unknown_outputs(log)
    print(f"changes = {count(log, 'changes')}")
    print(f"codes_loaded = {count(log, 'codes_loaded')}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
