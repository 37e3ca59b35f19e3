"""tempco bench: first codes at 11.1 nA and 350 nA with the die at 0 C and at 70 C."""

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


def first_code(setting, name, current, temp):
    code, over, _ = converter.first_code(setting, setting["folder"] / f"code_{name}_{temp:g}c", current, temp=temp)
    return code, over


def main():
    setting = converter.corner()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(name, temp): pool.submit(first_code, setting, name, current, temp)
                for name, current in CURRENTS.items() for temp in (COLD, HOT)}
        results = {key: job.result() for key, job in jobs.items()}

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
