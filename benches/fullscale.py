"""fullscale bench: first code at 350 nA, at the corner and mismatch sample that signoff sets."""

import sys

import converter

I_IN = 350e-9
I_REF = 250e-12
I_BIAS = 10e-9
READ_AT = converter.ENABLE_AT + (converter.FIRST_CODE_CLOCKS + 6) * converter.CLOCK


def main():
    setting = converter.corner()
    text = converter.deck(setting, {"iin": I_IN, "iref": I_REF, "ibias": I_BIAS}, READ_AT + 2e-6,
                          measures=converter.read_code(setting, "first", READ_AT))
    values = converter.measures(converter.run(setting["folder"] / "code_350n", text))
    code, over = converter.code_at(values, "first", setting["vddd"])

    valid_at = converter.value(values, "t_valid")
    if not 0 < valid_at < READ_AT:
        raise converter.RunError(f"valid rose at {valid_at:g} s, after the code was read")

    print(f"code_350n = {code}")
    print(f"over_350n = {over}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        sys.exit(1)
