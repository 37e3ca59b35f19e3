"""sweep bench: steady codes at 25 currents spread evenly in ln(I) over 350 pA to 350 nA, three
transients of one current a frame; with --record, the table of the codes and the fit."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter
import figures

POINTS = 25
LOWEST = 350e-12
SPAN = 1000
TRANSIENTS = 3
CSV = "sweep.csv"


def currents(points=POINTS):
    """Evenly in ln(I) from 350 pA to 350 nA; points 0, 6, 12, 18 and 24 are the five test currents."""
    return [LOWEST * SPAN ** (index / (points - 1)) for index in range(points)]


def shares(count=POINTS, transients=TRANSIENTS):
    """Indices of the currents that each transient takes, interleaved, so every run climbs the whole range."""
    return [list(range(first, count, transients)) for first in range(transients)]


def schedule(amps):
    """Input steps and reads for one transient.

    The first current holds for two frames and is read in the second. Each later
    current is stepped in three clocks after a code loads, and is read six clocks
    after the next load, so the frame that made the code saw only that current.
    """
    steps, reads = [], [("point0", converter.read_time(2))]
    for index, value in enumerate(amps[1:], start=1):
        steps.append((converter.step_time(index + 1), value))
        reads.append((f"point{index}", converter.read_time(index + 2)))
    return steps, reads


def transient(setting, number, indices, points):
    amps = [points[index] for index in indices]
    steps, reads = schedule(amps)
    found, _, _ = converter.codes(setting, setting["folder"] / f"sweep_{number}", amps[0], reads, steps=steps)
    return dict(zip(indices, found))


def measure(setting):
    points = currents()
    with ThreadPoolExecutor(max_workers=min(TRANSIENTS, converter.workers())) as pool:
        jobs = [pool.submit(transient, setting, number, indices, points) for number, indices in enumerate(shares())]
        found = {}
        for job in jobs:
            found.update(job.result())
    return [(points[index], *found[index]) for index in range(len(points))]


def write_rows(path, corner, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "current_a", "code", "over"])
        table.writerows([corner, f"{amps:.6g}", code, over] for amps, code, over in rows)


def read_rows(path):
    """(corner, [(current, code, over)]) from a sweep.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise ValueError(f"{path} cannot be read ({error.strerror})") from None
    if not lines or set(lines[0]) != {"corner", "current_a", "code", "over"}:
        raise ValueError(f"{path} holds no sweep table")
    corners = {line["corner"] for line in lines}
    if len(corners) != 1:
        raise ValueError(f"{path} mixes corners {sorted(corners)}")
    rows = [(float(line["current_a"]), int(line["code"]), int(line["over"])) for line in lines]
    if len(rows) != POINTS:
        raise ValueError(f"{path} has {len(rows)} codes, not {POINTS}")
    return corners.pop(), rows


def read_model(path, points):
    """Model codes at the sweep's currents, from lines of 'current code' (# starts a comment)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"the model codes {path} cannot be read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number} is not 'current code'")
        amps, code = float(words[0]), int(words[1])
        if not 0 <= code <= 255:
            raise ValueError(f"{path}:{number} has code {code}")
        matches = [index for index, value in enumerate(points) if abs(amps / value - 1) < 0.005]
        if not matches:
            raise ValueError(f"{path}:{number}: {amps:g} A is not a current of the sweep")
        found[matches[0]] = code
    missing = [f"{points[index]:.3g}" for index in range(len(points)) if index not in found]
    if missing:
        raise ValueError(f"{path} has no code at {', '.join(missing)} A")
    return [found[index] for index in range(len(points))]


def fit(rows):
    amps = [value for value, _, _ in rows]
    codes = [code for _, code, _ in rows]
    return figures.fit_error(amps, codes), figures.fit_rms(amps, codes), figures.min_step(codes)


def record(folder, models):
    """An RST table of every corner's codes, with model codes where a file is given for that corner."""
    tables = sorted(read_rows(path) for path in Path(folder).rglob(CSV))
    if not tables:
        raise ValueError(f"no {CSV} under {folder}")
    points = [amps for amps, _, _ in tables[0][1]]
    model_codes = {corner: read_model(path, points) for corner, path in models.items()}
    unknown = sorted(set(model_codes) - {corner for corner, _ in tables})
    if unknown:
        raise ValueError(f"model codes for {', '.join(unknown)}, which the sweep did not run")

    heads = ["Current"]
    columns = []
    for corner, rows in tables:
        heads.append(corner)
        columns.append([str(code) + " (over)" * over for _, code, over in rows])
        if corner in model_codes:
            heads += [f"model, {corner}", f"model - transistors, {corner}"]
            columns.append([str(code) for code in model_codes[corner]])
            columns.append([f"{model - code:+d}" for model, (_, code, _) in zip(model_codes[corner], rows)])
    body = [[f"{amps * 1e9:.4g} nA", *(column[index] for column in columns)] for index, amps in enumerate(points)]
    lines = rst_table([heads, *body])

    fits = []
    for corner, rows in tables:
        fits.append((f"{corner}, transistors", fit(rows)))
        if corner in model_codes:
            fits.append((f"{corner}, model", fit([(amps, code, 0) for amps, code in zip(points, model_codes[corner])])))
    lines += ["", *rst_table([["Codes", "Largest distance from the fit", "RMS distance", "Smallest step"],
                              *[[name, f"{worst:.2f} LSB", f"{rms:.2f} LSB", f"{step} LSB"]
                                for name, (worst, rms, step) in fits]])]
    for corner, _ in tables:
        if corner in model_codes:
            worst = max(abs(model - code) for model, (_, code, _) in zip(model_codes[corner], dict(tables)[corner]))
            lines += ["", f"Model against transistors at {corner}: largest difference {worst} LSB."]
        else:
            lines += ["", f"No model codes were given for {corner}, so the model is not compared there."]
    return "\n".join(lines) + "\n"


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, text[0], rule, *text[1:], rule]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", metavar="FOLDER", help="write the table of the sweeps under FOLDER")
    parser.add_argument("--model", action="append", default=[], metavar="CORNER=FILE",
                        help="model codes at the sweep's currents for one corner")
    args = parser.parse_args()
    if args.record:
        models = {}
        for item in args.model:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise ValueError(f"--model takes CORNER=FILE, not {item}")
            models[corner] = path
        print(record(args.record, models), end="")
        return

    setting = converter.corner()
    rows = measure(setting)
    write_rows(setting["folder"] / CSV, os.environ.get("SIGNOFF_CORNER", "unnamed"), rows)
    for index, (amps, code, over) in enumerate(rows):
        print(f"code_{index:02d} = {code}")
    worst, rms, step = fit(rows)
    print(f"over_count = {sum(over for _, _, over in rows)}")
    print(f"fit_error_lsb = {worst:.3f}")
    print(f"fit_rms_lsb = {rms:.3f}")
    print(f"min_step_lsb = {step}")
    print(f"transient_cpu_min = {converter.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
