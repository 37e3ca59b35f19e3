"""convert bench: the five test currents from enable with a steady second code each, and two
frames after silence and after 1 uA."""

import sys
from concurrent.futures import ThreadPoolExecutor

import converter
import figures

CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
NAMES = ["350p", "1n97", "11n1", "62n2", "350n"]
READS = [("first", converter.read_time(1)), ("second", converter.read_time(2))]
STEP_AT = converter.step_time(1)

# second frame's current after a first frame at another
RECOVERY = {"silence": (0.0, 350e-12), "overload": (1e-6, 350e-9)}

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


def two_codes(setting, name, current):
    extra, saved = tail_measures(setting) if name == "350n" else ((), ())
    return converter.codes(setting, setting["folder"] / f"code_{name}", current, READS, extra=extra, saved=saved)


def recovered(setting, name, before, after):
    return converter.codes(setting, setting["folder"] / f"recovery_{name}", before, READS, steps=[(STEP_AT, after)])


def main():
    setting = converter.corner()

    # seven transients, each a process of its own
    with ThreadPoolExecutor(max_workers=converter.workers()) as pool:
        steady = [pool.submit(two_codes, setting, name, current) for name, current in zip(NAMES, CURRENTS)]
        seconds = {name: pool.submit(recovered, setting, name, before, after)
                   for name, (before, after) in RECOVERY.items()}
        results = [job.result() for job in steady]
        recoveries = {name: job.result() for name, job in seconds.items()}

    firsts = [first for ((first, _), _), _, _ in results]
    pairs = []
    for name, (((first, over), (second, _)), _, _) in zip(NAMES, results):
        print(f"code_{name} = {first}")
        print(f"over_{name} = {over}")
        print(f"second_code_{name} = {second}")
        pairs.append((first, second))
    times = {name: elapsed for name, (_, elapsed, _) in zip(NAMES, results)}

    recovery_pairs = []
    for name, (before, after) in RECOVERY.items():
        ((first, _), (second, _)), _, _ = recoveries[name]
        recovery_pairs.append((second, firsts[CURRENTS.index(after)]))
        print(f"{name}_first_code = {first}")
        print(f"{name}_second_code = {second}")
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
