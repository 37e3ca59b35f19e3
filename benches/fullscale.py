"""fullscale bench: first code at 350 nA, at the corner and mismatch sample that signoff sets."""

import sys

import converter

I_IN = 350e-9
READ_AT = converter.FIRST_READ


def main():
    setting = converter.corner()
    code, over, _ = converter.first_code(setting, setting["folder"] / "code_350n", I_IN)
    print(f"code_350n = {code}")
    print(f"over_350n = {over}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        sys.exit(1)
