"""biasing bench: codes at 11.1 nA with the bias current at its value, 30% below and 30% above,
as frames of one transient."""

import sys

import converter

I_IN = 11.1e-9
BIASES = {"nominal": converter.I_BIAS, "low": 0.7 * converter.I_BIAS, "high": 1.3 * converter.I_BIAS}
FRAMES_EACH = 2


def schedule():
    """Bias steps and reads: each bias holds for two frames, and the second frame's code is the one taken.

    The first frame after a step is read as well, to show how far it is from settled.
    """
    steps, reads = [], []
    for index, (name, amps) in enumerate(BIASES.items()):
        first = index * FRAMES_EACH + 1
        if index:
            steps.append((converter.step_time(first - 1), amps))
            reads.append((f"{name}_after_step", converter.read_time(first)))
        reads.append((name, converter.read_time(first + FRAMES_EACH - 1)))
    return steps, reads


def bias_codes(results):
    """Codes by bias name, and the worst distance of a first frame after a step from its second frame."""
    codes = {}
    for name, (code, over) in results.items():
        if over:
            raise converter.RunError(f"11.1 nA reads as over-range at {name}")
        codes[name] = code
    missing = [name for name in BIASES if name not in codes]
    if missing:
        raise converter.RunError(f"no code for bias {', '.join(missing)}")
    shift = max(abs(codes[name] - codes["nominal"]) for name in BIASES if name != "nominal")
    settle = max(abs(codes[f"{name}_after_step"] - codes[name]) for name in BIASES if f"{name}_after_step" in codes)
    return codes, shift, settle


def main():
    setting = converter.corner()
    steps, reads = schedule()
    found, _, _ = converter.codes(setting, setting["folder"] / "bias_frames", I_IN, reads,
                                  ibias=BIASES["nominal"], bias_steps=steps)
    codes, shift, settle = bias_codes(dict(zip((name for name, _ in reads), found)))

    for name in BIASES:
        print(f"code_11n1_{name} = {codes[name]}")
    print(f"bias_shift_lsb = {shift}")
    print(f"bias_step_settle_lsb = {settle}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"biasing: {error}", file=sys.stderr)
        sys.exit(1)
