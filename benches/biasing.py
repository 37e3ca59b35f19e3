"""biasing bench: first code at 11.1 nA with the bias current 30% below, at and above its value."""

import sys
from concurrent.futures import ThreadPoolExecutor

import converter

I_IN = 11.1e-9
BIASES = {"low": 0.7 * converter.I_BIAS, "nominal": converter.I_BIAS, "high": 1.3 * converter.I_BIAS}


def first_code(setting, name, ibias):
    code, over, _ = converter.first_code(setting, setting["folder"] / f"code_{name}", I_IN, ibias=ibias)
    if over:
        raise converter.RunError(f"11.1 nA reads as over-range with ibias {ibias:g} A")
    return code


def main():
    setting = converter.corner()
    with ThreadPoolExecutor(max_workers=converter.workers()) as pool:
        jobs = {name: pool.submit(first_code, setting, name, ibias) for name, ibias in BIASES.items()}
        results = {name: job.result() for name, job in jobs.items()}

    for name, code in results.items():
        print(f"code_11n1_{name} = {code}")
    shift = max(abs(results[name] - results["nominal"]) for name in ("low", "high"))
    print(f"bias_shift_lsb = {shift}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"biasing: {error}", file=sys.stderr)
        sys.exit(1)
