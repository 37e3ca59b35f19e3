"""model bench: the converter's parameters from block benches at the corner, the real-number
model over a ramp of input current, and its first codes against the transistor converter's."""

import contextlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import converter

ROOT = converter.ROOT
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import sweep  # noqa: E402  (the transistor sweep's currents and schedule)

CLOCK = converter.CLOCK
I_REF = converter.I_REF
I_BIAS = converter.I_BIAS
CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
NAMES = ["350p", "1n97", "11n1", "62n2", "350n"]
RAMP_LOW, RAMP_HIGH = 350e-12, 350e-9
RAMP_POINTS = 8000
SEED = 1
# The ramp runs as this many pieces side by side, a fixed number whatever the cores. Each piece
# but the first starts with enable and the last LEAD_IN currents of the piece before it, whose
# codes are dropped, so that its first kept conversion follows frames of the ramp as it would in
# one run. Piece k draws its noise from seed SEED + k.
RAMP_PIECES = 8
LEAD_IN = 3

# one transient for the five transistor codes: 350 pA from enable, then each current for one frame,
# which the model repeats (held for two frames, every first code after a step equalled the second)
HELD_FRAMES = 1

POWERUP = 512
FRAME = 512
HALF = 64
DEINTEGRATE = 256
PHASES = {"hold": 2, "low": HALF, "high": HALF, "ref": DEINTEGRATE - 1}
CONTROLS = ["pd_n", "pre", "boost", "az", "az_cmp", "sel_in", "plate_zero", "plate_low", "plate_high",
            "plate_ref", "clamp"]

# block bench grids
# The model's table is on a 4 mV grid of u. Every point of a dc sweep is a full operating point
# under the kit's HSPICE-compatible behaviour, so the sweeps take every second point of that grid
# and the points between come from a cubic through their neighbours (midpoints()).
CURVE_STEP = 4e-3
SWEEP_STEP = 2 * CURVE_STEP
# vaz from a coarse sweep of vo1, then a fine one around its zero crossing
VAZ_COARSE = 10e-3
VAZ_FINE = 0.5e-3
# transient print steps. ngspice's largest step is the print step unless given: the step bench
# keeps that, since at fast_hot a largest step of 0.5 us moved its first-half table by 0.96 mV,
# and the comparator bench, whose trips moved by 30 ns at most, takes COMPARATOR_MAX_STEP.
STEPS_PRINT = 0.1e-6
COMPARATOR_PRINT = 0.2e-6
COMPARATOR_MAX_STEP = 0.5e-6
CURVE_PARTS = 3
U_LOW = -0.35
# below vo1's top level by this much, so that auto-zero from any vo1 in the table stays in it
U_BELOW_TOP = 0.05
U_ABOVE_VAZ = 0.05
SWING = [-0.45, -0.25, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
HEADROOM = 0.2
UPPER_SWINGS = 3
# least step from vo1 at 0 V to the next level of the table
LOWEST_GAP = 0.05
COMMON_CURRENTS = [100e-12, 250e-12, 1.5e-9, 10e-9, 60e-9, 350e-9, 1e-6]
FULL_SCALE = 350e-9
VBE_CURRENTS = numpy.logspace(-10.5, -5.5, 76)
AC_FREQUENCY = 1e6
SLOPE_FACTORS = [0.7, 1.0, 1.4]
NUMBER = converter.NUMBER


class ModelError(Exception):
    pass


# fixture

def kit_cells(netlist):
    """The kit's standard cells, from the corner's netlist or else from build/."""
    text = Path(netlist).read_text().lower() if Path(netlist).exists() else ""
    if ".subckt sky130_fd_sc_hd__" in text:
        return []
    kit = ROOT / "build/kit_cells.spice"
    if not kit.exists():
        raise ModelError(f"{kit} is missing; run make build")
    return [f".include {kit}"]


def cells(setting, vdd, controls, currents, vo1_ohms, vm_ohms, shifted=False):
    """Core, bias and integrator, every control pin held through 1 kOhm, vo1 and vm tied to
    sources through resistors that a deck may alter, and the bench's current sources.

    With shifted, each control comes from a vddd source through 1 kOhm, a kit buffer and the
    level shifter, as in spice/logmap.spice, so that the plate switches overlap as they do there.
    """
    lines = [*converter.header_lines(setting["header"]), f".include {setting['netlist']}", f"Vdda vdda 0 {vdd:g}"]
    if shifted:
        lines += kit_cells(setting["netlist"]) + [f"Vddd vddd 0 {setting['vddd']:g}"]
    for name in CONTROLS:
        level = controls.get(name, 0)
        source = level if isinstance(level, str) else f"{level:g}"
        if shifted:
            lines += [f"V{name} {name}_source 0 {source}", f"R{name} {name}_source {name}_logic 1k",
                      f"X{name}_buffer {name}_logic 0 0 vddd vddd {name}_buffered sky130_fd_sc_hd__buf_1",
                      f"X{name}_shift {name}_buffered vddd vdda 0 {name} level_shift"]
        else:
            lines += [f"V{name} {name}_source 0 {source}", f"R{name} {name}_source {name} 1k"]
    for name in ("iin", "iref", "ibias"):
        lines += [f"I{name} 0 {name} {currents[name]}", f"R{name}_shunt {name} 0 1T", f"C{name}_shunt {name} 0 1p"]
    lines += [f"Rvo1 vo1_source vo1 {vo1_ohms:g}", f"Rvm vm_source vm {vm_ohms:g}"]
    lines += ["Xcore iin iref ibias pbias ipre lad_low lad_zero lad_ref lad_high plate vo1 vm cin ota cmp_n",
              "+ az az_cmp sel_in pre plate_low plate_zero plate_ref plate_high clamp pd_n vdda 0 logmap_core",
              "Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda 0 bias",
              "Xcaps vo1 vm cin plate lad_low lad_zero lad_ref lad_high 0 integrator"]
    return lines


def run(folder, text):
    """One deck in a folder of its own, single-threaded; its log, refused on any error."""
    code, log = converter.spawn(folder, text)
    if code or converter.has_error(log) or re.search(r"(?mi)singular matrix|no convergence", log):
        raise ModelError(f"ngspice failed in {folder}: see run.log")
    return log


def echoed(log, prefix):
    """Values echoed as 'prefix name value'."""
    found = {}
    for name, value in re.findall(rf"(?m)^{prefix} (\S+) ({NUMBER})\s*$", log):
        if name in found:
            raise ModelError(f"{prefix} {name} was printed twice")
        found[name] = float(value)
    return found


def require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what}: {', '.join(missing)} missing from the log")
    return [values[name] for name in names]


# DC and AC bench

def static_deck(setting):
    """Diode curve, ladder and plate levels, the auto-zero level, the transconductor's curve
    against its input and vo1, and the node capacitances."""
    vdd = setting["vdd"]
    on = {"pd_n": vdd, "az": vdd, "az_cmp": vdd, "plate_zero": vdd}
    currents = {"iin": f"dc {I_REF:g} ac 1", "iref": f"dc {I_REF:g} ac 1", "ibias": f"{I_BIAS:g}"}
    lines = ["* model parameters: static levels, curves and capacitances"]
    lines += cells(setting, vdd, on, currents, vo1_ohms=1e-3, vm_ohms=1e15)
    lines += ["Vvo1 vo1_source 0 0.6", "Vvm vm_source 0 0.6"]

    # the integrator's capacitors alone, vm and cin floating
    lines += ["Xalone alone_vo1 alone_vm alone_cin 0 0 0 0 0 0 integrator",
              "Ialone_vo1 0 alone_vo1 dc 0 ac 1", "Ialone_vm 0 alone_vm dc 0 ac 1",
              "Ralone_vo1 alone_vo1 0 1T", "Ralone_vm alone_vm 0 1T", "Ralone_cin alone_cin 0 1T"]

    omega = 2 * math.pi * AC_FREQUENCY
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]

    # auto-zero level, vm on vo1 through the closed az switch: the crossing on a coarse grid,
    # then on a fine one within a coarse step either side of it
    lines += [f"dc vvo1 0.15 {vdd - 0.25:.3f} {VAZ_COARSE:g}", "meas dc vaz_coarse when i(vvo1)=0",
              f"let fine_low = vaz_coarse - {VAZ_COARSE:g}", f"let fine_high = vaz_coarse + {VAZ_COARSE + VAZ_FINE / 2:g}",
              f"dc vvo1 $&fine_low $&fine_high {VAZ_FINE:g}", "meas dc vaz when i(vvo1)=0", "set vaz = $&vaz", "echo level vaz $vaz",
              "alter vvo1 dc = $vaz", "op", "echo level vref $&v(iref)", "echo level vm_az $&v(vm)"]

    # plate levels, one switch at a time
    for plate in ("zero", "low", "high", "ref"):
        lines += [f"alter vplate_{other} dc = {vdd if other == plate else 0:g}" for other in ("zero", "low", "high", "ref")]
        lines += ["op", f"echo level plate_{plate} $&v(plate)", f"echo level lad_{plate} $&v(lad_{plate})"]
    lines += [f"alter vplate_{other} dc = {vdd if other == 'zero' else 0:g}" for other in ("low", "high", "ref")]

    # input diode against its current
    for index, amps in enumerate(VBE_CURRENTS):
        lines += [f"alter iiin dc = {amps:.6e}", "op", f"echo vbe {index} $&v(iin)"]
    lines += [f"alter iiin dc = {I_REF:g}"]

    # node capacitances, vp on iref and then on iin
    for select in (0, vdd):
        lines += [f"alter vsel_in dc = {select:g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        tag = "ref" if select == 0 else "in"
        for node in ("iin", "iref"):
            lines += [f"let c = imag(1/v({node}))/{omega:.8g}", f"echo capacitance {node}_vp_{tag} $&c"]
    lines += ["alter vsel_in dc = 0"]
    lines += [f"let c = imag(1/v(alone_vo1))/{omega:.8g}", "echo capacitance integrate $&c",
              f"let c = imag(1/v(alone_vm))/{omega:.8g}", "echo capacitance autozero $&c"]

    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_levels(vaz, vdd):
    """vo1 less vaz at which the curves are taken: vo1 at 0 V for the power-up, the fixed levels,
    and levels up to HEADROOM below vdda."""
    top = vdd - HEADROOM - vaz
    if vaz <= LOWEST_GAP or top <= SWING[-1] + 0.05:
        raise ModelError(f"vaz of {vaz:.3f} V leaves no room for the transconductor's table")
    # the fixed levels that lie above vo1 at 0 V, so the table stays in order at a low vaz
    fixed = [swing for swing in SWING if swing > LOWEST_GAP - vaz]
    upper = [SWING[-1] + (top - SWING[-1]) * (index + 1) / UPPER_SWINGS for index in range(UPPER_SWINGS)]
    return [-vaz] + fixed + upper


def u_low(vaz, vdd):
    """Lowest input of the transconductor's table. In auto-zero the input is vp less vo1, so after
    a frame over the range, with vo1 high, it reaches below the table's top level of vo1."""
    top = swing_levels(vaz, vdd)[-1]
    return min(U_LOW, -top - U_BELOW_TOP)


def curve_deck(setting, vaz, amps, levels=None):
    """The transconductor's output current into vo1 against u, at each level of vo1 (or at the
    levels given by their indices), with vp on the input diode at amps, so that vp's level is that
    of a conversion at that current."""
    vdd = setting["vdd"]
    on = {"pd_n": vdd, "az_cmp": vdd, "plate_zero": vdd, "sel_in": vdd}
    currents = {"iin": f"{amps:g}", "iref": f"{I_REF:g}", "ibias": f"{I_BIAS:g}"}
    lines = ["* model parameters: transconductor curve at one common mode"]
    lines += cells(setting, vdd, on, currents, vo1_ohms=1e-3, vm_ohms=1e-3)
    lines += [f"Vvo1 vo1_source 0 {vaz:.6f}", f"Vvm vm_source 0 {vaz:.6f}", ".control", "set wr_singlescale",
              "set wr_vecnames", "op", "let common = v(iin) - v(iref)", "set common = $&common", "echo common level $common"]
    high = vaz + U_ABOVE_VAZ
    # from u = high down to u_low or just past it, in whole sweep steps
    extent = math.ceil((high - u_low(vaz, vdd)) / SWEEP_STEP - 1e-9) * SWEEP_STEP
    for index, swing in enumerate(swing_levels(vaz, vdd)):
        if levels is not None and index not in levels:
            continue
        lines += [f"alter vvo1 dc = {vaz + swing:.6f}",
                  f"let low = {vaz:.6f} + $common - ({high:.6f})", f"let high = low + {extent + SWEEP_STEP / 2:.6f}",
                  f"dc vvm $&low $&high {SWEEP_STEP:g}", f"wrdata curve_{index}.txt v(vm) v(vo1) i(vvo1)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_curve(folder, log, vaz, vdd):
    """One common-mode level's curves as (common, [(u rising, current), ...]) with u = vp - vm
    against their levels in auto-zero."""
    return read_curve_parts([(folder, log)], vaz, vdd)


def read_curve_parts(parts, vaz, vdd):
    """read_curve over the (folder, log) of decks that each swept some of the levels of vo1."""
    commons = {require(echoed(log, "common"), ["level"], "curve bench")[0] for _, log in parts}
    if len(commons) != 1:
        raise ModelError(f"the parts of a curve bench read different common levels: {sorted(commons)}")
    common = commons.pop()
    rows = []
    for index, swing in enumerate(swing_levels(vaz, vdd)):
        paths = [Path(folder) / f"curve_{index}.txt" for folder, _ in parts if (Path(folder) / f"curve_{index}.txt").exists()]
        if len(paths) != 1:
            raise ModelError(f"curve {index}: {len(paths)} parts wrote it")
        data = numpy.loadtxt(paths[0], skiprows=1)
        if data.ndim != 2 or data.shape[1] != 4:
            raise ModelError(f"curve {index}: unexpected columns")
        vm, vo1, current = data[:, 1], data[:, 2], data[:, 3]
        if abs(numpy.mean(vo1) - vaz - swing) > 1e-4:
            raise ModelError(f"curve {index}: vo1 not at its level")
        u = common - (vm - vaz)
        order = numpy.argsort(u)
        rows.append(midpoints(u[order], current[order]))
    return common, rows


def midpoints(u, current):
    """A sweep on the SWEEP_STEP grid as the table's CURVE_STEP grid: each point between two swept
    points from the cubic through both with their slopes, which for a quadratic is exact."""
    if len(u) < 3:
        raise ModelError(f"a curve sweep has {len(u)} points")
    steps = numpy.diff(u)
    if numpy.max(numpy.abs(steps - SWEEP_STEP)) > 1e-3 * SWEEP_STEP:
        raise ModelError(f"a curve sweep is not on its {SWEEP_STEP * 1e3:g} mV grid")
    slope = numpy.gradient(current, u, edge_order=2)
    middle = (current[:-1] + current[1:]) / 2 + (slope[:-1] - slope[1:]) * steps / 8
    table_u = numpy.empty(2 * len(u) - 1)
    table_current = numpy.empty(2 * len(u) - 1)
    table_u[0::2], table_u[1::2] = u, (u[:-1] + u[1:]) / 2
    table_current[0::2], table_current[1::2] = current, middle
    return table_u, table_current


def read_static(log):
    levels = echoed(log, "level")
    names = ["vaz", "vref", "vm_az"] + [f"{kind}_{plate}" for kind in ("plate", "lad") for plate in ("zero", "low", "high", "ref")]
    require(levels, names, "static bench")
    vbe = echoed(log, "vbe")
    volts = numpy.array(require(vbe, [str(index) for index in range(len(VBE_CURRENTS))], "diode sweep"))
    if numpy.any(numpy.diff(volts) <= 0):
        raise ModelError("the diode's voltage does not rise with its current")
    capacitance = echoed(log, "capacitance")
    require(capacitance, ["iin_vp_ref", "iref_vp_ref", "iin_vp_in", "iref_vp_in", "integrate", "autozero"], "ac")
    return levels, volts, capacitance


# sequencer timing for the transient block benches

def run_start():
    """Clock edge at which the sequencer leaves reset, two clocks after enable as its synchroniser has it."""
    return (math.floor(converter.ENABLE_AT / CLOCK) + 2) * CLOCK


def frame_step(frame, step):
    """Start of a step of a frame; frame -1 is the power-up."""
    return run_start() + (POWERUP + frame * FRAME + step) * CLOCK


def schedule(frames, vdd):
    """Switch controls of the sequencer with no trip: power-up, then frames that de-integrate
    for the whole window."""
    on = {name: [] for name in CONTROLS}

    def level(name, start, stop):
        on[name].append((start, stop))

    level("pd_n", run_start(), frame_step(frames, 0))
    level("pre", run_start(), frame_step(-1, 64))
    level("boost", run_start(), frame_step(-1, 128))
    level("az", 0, frame_step(-1, 510))
    level("az_cmp", 0, frame_step(0, 0))
    for frame in range(frames):
        level("plate_low", frame_step(frame, 0), frame_step(frame, HALF))
        level("plate_high", frame_step(frame, HALF), frame_step(frame, 2 * HALF))
        level("sel_in", frame_step(frame, HALF), frame_step(frame, 2 * HALF))
        level("plate_ref", frame_step(frame, 2 * HALF), frame_step(frame, 2 * HALF + DEINTEGRATE))
        level("az", frame_step(frame, 384), frame_step(frame, 510))
        level("az_cmp", frame_step(frame, 384), frame_step(frame + 1, 0))
    zero = [(0, frame_step(0, 0))]
    for frame in range(frames):
        zero += [(frame_step(frame, 2 * HALF + DEINTEGRATE), frame_step(frame + 1, 0))]
    on["plate_zero"] = zero

    waves = {}
    for name, spans in on.items():
        points = [(0.0, 0.0)]
        for start, stop in spans:
            start = max(start + 2e-9, 0.0) if start > 0 else 0.0
            if start == 0.0:
                points = [(0.0, vdd)]
            else:
                points += [(start, 0.0), (start + 5e-9, vdd)]
            points += [(stop + 2e-9, vdd), (stop + 7e-9, 0.0)]
        waves[name] = "pwl(" + " ".join(f"{time:.9g} {volts:g}" for time, volts in points) + ")"
    return waves


# plate and input steps as they reach the transconductor

STEP_FRAMES = 2


def steps_deck(setting, vaz, current):
    """The sequencer's switch controls with vo1 held at its auto-zero level: vm, vp, the two diode
    nodes and the current that the transconductor drives into vo1, over power-up and two frames."""
    vdd = setting["vdd"]
    on = converter.ENABLE_AT + 5e-9
    currents = {name: f"pwl(0 0 {converter.ENABLE_AT:g} 0 {on:.9g} {amps:g})"
                for name, amps in (("iin", current), ("iref", I_REF), ("ibias", I_BIAS))}
    lines = ["* model parameters: plate and input steps"]
    lines += cells(setting, vdd, schedule(STEP_FRAMES, setting["vddd"]), currents, vo1_ohms=1e-3, vm_ohms=1e15,
                   shifted=True)
    vp = "xcore." + converter.core_net(setting["netlist"], "xcore.vp").split(".", 1)[1]
    stop = frame_step(STEP_FRAMES, 0)
    lines += [f"Vvo1 vo1_source 0 {vaz:.6f}", "Vvm vm_source 0 0", ".control",
              f"save v(vm) v({vp}) v(iref) v(iin) i(vvo1)", f"tran {STEPS_PRINT:g} {stop:.9g}", f"linearize v(vm) v({vp}) v(iref) v(iin) i(vvo1)",
              "set wr_singlescale", "set wr_vecnames", f"wrdata steps.txt v(vm) v({vp}) v(iref) v(iin) i(vvo1)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(setting, vaz, slopes):
    """vo1 driven through a conversion's shape, one frame a slope: up for the integration and
    down through its auto-zero level for the de-integration."""
    vdd, vddd = setting["vdd"], setting["vddd"]
    currents = {"iin": f"{I_REF:g}", "iref": f"{I_REF:g}", "ibias": f"{I_BIAS:g}"}
    controls = schedule(len(slopes), vddd)
    controls["plate_low"] = controls["plate_high"] = controls["plate_ref"] = controls["sel_in"] = 0
    controls["plate_zero"] = vddd
    lines = ["* model parameters: comparator trip"]
    lines += cells(setting, vdd, controls, currents, vo1_ohms=1e-3, vm_ohms=1e15, shifted=True)
    points = [(0.0, vaz)]
    for frame, slope in enumerate(slopes):
        start, peak = frame_step(frame, 0), frame_step(frame, 2 * HALF)
        end = frame_step(frame, 2 * HALF + DEINTEGRATE)
        top = vaz + slope * 2 * HALF * CLOCK
        points += [(start, vaz), (peak, top), (end, top - slope * (end - peak)), (end + 2e-6, vaz)]
    wave = " ".join(f"{time:.9g} {volts:.6f}" for time, volts in points)
    lines += [f"Vvo1 vo1_source 0 pwl({wave})", "Vvm vm_source 0 0", ".control", "save v(cmp_n) v(vo1)",
              f"tran {COMPARATOR_PRINT:g} {frame_step(len(slopes), 0):.9g} 0 {COMPARATOR_MAX_STEP:g}"]
    for frame in range(len(slopes)):
        lines.append(f"meas tran trip_{frame} when v(cmp_n)={vddd / 2:g} fall=1 from={frame_step(frame, 2 * HALF):.9g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(setting, vaz):
    """Noise that C_az holds (vm against the plate) and that C_couple holds (cin against vo1)
    in auto-zero, integrated from 1 Hz to 10 MHz."""
    vdd = setting["vdd"]
    on = {"pd_n": vdd, "az": vdd, "az_cmp": vdd, "plate_zero": vdd}
    currents = {"iin": f"{I_REF:g}", "iref": f"dc {I_REF:g} ac 1", "ibias": f"{I_BIAS:g}"}
    lines = ["* model parameters: auto-zero noise"]
    lines += cells(setting, vdd, on, currents, vo1_ohms=1e15, vm_ohms=1e15, shifted=True)
    # KLU breaks .noise in this ngspice build
    lines += [".options sparse", ".option noopiter", f"Vvo1 vo1_source 0 {vaz:.6f}", f"Vvm vm_source 0 {vaz:.6f}",
              "Xreceiver cmp_n 0 0 vddd vddd cmp_r sky130_fd_sc_hd__inv_1", ".control",
              "noise v(vm, plate) iiref dec 20 1 10meg", "setplot noise2", "echo noise transconductor $&onoise_total",
              "noise v(cin, vo1) iiref dec 20 1 10meg", "setplot noise4", "echo noise comparator $&onoise_total",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(log):
    if re.search(r"(?i)\bklu\b.*(error|fail)", log):
        raise ModelError("the noise bench ran into KLU")
    noise = echoed(log, "noise")
    transconductor, comparator = require(noise, ["transconductor", "comparator"], "noise bench")
    if not (0 < transconductor < 0.01 and 0 < comparator < 0.01):
        raise ModelError(f"the noise bench gives {transconductor:g} and {comparator:g} V rms")
    return transconductor, comparator


def clock_means(time, values, start, count):
    """Mean of a uniformly sampled waveform over each of count clocks from start."""
    means = []
    for clock in range(count):
        begin, end = start + clock * CLOCK, start + (clock + 1) * CLOCK
        inside = (time >= begin - 1e-12) & (time <= end + 1e-12)
        if inside.sum() < 10:
            raise ModelError(f"the step bench's waveform has too few points at {begin:g} s")
        means.append(float(numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return means


def read_steps(folder):
    data = numpy.loadtxt(Path(folder) / "steps.txt", skiprows=1)
    if data.shape[1] != 6 or data[-1, 0] < frame_step(STEP_FRAMES, 0) - 2 * CLOCK:
        raise ModelError(f"{folder}: the step waveform is incomplete")
    return {"time": data[:, 0], "vm": data[:, 1], "vp": data[:, 2], "iref": data[:, 3], "iin": data[:, 4],
            "current": data[:, 5]}


def delivered(wave):
    """Per clock, the transconductor's input vp - vm against its level in the auto-zero before,
    for the hold, the two halves and de-integration of the first and of the next frame."""
    tables = {}
    for frame, name in ((0, "first"), (1, "steady")):
        start = frame_step(frame - 1, 509)
        ref = clock_means(wave["time"], wave["vp"], start, 1)[0]
        vm = clock_means(wave["time"], wave["vm"], start, 1)[0]
        signal = (wave["vp"] - ref) - (wave["vm"] - vm)
        tables[f"hold_{name}"] = clock_means(wave["time"], signal, frame_step(frame - 1, 510), PHASES["hold"])
        tables[f"low_{name}"] = clock_means(wave["time"], signal, frame_step(frame, 0), PHASES["low"])
        tables[f"high_{name}"] = clock_means(wave["time"], signal, frame_step(frame, HALF), PHASES["high"])
        tables[f"ref_{name}"] = clock_means(wave["time"], signal, frame_step(frame, 2 * HALF), PHASES["ref"])
    return tables


def diode(vbe, amps):
    """Diode voltage and slope n U_T at a current, read from the table as the model reads it."""
    ln_currents = numpy.log(VBE_CURRENTS)
    step = ln_currents[1] - ln_currents[0]
    position = (math.log(amps) - ln_currents[0]) / step
    index = min(max(math.floor(position), 0), len(vbe) - 2)
    slope = (vbe[index + 1] - vbe[index]) / step
    return vbe[index] + (position - index) * (vbe[index + 1] - vbe[index]), slope


def relax(offset, slope, tau, elapsed):
    """A diode node offset from its level, fed by its current, after elapsed seconds."""
    return -slope * numpy.log1p(numpy.expm1(-offset / slope) * numpy.exp(-elapsed / tau))


def mux_wave(time, vbe, capacitance, current, frames=STEP_FRAMES):
    """vp's level against vref as the model computes it: V_d while sel_in is high, plus the charge
    that vp shares with the diode node it joins and that node's recovery."""
    vd = diode(vbe, current)[0] - diode(vbe, I_REF)[0]
    slope_in, slope_ref = diode(vbe, current)[1], diode(vbe, I_REF)[1]
    c_vp = capacitance["iin_vp_in"] - capacitance["iin_vp_ref"]
    c_in, c_ref = capacitance["iin_vp_ref"], capacitance["iref_vp_in"]
    edges = sorted([(frame_step(frame, HALF), True) for frame in range(frames)]
                   + [(frame_step(frame, 2 * HALF), False) for frame in range(frames)])
    level = numpy.zeros_like(time)
    offset_in = offset_ref = 0.0
    selected = False
    start = 0.0
    for stop, rising in edges + [(math.inf, None)]:
        inside = (time >= start) & (time < stop)
        tau_in = (c_in + (c_vp if selected else 0.0)) * slope_in / current
        tau_ref = (c_ref + (0.0 if selected else c_vp)) * slope_ref / I_REF
        elapsed = time[inside] - start
        if selected:
            level[inside] = vd + relax(offset_in, slope_in, tau_in, elapsed)
        else:
            level[inside] = relax(offset_ref, slope_ref, tau_ref, elapsed)
        if rising is None:
            break
        offset_in = float(relax(offset_in, slope_in, tau_in, stop - start))
        offset_ref = float(relax(offset_ref, slope_ref, tau_ref, stop - start))
        if rising:
            offset_in += c_vp / (c_in + c_vp) * (offset_ref - offset_in - vd)
        else:
            offset_ref += c_vp / (c_ref + c_vp) * (offset_in - offset_ref + vd)
        selected = rising
        start = stop
    return {"time": time, "vp": level, "vm": numpy.zeros_like(time)}, vd


def residual(wave, vbe, capacitance, current):
    """Step tables less what the model's own mux and diode terms give at the same current."""
    measured = delivered(wave)
    predicted = delivered(mux_wave(wave["time"], vbe, capacitance, current)[0])
    return {name: [a - b for a, b in zip(measured[name], predicted[name])] for name in measured}


def lag(wave, tables, curve_at):
    """Time constant of the transconductor's output current, from the charge that it lags
    behind its DC curve over the first clocks of each phase of the first frame."""
    excess, steps = [], []
    before = 0.0
    for phase, start in (("low", 0), ("high", HALF), ("ref", 2 * HALF)):
        measured = clock_means(wave["time"], wave["current"], frame_step(0, start), 3)
        expected = [curve_at(value) for value in tables[f"{phase}_first"][:3]]
        excess.append(sum(measured) - sum(expected))
        steps.append(expected[2] - before)
        before = curve_at(tables[f"{phase}_first"][-1])
    excess, steps = numpy.array(excess), numpy.array(steps)
    tau = -float(numpy.dot(excess, steps) / numpy.dot(steps, steps)) * CLOCK
    if -1e-9 < tau < 0:
        tau = 0.0
    if not 0 <= tau < CLOCK:
        raise ModelError(f"the transconductor's lag comes out at {tau:g} s")
    return tau


def comparator_delays(log, slopes):
    values = converter.measures(log)
    delays = []
    for frame in range(len(slopes)):
        crossing = frame_step(frame, 2 * HALF) + 2 * HALF * CLOCK
        delay = converter.value(values, f"trip_{frame}") - crossing
        if not 0 < delay < 20 * CLOCK:
            raise ModelError(f"the comparator trips {delay:g} s after vo1 crosses its level")
        delays.append(delay)
    return delays


def parameters(static, swing, curves, tables, full_tables, tau, slopes, delays, noise, temp):
    """The model's parameter file as lines, and the figures printed for it. curves holds
    (common, rows) for each common-mode level, rows being (u, current) for each swing level."""
    levels, vbe, capacitance = static
    curves = sorted(curves, key=lambda item: item[0])
    u = curves[0][1][0][0]
    step = float(numpy.mean(numpy.diff(u)))
    if numpy.max(numpy.abs(numpy.diff(u) - step)) > 1e-3 * step:
        raise ModelError("the transconductor sweep is not on a uniform grid")
    for _, rows in curves:
        for row_u, _ in rows:
            if len(row_u) != len(u) or numpy.max(numpy.abs(row_u - u)) > 1e-3 * step:
                raise ModelError("the transconductor sweeps are not on one grid")
    currents = numpy.concatenate([current for _, rows in curves for _, current in rows])
    commons = [common for common, _ in curves]
    ln_currents = numpy.log(VBE_CURRENTS)
    c_vp = capacitance["iin_vp_in"] - capacitance["iin_vp_ref"]
    full_vd = diode(vbe, FULL_SCALE)[0] - diode(vbe, I_REF)[0]
    kelvin = temp + 273.15
    scalars = {
        "vaz": levels["vaz"],
        "c_integrate": capacitance["integrate"],
        "c_az": capacitance["autozero"],
        "c_vp": c_vp,
        "c_in_node": capacitance["iin_vp_ref"],
        "c_ref_node": capacitance["iref_vp_in"],
        "tau_gm": tau,
        "noise_rms": noise[0],
        "noise_cmp_rms": noise[1],
        "full_vd": full_vd,
        "vbe_ln_start": float(ln_currents[0]),
        "vbe_ln_step": float(ln_currents[1] - ln_currents[0]),
        "u_start": float(u[0]),
        "u_step": step,
    }
    if min(scalars[name] for name in ("c_integrate", "c_az", "c_in_node", "c_ref_node")) <= 0 or c_vp < 0:
        raise ModelError("a measured capacitance is not positive")
    arrays = {"vbe": vbe, "common": commons, "swing": swing, "curve": currents, "delay_slope": slopes,
              "delay_time": delays, **tables, **{f"{name}_full": values for name, values in full_tables.items()}}
    lines = [f"{name} {value:.9g}" for name, value in scalars.items()]
    lines += [f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values) for name, values in arrays.items()]
    zero = levels["plate_zero"]
    printed = {
        "vaz_v": levels["vaz"],
        "vm_low_dc_mv": (zero - levels["plate_low"]) * 1e3,
        "vm_high_dc_mv": (levels["plate_high"] - zero) * 1e3,
        "vn_dc_mv": (levels["plate_ref"] - zero) * 1e3,
        "vm_low_delivered_mv": numpy.mean(tables["low_steady"]) * 1e3,
        "vm_high_delivered_mv": -numpy.mean(tables["high_steady"]) * 1e3,
        "vn_delivered_mv": -numpy.mean(tables["ref_steady"]) * 1e3,
        "high_full_extra_mv": numpy.mean(numpy.subtract(full_tables["high_steady"], tables["high_steady"])) * 1e3,
        "ref_full_extra_mv": numpy.mean(numpy.subtract(full_tables["ref_steady"], tables["ref_steady"])) * 1e3,
        "full_vd_mv": full_vd * 1e3,
        "ideality_250p": float(numpy.interp(math.log(I_REF), ln_currents[:-1], numpy.diff(vbe) / numpy.diff(ln_currents)))
        / (8.617333e-5 * kelvin),
        "c_integrate_pf": capacitance["integrate"] * 1e12,
        "c_az_pf": capacitance["autozero"] * 1e12,
        "c_vp_ff": c_vp * 1e15,
        "tau_gm_us": tau * 1e6,
        "noise_uv": noise[0] * 1e6,
        "noise_cmp_uv": noise[1] * 1e6,
        "table_top_v": swing[-1],
        **{f"trip_delay_us_{index}": delay * 1e6 for index, delay in enumerate(delays)},
        **{f"trip_slope_mv_per_us_{index}": slope * 1e-3 for index, slope in enumerate(slopes)},
    }
    return lines, printed


# the model in Icarus

TESTBENCH = """`timescale 1ns/1ps

module model_bench;
  real vdda = {vdd}, vddd = {vddd}, vss = 0.0;
  real iin = {i_ref}, iref = {i_ref}, ibias = {i_bias};
  logic clk, en;
  logic [7:0] code;
  logic valid, over;

  logmap_model dut (.vdda, .vddd, .vss, .iin, .iref, .ibias, .clk, .en, .code, .valid, .over);

  initial begin
    clk = 0;
    forever begin
      clk = 1;
      #({clock_ns} / 2);
      clk = 0;
      #({clock_ns} / 2);
    end
  end

  string currents_file, record_file, direction;
  int currents, record, status;
  real amps;

  task report;
    $display("model_outside %0d", dut.outside);
    $display("model_outside_u %0d %.6f %.6f", dut.outside_u, dut.outside_u_low, dut.outside_u_high);
    $display("model_outside_swing %0d %.6f", dut.outside_swing, dut.outside_swing_high);
    $display("model_outside_common %0d %.6f %.6f", dut.outside_common, dut.outside_common_low, dut.outside_common_high);
    $display("model_peak_vo1 %.6f", dut.peak_y);
  endtask

  function automatic bit next_current();
    return $fscanf(currents, "%s %f", direction, amps) == 2;
  endfunction

  initial begin
    en = 0;
    if (!$value$plusargs("currents=%s", currents_file) || !$value$plusargs("record=%s", record_file))
      $fatal(1, "model_bench: +currents=FILE and +record=FILE are needed");
    currents = $fopen(currents_file, "r");
    record = $fopen(record_file, "w");
    if (currents == 0 || record == 0)
      $fatal(1, "model_bench: cannot open the current list or the record");

    if ($test$plusargs("sequence")) begin
      // one enable, the current stepped and the code read at the times listed
      string kind;
      real at_ns;
      fork
        #({enable_ns}) en = 1;
      join_none
      while ($fscanf(currents, "%s %f %f", kind, at_ns, amps) == 3) begin
        if (at_ns < $realtime)
          $fatal(1, "model_bench: the sequence goes back in time");
        #(at_ns - $realtime);
        if (kind == "step")
          iin = amps;
        else begin
          if (valid !== 1'b1)
            $fatal(1, "model_bench: valid is low at %.0f ns", at_ns);
          $fdisplay(record, "%s %.9e %0d %0d", kind, iin, code, over);
        end
      end
      report();
      $fclose(record);
      $finish;
    end

    if ($test$plusargs("first")) begin
      // one enable a current, each read at the converter bench's time after its enable
      int trial = 0;
      while (next_current()) begin
        en = 0;
        iin = amps;
        #({trial_ns} * trial + {enable_ns} - $realtime);
        en = 1;
        #({first_read_ns} - {enable_ns});
        if (valid !== 1'b1)
          $fatal(1, "model_bench: valid is low at the first read");
        $fdisplay(record, "%s %.9e %0d %0d", direction, amps, code, over);
        trial++;
      end
      report();
      $fclose(record);
      $finish;
    end

    // the converter runs on, the current steps once a frame after the code loads
    if (!next_current())
      $fatal(1, "model_bench: the current list is empty");
    iin = amps;
    #({enable_ns}) en = 1;
    forever begin
      // the code loads at the clock edge that ends the count window
      @(posedge dut.sequencer.count_end);
      @(posedge clk);
      @(negedge clk);
      $fdisplay(record, "%s %.9e %0d", direction, amps, code);
      if (!next_current()) begin
        report();
        $fclose(record);
        $finish;
      end
      iin = amps;
    end
  end
endmodule
"""

TRIAL_CLOCKS = 1000


def testbench(setting):
    return TESTBENCH.format(vdd=setting["vdd"], vddd=setting["vddd"], i_ref=f"{I_REF:g}", i_bias=f"{I_BIAS:g}",
                            clock_ns=f"{CLOCK * 1e9:g}", enable_ns=f"{converter.ENABLE_AT * 1e9:g}",
                            first_read_ns=f"{converter.FIRST_READ * 1e9:g}", trial_ns=f"{TRIAL_CLOCKS * CLOCK * 1e9:g}")


def compile_model(folder, setting, source=ROOT / "model/logmap_model.sv"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_bench.sv").write_text(testbench(setting))
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp"), str(source),
               str(ROOT / "rtl/logmap_sequencer.sv"), str(folder / "model_bench.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return folder / "model.vvp"


def simulate(vvp, parameter_file, currents, record, first=False, seed=SEED, sequence=None, slot=False):
    """Run the model over a list of (direction, amps), or over a sequence of (kind, seconds, amps)
    events; the record's lines come back split, with the table look-ups outside the measured
    curves and the peak of vo1 above vaz."""
    record = Path(record)
    listing = record.with_suffix(".currents")
    if sequence is None:
        listing.write_text("".join(f"{direction} {amps:.9e}\n" for direction, amps in currents))
        mode = ["+first"] if first else []
        expected = len(currents)
    else:
        listing.write_text("".join(f"{kind} {at * 1e9:.6f} {amps:.9e}\n" for kind, at, amps in sequence))
        mode = ["+sequence"]
        expected = sum(kind != "step" for kind, _, _ in sequence)
    command = ["vvp", "-n", str(vvp), f"+parameters={parameter_file}", f"+seed={seed}",
               f"+currents={listing}", f"+record={record}"] + mode
    with converter.Slot() if slot else contextlib.nullcontext():
        done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (record.with_suffix(".log")).write_text(output)
    if done.returncode or re.search(r"(?mi)^(fatal|error)|\$fatal", output):
        raise ModelError(f"the model stopped: {output.strip().splitlines()[-1:]}")
    lines = [line.split() for line in record.read_text().splitlines() if line.strip()]
    if len(lines) != expected:
        raise ModelError(f"the model gave {len(lines)} codes for {expected} reads")
    outside = re.search(r"(?m)^model_outside (\d+)$", output)
    peak = re.search(rf"(?m)^model_peak_vo1 ({NUMBER})$", output)
    if not outside or not peak or not all(re.search(rf"(?m)^model_outside_{name} \d+( {NUMBER})+$", output)
                                          for name in ("u", "swing", "common")):
        raise ModelError("the model did not report its table look-ups")
    return lines, int(outside.group(1)), float(peak.group(1))


def outside_report(folder):
    """Which of the table's inputs the model's runs in a folder left, and how far, from their logs."""
    found = []
    for log in sorted(Path(folder).glob("*.log")):
        for line in re.findall(r"(?m)^model_outside_\w+ [1-9]\d*.*$", log.read_text()):
            found.append(f"{log.stem}: {line[len('model_outside_'):]}")
    return "; ".join(found) or "no run's log names the input"


def code_sequence(currents=CURRENTS, held=HELD_FRAMES):
    """Steps and reads of the one transient, from the frame table: the first current from enable,
    each further current stepped in three clocks after a code loads and held for held frames. The
    compared reads are those at which the current has been steady for the whole frame before."""
    reads, steps, compared = [], [], []
    for index, amps in enumerate(currents):
        frames = 1 if index == 0 else held
        for count in range(frames):
            frame = len(reads) + 1
            if index and count == 0:
                steps.append((converter.step_time(frame - 1), amps))
            reads.append((f"frame{frame - 1}", converter.read_time(frame)))
        compared.append(reads[-1][0])
    return reads, steps, compared


def sweep_codes(vvp, parameter_file, folder):
    """The model's codes at the transistor sweep's currents, in the sweep's own schedule of three
    transients of one current a frame; as (current, code), with the look-ups outside and peak vo1."""
    points = sweep.currents()
    found, outside, peak = {}, 0, 0.0
    for number, indices in enumerate(sweep.shares()):
        amps = [points[index] for index in indices]
        steps, reads = sweep.schedule(amps)
        lines, missed, high = simulate(vvp, parameter_file, [], folder / f"sweep_{number}.txt",
                                       sequence=model_sequence(amps[0], reads, steps))
        codes = dict((line[0], int(line[2])) for line in lines)
        found.update({index: codes[name] for index, (name, _) in zip(indices, reads)})
        outside += missed
        peak = max(peak, high)
    return [(points[index], found[index]) for index in range(len(points))], outside, peak


def ramp_pieces(currents, pieces=RAMP_PIECES, lead_in=LEAD_IN):
    """The ramp's currents as pieces of (currents run, leading conversions to drop)."""
    size = math.ceil(len(currents) / pieces)
    if size <= lead_in:
        raise ModelError(f"{len(currents)} conversions leave too few for {pieces} pieces")
    found = []
    for start in range(0, len(currents), size):
        lead = min(lead_in, start)
        found.append((currents[start - lead:start + size], lead))
    return found


def ramp_codes(pool, vvp, parameter_file, folder, currents):
    """The model's record over the ramp, its pieces run side by side, each on a slot; the
    record's lines, with the look-ups outside the table and the peak of vo1 over every piece."""
    jobs = [(lead, pool.submit(simulate, vvp, parameter_file, part, folder / f"ramp_{index}.txt", seed=SEED + index,
                               slot=True))
            for index, (part, lead) in enumerate(ramp_pieces(currents))]
    record, outside, peak = [], 0, -math.inf
    for lead, job in jobs:
        lines, missed, high = job.result()
        record += lines[lead:]
        outside += missed
        peak = max(peak, high)
    if [(line[0], float(line[1])) for line in record] != [(direction, float(f"{amps:.9e}")) for direction, amps in currents]:
        raise ModelError("the ramp's pieces do not join into the ramp")
    return record, outside, peak


def model_sequence(first, reads, steps):
    events = [("step", 0.0, first)] + [("step", at, amps) for at, amps in steps] + [(name, at, 0.0) for name, at in reads]
    return sorted(events, key=lambda event: event[1])


def ramp(points=RAMP_POINTS):
    """Up and then down, uniform in ln(current), both ends included."""
    levels = numpy.exp(numpy.linspace(math.log(RAMP_LOW), math.log(RAMP_HIGH), points))
    return [("up", float(amps)) for amps in levels] + [("down", float(amps)) for amps in levels[::-1]]


def block_benches(setting, pool, static_job):
    folder = setting["folder"]
    static = read_static(static_job.result())
    levels, vbe, capacitance = static
    vaz = levels["vaz"]
    swing = swing_levels(vaz, setting["vdd"])
    # Each common mode's sweeps are split over a few decks, which read the same data as one deck
    # since every dc sweep starts from its own operating point. The reference curve goes first,
    # since the comparator bench waits for it, then the steps, the longest runs.
    reference = COMMON_CURRENTS.index(I_REF)
    shares = [list(part) for part in numpy.array_split(range(len(swing)), CURVE_PARTS)]

    def submit_curve(index):
        return [(folder / f"curve_{index}_{part}",
                 pool.submit(run, folder / f"curve_{index}_{part}", curve_deck(setting, vaz, COMMON_CURRENTS[index], levels)))
                for part, levels in enumerate(shares)]

    jobs = {reference: submit_curve(reference)}
    steps = {current: pool.submit(run, folder / name, steps_deck(setting, vaz, current))
             for name, current in (("steps_full", FULL_SCALE), ("steps", I_REF))}
    jobs.update((index, submit_curve(index)) for index in range(len(COMMON_CURRENTS)) if index != reference)
    noise_job = pool.submit(run, folder / "noise", noise_deck(setting, vaz))

    def curve_result(index):
        return read_curve_parts([(path, job.result()) for path, job in jobs[index]], vaz, setting["vdd"])

    # the de-integration slope from the curve with vp on the reference diode at vo1 = vaz
    common, rows = curve_result(reference)
    u_rows = rows[swing.index(0.0)]

    def curve_at(value):
        return float(numpy.interp(value, *u_rows))

    slope = -curve_at(levels["plate_zero"] - levels["plate_ref"]) / capacitance["integrate"]
    if slope <= 0:
        raise ModelError("the transconductor does not de-integrate at -V_N")
    slopes = [slope * factor for factor in SLOPE_FACTORS]
    trips = pool.submit(run, folder / "comparator", comparator_deck(setting, vaz, slopes))
    curves = [curve_result(index) for index in range(len(COMMON_CURRENTS))]
    if min(curves, key=lambda item: abs(item[0]))[0] != common:
        raise ModelError("the curve at the reference current is not the one nearest the reference diode")
    steps[I_REF].result()
    wave = read_steps(folder / "steps")
    tables = residual(wave, vbe, capacitance, I_REF)
    tau = lag(wave, tables, curve_at)
    steps[FULL_SCALE].result()
    full_tables = residual(read_steps(folder / "steps_full"), vbe, capacitance, FULL_SCALE)
    noise = read_noise(noise_job.result())
    delays = comparator_delays(trips.result(), slopes)
    return parameters(static, swing, curves, tables, full_tables, tau, slopes, delays, noise, setting["temp"])


def transistor_codes(setting, reads, steps):
    found, _, _ = converter.codes(setting, setting["folder"] / "transistor", CURRENTS[0], reads, steps=steps)
    return [code for code, _ in found]


def main():
    from linearity import analyse, ideal_figures

    setting = converter.corner()
    folder = setting["folder"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    reads, steps, compared = code_sequence()
    names = [name for name, _ in reads]

    # more threads than cores, so that a run waits on a slot rather than on a thread
    with ThreadPoolExecutor(max_workers=2 * converter.workers() + 4) as pool:
        transistors = pool.submit(transistor_codes, setting, reads, steps)
        static = pool.submit(run, folder / "static", static_deck(setting))
        lines, printed = block_benches(setting, pool, static)

        parameter_file = folder / "model_parameters.txt"
        parameter_file.write_text(
            f"# written by benches/model.py through `signoff sim signoff/logmap.toml model --corner {corner}`"
            f" ({os.environ.get('SIGNOFF_PROCESS', '?')}, {setting['vdd']:g} V, {setting['temp']:g} C)\n"
            + "\n".join(lines) + "\n")
        vvp = compile_model(folder / "icarus", setting)

        # the model runs are independent, so they run side by side
        currents = ramp()
        sequence_job = pool.submit(simulate, vvp, parameter_file, [], folder / "icarus/sequence.txt",
                                   sequence=model_sequence(CURRENTS[0], reads, steps))
        sweep_job = pool.submit(sweep_codes, vvp, parameter_file, folder / "icarus")
        record, ramp_outside, ramp_peak = ramp_codes(pool, vvp, parameter_file, folder / "icarus", currents)
        record_file = folder / "model_record.txt"
        record_file.write_text(f"# model codes over the ramp in {RAMP_PIECES} pieces, {corner}, seeds {SEED} to {SEED + RAMP_PIECES - 1}\n"
                               + "".join(f"{direction} {amps} {code}\n" for direction, amps, code in record))
        figures = analyse(record_file)
        resolution = ideal_figures(currents)

        sequence, sequence_outside, sequence_peak = sequence_job.result()
        model_codes = dict(zip(names, (int(line[2]) for line in sequence)))
        swept, sweep_outside, sweep_peak = sweep_job.result()
        (folder / "model_sweep.txt").write_text(
            f"# model codes at the currents of scripts/sweep.py, {corner}, seed {SEED}; written by benches/model.py\n"
            + "".join(f"{amps:.6g} {code}\n" for amps, code in swept))
        transistor_codes_read = dict(zip(names, transistors.result()))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for label, name in zip(NAMES, compared):
        print(f"model_code_{label} = {model_codes[name]}")
    for label, name in zip(NAMES, compared):
        print(f"transistor_code_{label} = {transistor_codes_read[name]}")
    # with a current held for more than one frame, how far its first code is from its last
    first_frames = [name for name, _ in reads if name not in compared]
    if first_frames:
        settling = max(abs(transistor_codes_read[name] - transistor_codes_read[f"frame{int(name[5:]) + 1}"])
                       for name in first_frames)
        print(f"transistor_step_settling_lsb = {settling}")
    outside = ramp_outside + sequence_outside + sweep_outside
    print(f"table_outside = {outside}")
    print(f"peak_vo1_above_vaz_v = {max(ramp_peak, sequence_peak, sweep_peak):.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"dnl_resolution_lsb = {resolution['dnl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"hysteresis_lsb = {figures['hysteresis_lsb']:.4f}")
    print(f"ramp_conversions = {figures['conversions']}")
    print(f"agreement_lsb = {max(abs(model_codes[name] - transistor_codes_read[name]) for name in compared)}")
    if outside:
        raise ModelError(f"{outside} look-ups fell outside the transconductor's table: {outside_report(folder / 'icarus')}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, converter.RunError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
