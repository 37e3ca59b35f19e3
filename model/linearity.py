#!/usr/bin/env python3
"""INL, DNL and missing codes of a logarithmic converter from a swept code record."""

import argparse
import csv
import math
import os
import sys

LOW_END = 350e-12
HIGH_END = 350e-9

# ends in ln(current), grid in steps
END_TOLERANCE = 1e-3
GRID_TOLERANCE = 0.1


def parse(lines):
    sweeps = {"up": [], "down": []}
    order = []
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in sweeps:
            raise ValueError(f"line {number}: not 'up|down CURRENT CODE': {line!r}")
        direction, current_text, code_text = fields
        try:
            current = float(current_text)
            code = int(code_text)
        except ValueError:
            raise ValueError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"line {number}: current must be positive: {line!r}")
        if not 0 <= code <= 255:
            raise ValueError(f"line {number}: code {code} outside 0..255")
        if not order or order[-1] != direction:
            order.append(direction)
        sweeps[direction].append((math.log(current), code))

    if sorted(order) != ["down", "up"]:
        raise ValueError(f"need one up and one down sweep, each in one block, found {' '.join(order) or 'none'}")
    return sweeps


def check_sweep(direction, points, low, high):
    if len(points) < 3:
        raise ValueError(f"{direction} sweep has {len(points)} conversions")
    x = [point[0] for point in points]
    start, end = (low, high) if direction == "up" else (high, low)

    # direction before the ends, so that a swapped sweep is named as such
    rising = x[-1] > x[0]
    if rising != (direction == "up"):
        raise ValueError(f"{direction} sweep {'rises' if rising else 'falls'}")
    if abs(x[0] - start) > END_TOLERANCE or abs(x[-1] - end) > END_TOLERANCE:
        raise ValueError(f"{direction} sweep runs from {math.exp(x[0]):.4g} A to {math.exp(x[-1]):.4g} A, "
                         f"not {math.exp(start):.4g} A to {math.exp(end):.4g} A")

    # every point on the grid between the ends, which also finds a dropped conversion
    step = (x[-1] - x[0]) / (len(x) - 1)
    for index, value in enumerate(x):
        if abs(value - x[0] - index * step) > GRID_TOLERANCE * abs(step):
            raise ValueError(f"{direction} sweep is not uniform in ln(current) at conversion {index + 1}")
    return abs(step)


def transitions(points, step, codes):
    # code density: each sample below code k moves its transition up by one step
    histogram = [0] * 257
    for point in points:
        histogram[point[1] + 1] += 1
    below = [0] * 257
    for k in range(1, 257):
        below[k] = below[k - 1] + histogram[k]
    low = min(point[0] for point in points)
    return {k: low + step * (below[k] - 0.5) for k in codes}


def analyse(record, low_end=LOW_END, high_end=HIGH_END):
    if isinstance(record, (str, os.PathLike)):
        with open(record) as handle:
            lines = handle.readlines()
    else:
        lines = list(record)
    sweeps = parse(lines)
    low, high = math.log(low_end), math.log(high_end)
    steps = {direction: check_sweep(direction, points, low, high) for direction, points in sweeps.items()}

    # the end codes are partial, and a noisy end takes the narrower span
    up, down = sweeps["up"], sweeps["down"]
    code_low = max(up[0][1], down[-1][1])
    code_high = min(up[-1][1], down[0][1])
    judged = list(range(code_low + 1, code_high))
    if len(judged) < 2:
        raise ValueError(f"end codes {code_low} and {code_high} leave fewer than two codes to judge")

    levels = list(range(code_low + 1, code_high + 1))
    rising = transitions(up, steps["up"], levels)
    falling = transitions(down, steps["down"], levels)
    level = {k: (rising[k] + falling[k]) / 2 for k in levels}

    # widths and mean LSB
    lsb = (level[code_high] - level[code_low + 1]) / len(judged)
    if lsb <= 0:
        raise ValueError("codes do not rise with current")
    dnl = {k: (level[k + 1] - level[k]) / lsb - 1 for k in judged}

    # least-squares line through the transition levels
    count = len(levels)
    mean_k = sum(levels) / count
    mean_t = sum(level.values()) / count
    slope = (sum((k - mean_k) * (level[k] - mean_t) for k in levels) /
             sum((k - mean_k) ** 2 for k in levels))
    inl = {k: (level[k] - (mean_t + slope * (k - mean_k))) / lsb for k in levels}

    produced = {point[1] for point in up + down}
    missing = [k for k in judged if k not in produced]
    hysteresis = sum(rising[k] - falling[k] for k in levels) / count / lsb

    return {
        "inl_lsb": max(abs(value) for value in inl.values()),
        "dnl_lsb": max(abs(value) for value in dnl.values()),
        "missing_codes": len(missing),
        "code_low": code_low,
        "code_high": code_high,
        "conversions": len(up) + len(down),
        "lsb_ln": lsb,
        "hysteresis_lsb": hysteresis,
        "missing": missing,
        "transition": level,
        "inl": inl,
        "dnl": dnl,
    }


def ideal_figures(currents, reference=250e-12, lsb=math.log(1000) / 222):
    """The analysis of an ideal converter, code = floor(ln(I / reference) / lsb), over a list of
    (direction, amps): the DNL and INL that the sampling of that ramp alone leaves."""
    lines = []
    for direction, amps in currents:
        code = min(max(math.floor(math.log(amps / reference) / lsb), 0), 255)
        lines.append(f"{direction} {amps:.9e} {code}")
    return analyse(lines)


def write_table(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "transition_ln_a", "transition_a", "inl_lsb", "dnl_lsb"])
        for k, level in result["transition"].items():
            dnl = result["dnl"].get(k)
            writer.writerow([k, f"{level:.6f}", f"{math.exp(level):.6e}", f"{result['inl'][k]:.4f}",
                             "" if dnl is None else f"{dnl:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL, DNL and missing codes of a code record, in LSB")
    parser.add_argument("record", help="lines of 'up|down CURRENT_A CODE'")
    parser.add_argument("--table", metavar="CSV", help="write code, transition level, INL and DNL per code")
    arguments = parser.parse_args(argv)

    try:
        result = analyse(arguments.record)
    except (OSError, ValueError) as error:
        print(f"linearity: {arguments.record}: {error}", file=sys.stderr)
        return 1

    for name in ("inl_lsb", "dnl_lsb", "hysteresis_lsb"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("missing_codes", "code_low", "code_high", "conversions"):
        print(f"{name} = {result[name]}")
    if result["missing"]:
        print("missing:", " ".join(str(k) for k in result["missing"]))
    if arguments.table:
        write_table(result, arguments.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
