"""Whole-converter transients for the command benches.

Icarus can run one d_cosim instance per ngspice process, so every converter run
is a deck of its own in a folder of its own.
"""

import fcntl
import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 6.25e-6
ENABLE_AT = 20e-6
CODE_BITS = 8
I_REF = 250e-12
I_BIAS = 10e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BOLTZMANN_OVER_Q = 8.617333262e-5

# frame of rtl/logmap_sequencer.sv, in rising clock edges counted from enable
SYNC_CLOCKS = 2
POWERUP_CLOCKS = 512
FRAME_CLOCKS = 512
PHASES = (("low", 64), ("high", 64), ("deintegrate", 256), ("autozero", 128))
LOAD_CLOCKS = 1
READ_CLOCKS = 6
STEP_CLOCKS = 3


def frame_start(frame=1):
    """Edge that starts a frame; frame 1 follows the power-up."""
    if frame < 1:
        raise ValueError(f"frame {frame} does not exist; the first is 1")
    return SYNC_CLOCKS + POWERUP_CLOCKS + (frame - 1) * FRAME_CLOCKS


def phase(name, frame=1):
    """First edge of a phase and the edge that ends it."""
    start = frame_start(frame)
    for label, clocks in PHASES:
        if label == name:
            return start, start + clocks
        start += clocks
    raise ValueError(f"the frame has no phase {name}")


def code_clock(frame=1):
    """Edge that loads the code of a frame into code[7:0], one clock into its auto-zero."""
    return phase("autozero", frame)[0] + LOAD_CLOCKS


def edge(clocks):
    """Time of a rising clock edge counted from enable; edge 1 is the first after en rises."""
    return (math.floor(ENABLE_AT / CLOCK + 1e-9) + clocks) * CLOCK


def falling_edge(clocks):
    """The falling clock edge before a rising edge. No output of the sequencer moves there, so a
    supply average between two of them holds every switching edge wholly or not at all."""
    return edge(clocks) - CLOCK / 2


def read_time(frame=1):
    return edge(code_clock(frame) + READ_CLOCKS)


def step_time(frame=1):
    """Time to change an input after a frame's code has loaded; the next frame sees only the new value."""
    return edge(code_clock(frame) + STEP_CLOCKS)


FIRST_CODE_CLOCKS = code_clock(1)
FIRST_READ = read_time(1)


class RunError(Exception):
    pass


def corner():
    """The corner that signoff set, from its environment."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def header_lines(path, temp=None):
    """The corner's header, with its temperature replaced where a run asks for another.

    A header that sets the temperature by .option is refused when another
    temperature is asked for, because that setting would compete with the .temp
    line put in its place and could leave both runs of a sweep at one temperature.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"the corner header {path} cannot be read ({error.strerror})") from None
    if temp is None:
        return lines
    if any(re.match(r"\s*\.options?\b.*\btemp\s*=", line, re.I) for line in lines):
        raise RunError(f"{path} sets the temperature by .option, so it cannot be moved to {temp:g} C")
    return [line for line in lines if not re.match(r"\s*\.temp\b", line, re.I)] + [f".temp {temp:g}"]


def core_net(netlist, path):
    """A net inside the core, as xcore.xwlr.tail in the schematic or xcore.xwlr_tail once
    the core is extracted flat."""
    text = Path(netlist).read_text().lower() if Path(netlist).exists() else ""
    core, _, inner = path.lower().partition(".")
    flat = inner.replace(".", "_")
    if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", text) and "." in inner:
        return f"{core}.{flat}"
    last = inner.rsplit(".", 1)[-1]
    if inner and re.search(rf"(?<![\w.]){re.escape(last)}(?![\w.])", text):
        return path.lower()
    raise RunError(f"{path} is in neither the schematic nor the extracted netlist")


def top_level(netlist):
    """spice/logmap.spice with its paths resolved for a run folder.

    The kit cells come from build/ unless the corner's netlist holds them.
    """
    text = (ROOT / "spice/logmap.spice").read_text()
    text = text.replace("$ROOT/build/logmap_cosim.vvp", "./logmap_cosim.vvp")
    cells = Path(netlist).read_text().lower() if Path(netlist).exists() else ""
    kit = ROOT / "build/kit_cells.spice"
    if ".subckt sky130_fd_sc_hd__" in cells:
        return text.replace(".include ../build/kit_cells.spice", "* kit cells come with the corner's netlist")
    if not kit.exists():
        raise RunError(f"{kit} is missing; run make build")
    return text.replace(".include ../build/kit_cells.spice", f".include {kit}")


def stepped(start, steps):
    """PWL points of a bench current that turns on at the enable edge and then takes each (time, amps) of steps."""
    points = [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 5e-9, start)]
    for time, amps in steps:
        if time <= points[-1][0]:
            raise ValueError(f"a current step at {time:g} s is not after the one before")
        points += [(time, points[-1][1]), (time + 5e-9, amps)]
    return " ".join(f"{time:.9g} {amps:.6g}" for time, amps in points)


def clock_lines():
    """The event-driven clock of the logmap top, rising at every multiple of CLOCK."""
    return [
        "Vclk_control clk_control 0 0",
        "Aclk clk_control clk clock",
        f".model clock d_osc(cntl_array=[-1 1] freq_array=[{1 / CLOCK:.9g} {1 / CLOCK:.9g}] duty_cycle=0.5 init_phase=180)",
    ]


def stimulus(vdd, vddd, currents, steps=(), bias_steps=()):
    """Supplies, clock, enable and the three bench currents.

    Every current source has 1 TOhm and 1 pF beside it and turns on at the enable
    edge. steps and bias_steps hold (time, amps) changes of the input and bias
    currents after that.
    """
    lines = [
        f"Vdda vdda 0 {vdd:g}",
        f"Vddd vddd 0 {vddd:g}",
        f"Ven en_source 0 pulse(0 {vddd:g} {ENABLE_AT:g} 5n 5n 1 2)",
        "Ren en_source en 1k",
        *clock_lines(),
        f"Iin 0 iin pwl({stepped(currents['iin'], steps)})",
        f"Iiref 0 iref pwl({stepped(currents['iref'], ())})",
        f"Iibias 0 ibias pwl({stepped(currents['ibias'], bias_steps)})",
    ]
    for name in ("iin", "iref", "ibias"):
        lines += [f"R{name}_shunt {name} 0 1T", f"C{name}_shunt {name} 0 1p"]
    return lines


def deck(setting, currents, stop, steps=(), temp=None, measures=(), saved=(), bias_steps=(), max_step=1e-6):
    code = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    half = setting["vddd"] / 2
    lines = ["* converter run", *header_lines(setting["header"], temp), f".include {setting['netlist']}", top_level(setting["netlist"])]
    lines += stimulus(setting["vdd"], setting["vddd"], currents, steps, bias_steps)
    lines += [f"Xdut vdda vddd 0 iin iref ibias clk en {code} valid over logmap", ".control"]
    lines.append("save v(en) v(valid) v(over) " + " ".join(f"v(code{bit})" for bit in range(CODE_BITS)) + " " + " ".join(saved))
    lines.append(f"tran {max_step:.3g} {stop:.6g}")
    lines += [f"meas tran t_enable when v(en)={half:g} rise=1", f"meas tran t_valid when v(valid)={half:g} rise=1"]
    lines += list(measures)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(setting, at_name, at_time):
    """Measures that read code, over and valid at one time."""
    return [f"meas tran {at_name}_{signal} find v({signal}) at={at_time:.9g}"
            for signal in [f"code{bit}" for bit in range(CODE_BITS)] + ["over", "valid"]]


class Slot:
    """One of a fixed number of places for a transient, shared by every bench process.

    signoff runs several command benches side by side, and each would otherwise start
    a transient for every core. A lock file per place keeps the runs to one a core."""

    def __init__(self, count=None, folder=ROOT / "build/slots", wait=2.0):
        self.count = max(1, count or os.cpu_count() or 1)
        self.folder = Path(folder)
        self.wait = wait
        self.handle = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(self.count):
                handle = open(self.folder / f"slot_{index}.lock", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return index
            time.sleep(self.wait)

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None


CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


def cpu_minutes():
    """CPU minutes of the transients that this process ran."""
    with CPU_LOCK:
        return sum(CPU_SECONDS.values()) / 60


def spawn(folder, text, ngspice="ngspice"):
    """Run one deck in its own folder on a slot, single-threaded; its exit code and log.

    The run's CPU time goes to cpu_seconds in the folder and to CPU_SECONDS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(text)
    # wait4 rather than communicate, to keep the run's own CPU time
    with Slot(), open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu_seconds").write_text(f"{cpu:.1f}\n")
    with CPU_LOCK:
        CPU_SECONDS[str(folder)] = cpu
    return os.waitstatus_to_exitcode(status), (folder / "run.log").read_text()


def run(folder, text, ngspice="ngspice"):
    """Run one converter deck, with the sequencer's d_cosim build beside it, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "logmap_cosim.vvp"
    link.unlink(missing_ok=True)
    model = ROOT / "build/logmap_cosim.vvp"
    if not model.exists():
        raise RunError(f"{model} is missing; run make build")
    link.symlink_to(model)
    code, log = spawn(folder, text, ngspice)
    if code:
        raise RunError(f"ngspice failed in {folder} (exit {code})")
    if has_error(log):
        raise RunError(f"ngspice reported an error in {folder}: see run.log")
    return log


def has_error(log):
    """True when a log shows an error that voids the run, or a run that stopped early.

    After an aborted or interrupted analysis the control section runs on, so
    its measures can print values read from a partial waveform.
    The Icarus shim reports a time reversal when ngspice rejects a time step
    that the logic has already passed. The logic then waits for the analog
    time to catch up, so the message alone does not void a run.
    """
    pattern = (r"(?m)^(?!Error: time reversal \([^)]*\) in Icarus Shim VPI!$)Error|failed!"
               r"|Timestep too small|\babort(ed)?\b|\binterrupted\b")
    return re.search(pattern, log, re.I) is not None


def measures(log):
    """Every 'name = value' line that ngspice printed; a name printed twice is an error."""
    found = {}
    # ngspice leaves no space before '=' once a name is 20 characters or longer
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s+({NUMBER})\b", log):
        if name.lower() in found:
            raise RunError(f"{name} was printed twice")
        found[name.lower()] = float(value)
    return found


def value(values, name):
    try:
        return values[name]
    except KeyError:
        raise RunError(f"the measure {name} is missing") from None


def logic_level(volts, vddd, name):
    """A digital output read as 0 or 1; one further than 10% of vddd from a rail is refused."""
    if abs(volts) <= 0.1 * vddd:
        return 0
    if abs(volts - vddd) <= 0.1 * vddd:
        return 1
    raise RunError(f"{name} is at {volts:.3g} V, between the rails")


def code_at(values, at_name, vddd):
    """The code, over and valid read at one time by the measures of read_code."""
    bits = [logic_level(value(values, f"{at_name}_code{bit}"), vddd, f"code{bit}") for bit in range(CODE_BITS)]
    over = logic_level(value(values, f"{at_name}_over"), vddd, "over")
    valid = logic_level(value(values, f"{at_name}_valid"), vddd, "valid")
    if not valid:
        raise RunError(f"valid is low at {at_name}")
    return sum(bit << index for index, bit in enumerate(bits)), over


def codes(setting, folder, current, reads, temp=None, ibias=I_BIAS, steps=(), extra=(), saved=(), bias_steps=()):
    """Codes read at several times of one run from enable, as a list of (code, over),
    and the seconds from enable to valid. extra holds further measures, whose values
    come back in the dict given as the third item."""
    stop = max(at for _, at in reads) + 2e-6
    reading = [line for name, at in reads for line in read_code(setting, name, at)]
    text = deck(setting, {"iin": current, "iref": I_REF, "ibias": ibias}, stop, steps=steps, temp=temp,
                measures=reading + list(extra), saved=saved, bias_steps=bias_steps)
    values = measures(run(folder, text))
    valid_at = value(values, "t_valid")
    if not 0 < valid_at < min(at for _, at in reads):
        raise RunError(f"valid rose at {valid_at:g} s in {Path(folder).name}, after the code was read")
    return [code_at(values, name, setting["vddd"]) for name, _ in reads], valid_at - value(values, "t_enable"), values


def first_code(setting, folder, current, temp=None, ibias=I_BIAS):
    """The first code after enable at one input current, as (code, over, seconds from enable to valid)."""
    (first,), elapsed, _ = codes(setting, folder, current, [("first", FIRST_READ)], temp=temp, ibias=ibias)
    return first[0], first[1], elapsed


def workers():
    """Transients run side by side, one thread each, as many as the process may use cores."""
    return max(1, min(os.cpu_count() or 1, len(os.sched_getaffinity(0))))
