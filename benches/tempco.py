"""tempco bench: codes at 11.1 nA and 350 nA with the die at 0 C and at 70 C, as two frames of one
transient at each temperature: the first code at 11.1 nA, then the frame after a step to 350 nA."""

import sys
from concurrent.futures import ThreadPoolExecutor

import converter

CURRENTS = {"11n1": 11.1e-9, "350n": 350e-9}
COLD = 0.0
HOT = 70.0
WORKERS = 2


def checked_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
        raise ValueError(f"{code!r} is not an 8-bit code")
    return code


def midscale_drift(cold, hot):
    return abs(checked_code(hot) - checked_code(cold))


def fullscale_ppm_per_c(cold, hot, span=HOT - COLD):
    # Full-scale drift is the change of the 350 nA code from cold to hot, over the mean
    # of the two codes as the mid-range code, per degree, as a magnitude.
    cold, hot = checked_code(cold), checked_code(hot)
    if cold + hot == 0 or span <= 0:
        raise ValueError("full-scale drift needs a nonzero code and a positive span")
    return abs(hot - cold) / ((hot + cold) / 2) / span * 1e6


def schedule():
    """The input step and the reads of one temperature's run: the first current's code in the
    first frame, the second's in the frame after the step."""
    second = list(CURRENTS.values())[1]
    steps = [(converter.step_time(1), second)]
    reads = [("first", converter.read_time(1)), ("second", converter.read_time(2))]
    return steps, reads


def codes_at(setting, temp):
    """{name: (code, over)} of both currents at one temperature."""
    steps, reads = schedule()
    found, _, _ = converter.codes(setting, setting["folder"] / f"codes_{temp:g}c", list(CURRENTS.values())[0], reads,
                                  temp=temp, steps=steps)
    return dict(zip(CURRENTS, found))


def main():
    setting = converter.corner()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {temp: pool.submit(codes_at, setting, temp) for temp in (COLD, HOT)}
        found = {temp: job.result() for temp, job in jobs.items()}
    results = {(name, temp): found[temp][name] for name in CURRENTS for temp in (COLD, HOT)}

    for (name, temp), (code, over) in results.items():
        print(f"code_{name}_{temp:g}c = {code}")
        print(f"over_{name}_{temp:g}c = {over}")
    print(f"midscale_drift_lsb = {midscale_drift(results['11n1', COLD][0], results['11n1', HOT][0])}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")

    # a clipped full-scale code has no drift to measure, so the figure is left out
    if results["350n", COLD][1] or results["350n", HOT][1]:
        print("tempco: 350 nA is over-range, so fullscale_ppm_per_c is not printed", file=sys.stderr)
        return
    print(f"fullscale_ppm_per_c = {fullscale_ppm_per_c(results['350n', COLD][0], results['350n', HOT][0]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
