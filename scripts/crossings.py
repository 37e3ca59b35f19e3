#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/crossings"
CONFIG = OUT / "crossings.toml"
BENCHES = ["comparator", "level_shift", "cmp_shift", "loops", "noise", "offset", "powerdown"]

# Every crossing becomes a corner of a configuration under build/crossings/ that
# includes signoff/logmap.toml, so that signoff runs each bench there and judges
# every row that the bench feeds. Missed rows are printed and do not fail the
# target. A crossing whose run gives no result table does.

# name, process, vdda, vddd, temp, res and cap, description
CROSSINGS = [
    ("slow_cold", "ss", 1.62, 1.62, 0, "high", "slow and cold, 1.62 V"),
    ("fast_hot_low_supply", "ff", 1.62, 1.62, 70, "low", "fast and hot at 1.62 V"),
    ("fast_hot_vddd_low", "ff", 1.98, 1.62, 70, "low", "fast and hot, vdda 1.98 V, vddd 1.62 V"),
    ("fast_hot_vddd_high", "ff", 1.62, 1.98, 70, "low", "fast and hot, vdda 1.62 V, vddd 1.98 V"),
    ("slow_cold_vddd_low", "ss", 1.98, 1.62, 0, "high", "slow and cold, vdda 1.98 V, vddd 1.62 V"),
    ("slow_cold_vddd_high", "ss", 1.62, 1.98, 0, "high", "slow and cold, vdda 1.62 V, vddd 1.98 V"),
    ("slow_passives_low", "ss", 1.62, 1.62, 0, "low", "slow transistors, low res and cap, cold, 1.62 V"),
    ("fast_passives_high", "ff", 1.98, 1.98, 70, "high", "fast transistors, high res and cap, hot, 1.98 V"),
]


def config_text():
    # crossing names must not clash with the locked corners, so each gets a prefix
    lines = ['include = "signoff/logmap.toml"', "",
             "[[bench]]", 'name = "level_shift"', 'deck = "benches/level_shift.sp"', "",
             "[[bench]]", 'name = "cmp_shift"', 'deck = "benches/cmp_shift.sp"']
    for name, process, vdda, vddd, temp, passives, _ in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "x_{name}"', f'process = "{process}"', f"vdd = {vdda}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', f"params = {{vddd = {vddd}}}"]
    return "\n".join(lines) + "\n"


def simulate(name):
    # Mismatch samples are left out, so every bench runs once, without mismatch.
    folder = OUT / name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", f"x_{name}",
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (OUT / f"{name}.log").write_text(output)
    table = folder / "spec/table.md"
    return name, done.returncode, output if table.exists() else None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1),
                        help="crossings simulated side by side, one core each")
    parser.add_argument("--only", nargs="*", help="crossing names to run")
    arguments = parser.parse_args()
    names = [crossing[0] for crossing in CROSSINGS]
    for name in arguments.only or []:
        if name not in names:
            parser.error(f"no crossing {name}; choose from {', '.join(names)}")

    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config_text())
    validated = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT)
    if validated.returncode:
        sys.exit("crossings: the crossing configuration is not valid")

    failed = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for name, code, output in pool.map(simulate, arguments.only or names):
            description = next(crossing[6] for crossing in CROSSINGS if crossing[0] == name)
            print(f"## {name}: {description} (signoff sim exit {code})\n")
            if output is None or code not in (0, 1):
                failed.append(name)
                print(f"no result table; see build/crossings/{name}.log\n")
            else:
                print(output)

    if failed:
        sys.exit(f"crossings: no result for {', '.join(failed)}")


if __name__ == "__main__":
    main()
