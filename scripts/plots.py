#!/usr/bin/env python3
"""Draws the datasheet's curves from a sign-off run.

usage: scripts/plots.py RUN_FOLDER [--out doc]

RUN_FOLDER is the build/signoff folder of a `signoff run` of signoff/logmap.toml.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402

CORNERS = {"typical": ("tt, 27 C, 1.8 V", "tab:blue"), "slow_cold": ("ss, 0 C, 1.62 V", "tab:green"),
           "fast_hot": ("ff, 70 C, 1.98 V", "tab:red")}
CURRENTS = {"350p": 350e-12, "1n97": 1.97e-9, "11n1": 11.1e-9, "62n2": 62.2e-9, "350n": 350e-9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = (6.4, 4.0)


def printed(path):
    """Every 'name = value' line of a bench's log."""
    text = Path(path).read_text()
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}


def figure(values, name, path):
    if name not in values:
        raise ValueError(f"{path} has no {name}")
    return values[name]


def record_of(folder):
    records = sorted(folder.glob("*record*.txt"))
    if len(records) != 1:
        raise ValueError(f"{folder} holds {len(records)} code records, not one")
    return records[0]


def transfer(run, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner, (label, colour) in CORNERS.items():
        folder = run / "spec/model" / corner
        ups = linearity.parse(record_of(folder).read_text().splitlines())["up"]
        axis.step([math.exp(level) for level, _ in ups], [code for _, code in ups], where="post", color=colour,
                  linewidth=0.8, label=f"model, {label}")
        values = printed(folder / "command.log")
        codes = [figure(values, f"transistor_code_{name}", folder) for name in CURRENTS]
        axis.plot(list(CURRENTS.values()), codes, "o", color=colour, markerfacecolor="none",
                  label=f"transistors, {label}")
    axis.set_xscale("log")
    axis.set_xlabel("input current (A)")
    axis.set_ylabel("code")
    axis.set_ylim(0, 256)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=100)
    plt.close(fig)


def inl_dnl(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for corner, (label, colour) in CORNERS.items():
        result = linearity.analyse(record_of(run / "spec/model" / corner))
        top.plot(list(result["inl"]), list(result["inl"].values()), color=colour, linewidth=0.8, label=label)
        bottom.plot(list(result["dnl"]), list(result["dnl"].values()), color=colour, linewidth=0.8, label=label)
    for axis, limit in ((top, 4.0), (bottom, 0.5)):
        for level in (-limit, limit):
            axis.axhline(level, color="black", linestyle="--", linewidth=0.6)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "inl_dnl.png", dpi=100)
    plt.close(fig)


def temperature(run, out):
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, name in zip(axes, ("11n1", "350n")):
        for corner, (label, colour) in CORNERS.items():
            folder = run / "spec/tempco" / corner
            values = printed(folder / "command.log")
            codes = [figure(values, f"code_{name}_{temp}c", folder) for temp in (0, 70)]
            axis.plot([0, 70], codes, marker="o", color=colour, label=f"{label[:2]}, {label.split(', ')[2]}")
        axis.set_title(f"{CURRENTS[name] * 1e9:g} nA", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("first code")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "temperature.png", dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    run = arguments.run / "logmap"
    transfer(run, arguments.out)
    inl_dnl(run, arguments.out)
    temperature(run, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
