"""convert bench: the five test currents from enable, and two frames after silence and after 1 uA."""

import sys
from concurrent.futures import ThreadPoolExecutor

import converter
import figures

CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]
NAMES = ["350p", "1n97", "11n1", "62n2", "350n"]
I_REF = converter.I_REF
I_BIAS = converter.I_BIAS
FIRST_READ = converter.FIRST_READ
SECOND_READ = FIRST_READ + converter.FRAME_CLOCKS * converter.CLOCK
STEP_AT = converter.ENABLE_AT + (converter.FIRST_CODE_CLOCKS + 3) * converter.CLOCK

WORKERS = 4

# second frame's current after a first frame at another
RECOVERY = {"silence": (0.0, 350e-12), "overload": (1e-6, 350e-9)}


def first_code(setting, name, current):
    return converter.first_code(setting, setting["folder"] / f"code_{name}", current)


def second_code(setting, name, before, after):
    folder = setting["folder"] / f"recovery_{name}"
    measures = converter.read_code(setting, "first", FIRST_READ) + converter.read_code(setting, "second", SECOND_READ)
    text = converter.deck(setting, {"iin": before, "iref": I_REF, "ibias": I_BIAS}, SECOND_READ + 2e-6,
                          steps=[(STEP_AT, after)], measures=measures)
    values = converter.measures(converter.run(folder, text))
    first, first_over = converter.code_at(values, "first", setting["vddd"])
    second, _ = converter.code_at(values, "second", setting["vddd"])
    return first, first_over, second


def main():
    setting = converter.corner()

    # seven transients, each a process of its own
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        firsts = [pool.submit(first_code, setting, name, current) for name, current in zip(NAMES, CURRENTS)]
        seconds = {name: pool.submit(second_code, setting, name, before, after)
                   for name, (before, after) in RECOVERY.items()}
        results = [job.result() for job in firsts]
        recoveries = {name: job.result() for name, job in seconds.items()}

    codes = [code for code, _, _ in results]
    times = {name: elapsed for name, (_, _, elapsed) in zip(NAMES, results)}
    for name, (code, over, _) in zip(NAMES, results):
        print(f"code_{name} = {code}")
        print(f"over_{name} = {over}")
    pairs = []
    for name, (before, after) in RECOVERY.items():
        first, _, second = recoveries[name]
        pairs.append((second, codes[CURRENTS.index(after)]))
        print(f"{name}_first_code = {first}")
        print(f"{name}_second_code = {second}")
    print(f"min_step_lsb = {figures.min_step(codes)}")
    print(f"fit_error_lsb = {figures.fit_error(CURRENTS, codes):.3f}")
    print(f"first_code_ms = {max(times['350p'], times['350n']) * 1e3:.4f}")
    print(f"recovery_lsb = {figures.worst_distance(pairs)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
