"""power bench: one steady frame at 11.1 nA on transistors, plus the routed sequencer's library power."""

import os
import re
import subprocess
import sys
from pathlib import Path

import converter
import flow
import supply

I_IN = 11.1e-9
I_REF = converter.I_REF
I_BIAS = converter.I_BIAS
CODE_READ = converter.FIRST_READ
AUTOZERO_START, AUTOZERO_END = converter.phase("autozero", 1)
STOP = converter.edge(AUTOZERO_START + converter.FRAME_CLOCKS) + 2e-6
DEINTEGRATE_START, DEINTEGRATE_END = converter.phase("deintegrate", 2)
# HOLD runs from the trip to the falling edge before auto-zero, whose switching is not HOLD's
HOLD_END = converter.falling_edge(DEINTEGRATE_END)
TRIP = "xdut.cmp_r"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
SCRIPTS = converter.ROOT / "scripts"
ROUTED = converter.ROOT / "build/flow"
SUPPLY_STEP = 100e-9


def frame_measures():
    """Averages over the first frame's auto-zero and the next frame's integration and de-integration."""
    start = converter.falling_edge(AUTOZERO_START)
    autozero_end = converter.falling_edge(AUTOZERO_END)
    frame_end = converter.falling_edge(AUTOZERO_START + converter.FRAME_CLOCKS)
    return [
        f"meas tran vdda_frame_a avg i(vdda) from={start:.9g} to={frame_end:.9g}",
        f"meas tran vddd_frame_a avg i(vddd) from={start:.9g} to={frame_end:.9g}",
        f"meas tran vddd_autozero_a avg i(vddd) from={start:.9g} to={autozero_end:.9g}",
    ]


def hold_measures(vddd):
    """vddd's average through HOLD of the second frame, from the trip that the sequencer sees to
    the end of de-integration."""
    start = converter.edge(DEINTEGRATE_START)
    return [
        f"meas tran t_trip when v({TRIP})={vddd / 2:g} rise=1 td={start:.9g}",
        f"meas tran vddd_hold_a avg i(vddd) from=$&t_trip to={HOLD_END:.9g}",
    ]


def hold_current_na(values):
    trip = converter.value(values, "t_trip")
    if not converter.edge(DEINTEGRATE_START) < trip < HOLD_END:
        raise converter.RunError(f"the comparator tripped at {trip:g} s, outside the second de-integration's HOLD window")
    return supply.supply_current_na(converter.value(values, "vddd_hold_a"))


def transistor_frame(setting):
    measures = converter.read_code(setting, "frame", CODE_READ) + frame_measures() + hold_measures(setting["vddd"])
    # Supply averages need steps well under a clock. At the 1 us steps that the code benches take
    # between clock events, vddd's average over auto-zero read 0.34 nA flowing back into the supply.
    text = converter.deck(setting, {"iin": I_IN, "iref": I_REF, "ibias": I_BIAS}, STOP,
                          measures=measures, saved=["i(vdda)", "i(vddd)", f"v({TRIP})"], max_step=SUPPLY_STEP)
    values = converter.measures(converter.run(setting["folder"] / "frame", text))
    valid_at = converter.value(values, "t_valid")
    if not 0 < valid_at < CODE_READ:
        raise converter.RunError(f"valid rose at {valid_at:g} s, after the code was read")
    code, over = converter.code_at(values, "frame", setting["vddd"])
    if over:
        raise converter.RunError("11.1 nA reads as over-range")
    return values, code


def tool(command, folder, name, **settings):
    environment = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise converter.RunError(f"{name} failed in {folder} (exit {done.returncode}); see {name}.log")
    return log


def routed_design(folder=ROUTED):
    """The routed sequencer's netlist and parasitics, which make build leaves."""
    paths = folder / "logmap_sequencer.v", folder / "logmap_sequencer.spef"
    for path in paths:
        if not path.is_file():
            raise converter.RunError(f"{path} is missing; make build routes the sequencer")
    return paths


def library_power(folder, code, netlist, spef):
    # Gate-level run of one steady frame, with cmp tripping half a clock into the
    # count that the transistor run gave.
    folder.mkdir(parents=True, exist_ok=True)
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity.vvp",
          str(SCRIPTS / "sequencer_activity.sv"), str(netlist), *map(str, CELL_MODELS)], folder, "iverilog")
    log = tool(["vvp", "-n", "activity.vvp", f"+trip={code + 0.5:g}", "+vcd=frame.vcd"], folder, "vvp")
    frame = re.search(r"(?m)^frame code = (\d+)$", log)
    if not frame or int(frame[1]) != code:
        raise converter.RunError(f"the gate-level frame does not give code {code}; see vvp.log")

    report = tool(["sta", "-no_splash", "-exit", str(SCRIPTS / "sequencer_power.tcl")], folder, "sta",
                  LIBERTY=LIBERTY, NETLIST=netlist, SPEF=spef, VCD="frame.vcd")
    check_parasitics(report)
    if supply.annotated_pins(report) == 0:
        raise converter.RunError("OpenSTA took no activity from frame.vcd")
    return supply.library_power_uw(report)


def check_parasitics(report):
    try:
        flow.check_annotation(report)
    except flow.FlowError as error:
        raise converter.RunError(f"sequencer power: {error}") from None


def main():
    setting = converter.corner()
    netlist, spef = routed_design()

    values, code = transistor_frame(setting)
    logic_uw = library_power(setting["folder"] / "logic", code, netlist, spef)

    analog_uw = supply.supply_power_uw(converter.value(values, "vdda_frame_a"), setting["vdd"])
    cells_uw = supply.supply_power_uw(converter.value(values, "vddd_frame_a"), setting["vddd"])
    autozero_na = supply.supply_current_na(converter.value(values, "vddd_autozero_a"))
    hold_na = hold_current_na(values)
    print(f"code_11n1 = {code}")
    print(f"vddd_autozero_na = {autozero_na:.4g}")
    print(f"vddd_hold_na = {hold_na:.4g}")
    print(f"analog_uw = {analog_uw:.4g}")
    print(f"digital_cells_uw = {cells_uw:.4g}")
    print(f"logic_uw = {logic_uw:.4g}")
    print(f"total_uw = {analog_uw + cells_uw + logic_uw:.4g}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
