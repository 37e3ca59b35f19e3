#!/usr/bin/env python3
"""DC estimate of the five codes and their drift, each phase at its own gate voltages.

No switch, capacitor or comparator is simulated, so the figures check the scheme on the
drawn curve and are not codes.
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
PROCESSES = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)
CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
# 61 currents over the range for the full-range linearity
RANGE = list(numpy.logspace(numpy.log10(350e-12), numpy.log10(350e-9), 61))
DIODES = CURRENTS + RANGE
FULL_SCALE = CURRENTS.index(350e-9)
MID_SCALE = CURRENTS.index(11.1e-9)
I_REF = 250e-12
I_BIAS = 10e-9
HALF = 64
BOLTZMANN_OVER_Q = 8.617333e-5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEPS = ("low", "high", "ref")
# sweep of vp in the second half, from below the reference diode to above the full-scale input
SWEEP_BELOW = 0.05
SWEEP_ABOVE = 0.01
SWEEP_STEP = 0.25e-3


def header(process, temp):
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{RESCAP[process]}.spice", f"rescap/{RESCAP[process]}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    return lines + [f".temp {temp:g}", ".options gmin=1e-15"]


def expected_names():
    names = {"level_ref", "level_az", "current_low", "current_ref", "current_shifted"}
    names |= {f"step_{step}" for step in STEPS}
    names |= {f"level_in{index}" for index in range(len(DIODES))}
    return names


def deck(process, temp, netlists):
    vdd = SUPPLY[process]
    lines = ["* dc ratio check", *header(process, temp)]
    lines += [f".include {Path(netlists) / name}"
              for name in ("bias.spice", "diode_pair.spice", "transconductor.spice")]
    lines += [f"Vdda vdda 0 {vdd}", f"Vpd pd_n 0 {vdd}", "Vboost boost 0 0", "Vpre pre 0 0", f"Ibias 0 ibias {I_BIAS:g}"]
    lines += ["Xbias ibias pbias ipre pre pd_n boost lad_low lad_zero lad_ref lad_high vdda 0 bias",
              "Xladder lad_low lad_zero lad_ref lad_high 0 ladder_diodes"]
    lines += [f"Iref 0 ref {I_REF:g}", "XQref 0 0 ref sky130_fd_pr__pnp_05v5_W0p68L0p68"]
    for index, current in enumerate(DIODES):
        lines += [f"Iin{index} 0 in{index} {current:g}", f"XQin{index} 0 0 in{index} sky130_fd_pr__pnp_05v5_W0p68L0p68"]

    # follower copy sets the auto-zero level that every phase starts from
    lines += ["Xfollower ref vm_az vm_az vdda 0 ibias pbias transconductor", "Bvo vo1 0 V=v(vm_az)"]

    # vm of each phase: the auto-zero level moved by that phase's plate step
    for step in STEPS:
        lines.append(f"Bvm_{step} vm_{step} 0 V=v(vm_az)+v(lad_{step})-v(lad_zero)")
    lines.append(f"Bvm_shifted vm_shifted 0 V=v(vm_high)-v(in{FULL_SCALE})+v(ref)")

    def copy(name, vp, vm):
        return [f"X{name} {vp} {vm} out_{name} vdda 0 ibias pbias transconductor", f"Vsense_{name} out_{name} vo1 0"]

    # the second half's copy is swept over the input diode levels, at vm on the high step
    lines += copy("low", "ref", "vm_low") + copy("ref", "ref", "vm_ref") + copy("high", "vp_high", "vm_high")
    lines.append("Vp_high vp_high 0 0.6")
    # the full-scale input with vp on the reference diode, as the curve used to be taken
    lines += copy("shifted", "ref", "vm_shifted")

    probes = {"level_ref": "v(ref)", "level_az": "v(vm_az)"}
    probes.update({f"step_{step}": f"v(lad_{step})-v(lad_zero)" for step in STEPS})
    probes.update({f"level_in{index}": f"v(in{index})" for index in range(len(DIODES))})
    # the output pushes current into vo1 while vp is above vm
    probes.update({f"current_{name}": f"i(vsense_{name})" for name in ("low", "ref", "shifted")})
    lines += [".control", "op"]
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"echo {name} $&{name}"]
    lines += [f"let start = v(ref) - {SWEEP_BELOW}", f"let stop = v(in{FULL_SCALE}) + {SWEEP_ABOVE}",
              f"dc vp_high $&start $&stop {SWEEP_STEP}",
              "wrdata high.txt i(vsense_high) v(vdda)-v(xhigh.tail)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) ({NUMBER})\s*$", log)}
    missing = expected_names() - set(found)
    if missing:
        raise RuntimeError(f"missing {', '.join(sorted(missing)[:5])}")
    return found


def read_sweep(path):
    """vp, output current and tail V_SD of the second half's copy."""
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise RuntimeError(f"{path}: sweep of shape {table.shape}")
    return table[:, 0], table[:, 1], table[:, 3]


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^error|singular|timestep too small|no convergence", log):
        raise RuntimeError(f"ngspice failed in {folder}")
    try:
        return parse(log), read_sweep(folder / "high.txt")
    except (RuntimeError, OSError, ValueError) as error:
        raise RuntimeError(f"{folder}: {error}") from None


def second_half(found, sweep):
    """Adds the second half's current at every input diode level, and the tail V_SD at full scale."""
    vp, current, tail = (numpy.asarray(column) for column in sweep)
    order = numpy.argsort(vp)
    vp, current, tail = vp[order], current[order], tail[order]
    found = dict(found)
    levels = [found[f"level_in{index}"] for index in range(len(DIODES))]
    if min(levels) < vp[0] or max(levels) > vp[-1]:
        raise ValueError(f"input levels {min(levels):.4f} to {max(levels):.4f} V outside the sweep")
    for index, level in enumerate(levels):
        found[f"current_high{index}"] = float(numpy.interp(level, vp, current))
    found["tail_high"] = float(numpy.interp(levels[FULL_SCALE], vp, tail))
    return found


def codes(found, count=len(DIODES)):
    """Codes of every diode current from one corner's phase currents."""
    per_clock = -found["current_ref"]
    if per_clock <= 0:
        raise ValueError("de-integration current has the wrong sign")
    charges = [HALF * found["current_low"] + HALF * found[f"current_high{index}"] for index in range(count)]
    return numpy.array(charges) / per_clock


def shifted_code(found):
    """Full-scale code with the second half taken at vp on the reference diode."""
    return HALF * (found["current_low"] + found["current_shifted"]) / -found["current_ref"]


def steps(found):
    return {"V_M low": -found["step_low"], "V_M high": found["step_high"], "V_N": found["step_ref"]}


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def tail_margin(volts, temp):
    """Tail V_SD in mV and in units of kT/q at the temperature in C."""
    if volts <= 0:
        raise ValueError(f"tail V_SD of {volts} V")
    return volts * 1e3, volts / thermal_voltage(temp)


def fit_error(values, currents=CURRENTS):
    x = numpy.log(currents)
    line = numpy.polyfit(x, values, 1)
    return float(numpy.max(numpy.abs(values - numpy.polyval(line, x))))


def worst(figures, key):
    """Case and value with the largest magnitude of figures[case][key]."""
    if not figures:
        raise ValueError("no cases")
    case = max(figures, key=lambda each: abs(figures[each][key]))
    return case, figures[case][key]


def least(figures, key):
    if not figures:
        raise ValueError("no cases")
    case = min(figures, key=lambda each: figures[each][key])
    return case, figures[case][key]


def summary(results):
    """Figures of every corner and the drift of each process from 0 to 70 C."""
    figures = {}
    for (process, temp), (found, sweep) in results.items():
        found = second_half(found, sweep)
        every = codes(found)
        values, spread = every[:len(CURRENTS)], every[len(CURRENTS):]
        millivolts, units = tail_margin(found["tail_high"], temp)
        figures[process, temp] = {"codes": values, "fit": fit_error(values), "range": fit_error(spread, RANGE),
                                  "steps": steps(found), "tail_mv": millivolts, "tail_ut": units,
                                  "shifted": shifted_code(found)}
    drift = {}
    for process in dict.fromkeys(process for process, _ in figures):
        cold, hot = figures[process, min(TEMPS)]["codes"], figures[process, max(TEMPS)]["codes"]
        drift[process] = {"mid": hot[MID_SCALE] - cold[MID_SCALE], "full": hot[FULL_SCALE] - cold[FULL_SCALE]}
    return figures, drift


def report(figures, drift):
    print("| process | temp | codes at 350 pA, 1.97 nA, 11.1 nA, 62.2 nA, 350 nA | fit (LSB) | range fit (LSB) "
          "| V_M low, V_M high, V_N (mV) | tail V_SD (mV, U_T) | 350 nA with vp on ref |")
    print("|---|---|---|---|---|---|---|---|")
    for (process, temp), each in figures.items():
        step_text = ", ".join(f"{volts * 1e3:.1f}" for volts in each["steps"].values())
        print(f"| {process} | {temp} | {', '.join(f'{v:.1f}' for v in each['codes'])} | {each['fit']:.2f} "
              f"| {each['range']:.2f} | {step_text} | {each['tail_mv']:.0f}, {each['tail_ut']:.2f} "
              f"| {each['shifted']:.1f} |")
    print()
    for process, each in drift.items():
        print(f"{process}: 11.1 nA code moves {each['mid']:+.2f} LSB and 350 nA {each['full']:+.2f} LSB from 0 to 70 C")
    case, value = worst(figures, "range")
    print(f"worst range fit {value:.2f} LSB at {case[0]} {case[1]} C")
    process, value = worst(drift, "mid")
    print(f"worst 11.1 nA drift {value:+.2f} LSB at {process}")
    case, value = least(figures, "tail_ut")
    print(f"least tail V_SD {value:.2f} U_T at {case[0]} {case[1]} C")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", default=str(ROOT / "spice"),
                        help="folder with bias.spice, diode_pair.spice and transconductor.spice")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--keep", help="folder to keep the decks and logs in")
    arguments = parser.parse_args()

    cases = [(process, temp) for process in PROCESSES for temp in TEMPS]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(arguments.workers) as pool:
        base = Path(arguments.keep or scratch)
        jobs = {case: pool.submit(simulate, base / f"{case[0]}_{case[1]}", deck(*case, arguments.netlists))
                for case in cases}
        results = {case: job.result() for case, job in jobs.items()}
    report(*summary(results))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"ratio_dc: {error}", file=sys.stderr)
        sys.exit(1)
