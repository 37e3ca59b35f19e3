#!/usr/bin/env python3
"""DC estimate of the five codes and their drift from the transconductor's swept curve.

Each phase of a frame drives the transconductor with a fixed step: +V_M, V_d - V_M and
-V_N. The code is the ratio of the charges, 64 I(V_M) + 64 I(V_d - V_M) over I(-V_N)
per clock. Every voltage here comes from the kit's models: the diode pair, the ladder
through spice/bias.spice and the plate switches, and the transconductor's output current
against vm with vp on the reference diode and vo1 held at its auto-zero level.
No switch, capacitor or comparator is simulated, so this is a check of the scheme on
the drawn curve, not a code.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RESCAP = {"tt": "res_typical__cap_typical", "ss": "res_high__cap_high", "ff": "res_low__cap_low"}
SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
# 61 currents over the range for the full-range linearity
RANGE = list(numpy.logspace(numpy.log10(350e-12), numpy.log10(350e-9), 61))
DIODES = CURRENTS + RANGE
I_REF = 250e-12
I_BIAS = 10e-9
HALF = 64
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLATES = ["zero", "low", "high", "ref"]


def header(process, temp):
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{RESCAP[process]}.spice", f"rescap/{RESCAP[process]}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    return lines + [f".temp {temp:g}"]


def deck(process, temp, transconductor):
    vdd = SUPPLY[process]
    lines = ["* dc ratio check", *header(process, temp)]
    lines += [f".include {ROOT / 'spice' / name}" for name in ("bias.spice", "diode_pair.spice", "switches.spice")]
    lines += [f".include {transconductor}"]
    lines += [f"Vdda vdda 0 {vdd}", f"Vpd pd_n 0 {vdd}", "Vboost boost 0 0", "Vpre pre 0 0", f"Ibias 0 ibias {I_BIAS:g}"]
    lines += ["Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda 0 bias",
              "Xladder lad_low lad_zero lad_ref lad_high 0 ladder_diodes"]
    for name in PLATES:
        lines.append(f"Vplate_{name} plate_{name} 0 {vdd if name == 'zero' else 0}")
    lines.append("Xplate lad_low lad_zero lad_ref lad_high plate plate_low plate_zero plate_ref plate_high vdda 0 plate_driver")
    lines += [f"Iref 0 ref {I_REF:g}", "XQref 0 0 ref sky130_fd_pr__pnp_05v5_W0p68L0p68"]
    for index, current in enumerate(DIODES):
        lines += [f"Iin{index} 0 in{index} {current:g}", f"XQin{index} 0 0 in{index} sky130_fd_pr__pnp_05v5_W0p68L0p68"]

    # follower copy finds the auto-zero level, the swept copy gives I(vm)
    lines += ["Xfollower ref vm_az vm_az vdda 0 ibias pbias transconductor",
              "Vp vp 0 0.5", "Vm vm 0 0.5", "Vo vo1 0 0.5",
              "Xswept vp vm vo1 vdda 0 ibias pbias transconductor"]

    lines += [".control", "op", "echo level_ref $&v(ref)", "echo level_az $&v(vm_az)"]
    lines += [f"echo level_in{index} $&v(in{index})" for index in range(len(DIODES))]
    for name in PLATES:
        lines += [f"alter vplate_{other} dc = {vdd if other == name else 0}" for other in PLATES]
        lines += ["op", f"echo plate_{name} $&v(plate)"]
    lines += ["alter vplate_zero dc = 0", "op", "set vref = $&v(ref)", "set vaz = $&v(vm_az)",
              "alter vp dc = $vref", "alter vo dc = $vaz",
              "let low = $vaz - 0.3", "let high = $vaz + 0.3", "dc vm $&low $&high 0.5m",
              "wrdata curve.txt i(vo)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^error|singular|timestep too small", log):
        raise RuntimeError(f"ngspice failed in {folder}")
    levels = {name: float(value) for name, value in re.findall(rf"(?m)^((?:level|plate)_\w+) ({NUMBER})$", log)}
    expected = {"level_ref", "level_az", *(f"level_in{k}" for k in range(len(DIODES))), *(f"plate_{p}" for p in PLATES)}
    if set(levels) != expected:
        raise RuntimeError(f"{folder}: missing levels {sorted(expected - set(levels))}")
    curve = numpy.loadtxt(folder / "curve.txt")
    return levels, curve[:, 0], -curve[:, 1]


def codes(levels, vm, current):
    """Codes of the five currents and of the range from one corner's levels and swept curve."""
    order = numpy.argsort(vm)
    vm, current = vm[order], current[order]

    def output(step):
        # the plate moves vm by step, so the input vp - vm is its negative
        return numpy.interp(levels["level_az"] + step, vm, current)

    zero = levels["plate_zero"]
    low, high, ref = (levels[f"plate_{name}"] - zero for name in ("low", "high", "ref"))
    per_clock = -output(ref)
    result = []
    for index in range(sum(name.startswith("level_in") for name in levels)):
        vd = levels[f"level_in{index}"] - levels["level_ref"]
        charge = HALF * output(low) + HALF * output(high - vd)
        result.append(charge / per_clock)
    return numpy.array(result), {"V_M low": -low, "V_M high": high, "V_N": ref}


def fit_error(values, currents=CURRENTS):
    x = numpy.log(currents)
    line = numpy.polyfit(x, values, 1)
    return float(numpy.max(numpy.abs(values - numpy.polyval(line, x))))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transconductor", default=str(ROOT / "spice/transconductor.spice"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()

    cases = [(process, temp) for process in ("tt", "ss", "ff") for temp in (0, 27, 70)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(arguments.workers) as pool:
        jobs = {case: pool.submit(simulate, Path(scratch) / f"{case[0]}_{case[1]}", deck(*case, arguments.transconductor))
                for case in cases}
        results = {case: job.result() for case, job in jobs.items()}

    print("| process | temp | codes at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA | fit (LSB) | range fit (LSB) "
          "| V_M low, V_M high, V_N (mV) |")
    print("|---|---|---|---|---|---|")
    table = {}
    for case in cases:
        every, steps = codes(*results[case])
        values, spread = every[:len(CURRENTS)], every[len(CURRENTS):]
        table[case] = values
        step_text = ", ".join(f"{volts * 1e3:.1f}" for volts in steps.values())
        print(f"| {case[0]} | {case[1]} | {', '.join(f'{v:.1f}' for v in values)} | {fit_error(values):.2f} "
              f"| {fit_error(spread, RANGE):.2f} | {step_text} |")
    print()
    for process in ("tt", "ss", "ff"):
        cold, hot = table[process, 0], table[process, 70]
        print(f"{process}: 11.1 nA code moves {hot[2] - cold[2]:+.2f} LSB and 350 nA {hot[4] - cold[4]:+.2f} LSB from 0 to 70 C")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ratio_dc: {error}", file=sys.stderr)
        sys.exit(1)
