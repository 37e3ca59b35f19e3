"""convert bench: the five test currents from enable with a steady second code each; the 350 pA
and 350 nA runs go on with a frame of silence and of 1 uA, and a frame back at their current."""

import sys
from concurrent.futures import ThreadPoolExecutor

import converter
import figures

CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
NAMES = ["350p", "1n97", "11n1", "62n2", "350n"]
READS = [("first", converter.read_time(1)), ("second", converter.read_time(2))]

# a frame at the upset current after the steady second code, then a frame back at the run's own
# current, whose code is held against the run's first code
RECOVERY = {"silence": (0.0, "350p"), "overload": (1e-6, "350n")}
RECOVERY_READS = [("upset", converter.read_time(3)), ("recovered", converter.read_time(4))]

# the tail has the least headroom while vp is on the input diode at full scale
TAIL_FROM, TAIL_TO = (converter.edge(clocks) for clocks in converter.phase("high", 1))


def thermal_voltage(celsius):
    if celsius <= -273.15:
        raise ValueError(f"{celsius} C is below absolute zero")
    return converter.BOLTZMANN_OVER_Q * (celsius + 273.15)


def tail_in_ut(volts, celsius):
    return volts / thermal_voltage(celsius)


def tail_measures(setting):
    tail = "xdut." + converter.core_net(setting["netlist"], "xcore.xwlr.tail")
    return [f"let tail_vsd = v(vdda) - v({tail})",
            f"meas tran tail_vsd_min min tail_vsd from={TAIL_FROM:.9g} to={TAIL_TO:.9g}"], ["v(vdda)", f"v({tail})"]


def upset_steps(current, upset):
    """Input steps of a run that goes on after its second code: to the upset current, and back."""
    return [(converter.step_time(2), upset), (converter.step_time(3), current)]


def run_codes(setting, name, current):
    """Codes of one run: first and second, and where the run carries a recovery, the upset frame's
    and the one after it."""
    extra, saved = tail_measures(setting) if name == "350n" else ((), ())
    reads, steps = READS, ()
    for upset, carrier in RECOVERY.values():
        if carrier == name:
            reads, steps = READS + RECOVERY_READS, upset_steps(current, upset)
    return converter.codes(setting, setting["folder"] / f"code_{name}", current, reads, steps=steps,
                           extra=extra, saved=saved)


def main():
    setting = converter.corner()

    # five transients, each a process of its own; the longest two start first
    order = sorted(range(len(NAMES)), key=lambda index: not any(NAMES[index] == carrier for _, carrier in RECOVERY.values()))
    with ThreadPoolExecutor(max_workers=converter.workers()) as pool:
        jobs = {index: pool.submit(run_codes, setting, NAMES[index], CURRENTS[index]) for index in order}
        results = [jobs[index].result() for index in range(len(NAMES))]

    firsts = [read[0][0] for read, _, _ in results]
    pairs = []
    for name, (read, _, _) in zip(NAMES, results):
        (first, over), (second, _) = read[:2]
        print(f"code_{name} = {first}")
        print(f"over_{name} = {over}")
        print(f"second_code_{name} = {second}")
        pairs.append((first, second))
    times = {name: elapsed for name, (_, elapsed, _) in zip(NAMES, results)}

    recovery_pairs = []
    for name, (_, carrier) in RECOVERY.items():
        read, _, _ = results[NAMES.index(carrier)]
        (upset, _), (recovered, _) = read[2:4]
        recovery_pairs.append((recovered, firsts[NAMES.index(carrier)]))
        print(f"{name}_first_code = {upset}")
        print(f"{name}_second_code = {recovered}")
    print(f"min_step_lsb = {figures.min_step(firsts)}")
    print(f"fit_error_lsb = {figures.fit_error(CURRENTS, firsts):.3f}")
    print(f"first_code_ms = {max(times['350p'], times['350n']) * 1e3:.4f}")
    print(f"first_to_steady_lsb = {figures.worst_distance(pairs)}")
    print(f"recovery_lsb = {figures.worst_distance(recovery_pairs)}")
    tail = converter.value(results[NAMES.index("350n")][2], "tail_vsd_min")
    print(f"tail_vsd_min_mv = {tail * 1e3:.1f}")
    print(f"tail_vsd_ut = {tail_in_ut(tail, setting['temp']):.3f}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
