import bisect
import math
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model
from linearity import analyse, ideal_figures

LOW = math.log(350e-12)
HIGH = math.log(350e-9)
REFERENCE = math.log(250e-12)
LSB = math.log(1000) / 222
POINTS = 8001

# ideal converter: code = floor((ln I - ln 250 pA) / LSB), 10 at 350 pA and 232 at 350 nA
CODE_LOW = 10
CODE_HIGH = 232


def ideal():
    return [REFERENCE + k * LSB for k in range(1, 256)]


def sweep_codes(levels, grid, shift=0.0, noise=0.0, seed=1):
    generator = random.Random(seed)
    shifted = [level + shift * LSB for level in levels]
    return [bisect.bisect_right(shifted, x + (generator.gauss(0, noise * LSB) if noise else 0.0)) for x in grid]


def ramp(levels, points=POINTS, up_shift=0.0, down_shift=0.0, noise=0.0, down_levels=None):
    grid = [LOW + (HIGH - LOW) * i / (points - 1) for i in range(points)]
    up = sweep_codes(levels, grid, up_shift, noise, seed=1)
    down = sweep_codes(down_levels or levels, grid, down_shift, noise, seed=2)
    lines = [f"up {math.exp(x):.9e} {code}" for x, code in zip(grid, up)]
    lines += [f"down {math.exp(x):.9e} {code}" for x, code in reversed(list(zip(grid, down)))]
    return lines


def widen(levels, code, extra):
    # code k spans levels[k - 1] to levels[k]
    return [level + (extra * LSB if k > code else 0.0) for k, level in enumerate(levels, 1)]


class IdealConverter(unittest.TestCase):
    def test_flat(self):
        result = analyse(ramp(ideal()))
        self.assertLess(result["inl_lsb"], 0.05)
        self.assertLess(result["dnl_lsb"], 0.05)
        self.assertEqual(result["missing_codes"], 0)
        self.assertEqual((result["code_low"], result["code_high"]), (CODE_LOW, CODE_HIGH))
        self.assertEqual(result["conversions"], 2 * POINTS)
        self.assertAlmostEqual(result["lsb_ln"], LSB, delta=0.01 * LSB)

    def test_transitions_in_place(self):
        result = analyse(ramp(ideal()))
        for k in (CODE_LOW + 1, 100, CODE_HIGH):
            self.assertAlmostEqual(result["transition"][k], REFERENCE + k * LSB, delta=0.05 * LSB)

    def test_noise_averages_out(self):
        result = analyse(ramp(ideal(), noise=0.2))
        self.assertLess(result["inl_lsb"], 0.25)
        self.assertLess(result["dnl_lsb"], 0.3)
        self.assertEqual(result["missing_codes"], 0)


class Resolution(unittest.TestCase):
    # the DNL that the bench's own ramp leaves on an ideal converter, wherever its codes fall on the grid
    def test_bench_ramp(self):
        worst = max(ideal_figures(model.ramp(), reference=250e-12 * math.exp(shift * LSB))["dnl_lsb"]
                    for shift in (0.0, 0.25, 0.5, 0.75))
        self.assertLess(worst, 0.05)
        self.assertGreater(worst, 0.0)

    def test_coarse_ramp_misses_the_bound(self):
        self.assertGreater(ideal_figures(model.ramp(2000))["dnl_lsb"], 0.05)

    def test_ideal_codes(self):
        result = ideal_figures(model.ramp(1001))
        self.assertEqual((result["code_low"], result["code_high"]), (CODE_LOW, CODE_HIGH))
        self.assertAlmostEqual(result["lsb_ln"], LSB, delta=0.02 * LSB)


class Bow(unittest.TestCase):
    # a parabola through the first and last levels; after the least-squares
    # line its residual is +(n-1)(n-2)/6 at the ends and -(n^2-1)/12 at the centre
    def bowed(self, inl_at_ends):
        first, last = CODE_LOW + 1, CODE_HIGH
        count = last - first + 1
        middle, half = (first + last) / 2, (last - first) / 2
        scale = inl_at_ends * 6 / ((count - 1) * (count - 2))
        levels = ideal()
        for k in range(first, last + 1):
            levels[k - 1] += scale * ((k - middle) ** 2 - half ** 2) * LSB
        return levels, count, scale

    def test_two_lsb(self):
        levels, count, scale = self.bowed(2.0)
        result = analyse(ramp(levels))
        self.assertAlmostEqual(result["inl_lsb"], 2.0, delta=0.05)
        self.assertAlmostEqual(result["inl"][CODE_LOW + 1], 2.0, delta=0.05)
        self.assertAlmostEqual(result["inl"][CODE_HIGH], 2.0, delta=0.05)
        self.assertAlmostEqual(result["inl"][(CODE_LOW + 1 + CODE_HIGH) // 2], -scale * (count ** 2 - 1) / 12, delta=0.05)

    def test_sign_follows_bow(self):
        levels, _, _ = self.bowed(-2.0)
        result = analyse(ramp(levels))
        self.assertAlmostEqual(result["inl_lsb"], 2.0, delta=0.05)
        self.assertAlmostEqual(result["inl"][CODE_LOW + 1], -2.0, delta=0.05)


class Widths(unittest.TestCase):
    def test_double_width(self):
        result = analyse(ramp(widen(ideal(), 100, 1.0)))
        self.assertAlmostEqual(result["dnl"][100], 1.0, delta=0.05)
        self.assertAlmostEqual(result["dnl"][99], 0.0, delta=0.05)
        self.assertAlmostEqual(result["dnl"][101], 0.0, delta=0.05)
        self.assertAlmostEqual(result["dnl_lsb"], 1.0, delta=0.05)
        self.assertAlmostEqual(result["inl"][101] - result["inl"][100], 1.0, delta=0.05)
        self.assertEqual(result["missing_codes"], 0)

    def test_worst_in_either_order(self):
        for wide, narrow in ((60, 180), (180, 60)):
            levels = widen(widen(ideal(), wide, 1.0), narrow, -0.5)
            result = analyse(ramp(levels))
            self.assertAlmostEqual(result["dnl"][wide], 1.0, delta=0.05)
            self.assertAlmostEqual(result["dnl"][narrow], -0.5, delta=0.05)
            self.assertAlmostEqual(result["dnl_lsb"], 1.0, delta=0.05)

    def test_missing_code(self):
        result = analyse(ramp(widen(ideal(), 120, -1.0)))
        self.assertEqual(result["missing_codes"], 1)
        self.assertEqual(result["missing"], [120])
        self.assertAlmostEqual(result["dnl"][120], -1.0, delta=0.05)
        self.assertAlmostEqual(result["dnl_lsb"], 1.0, delta=0.05)


class Sweeps(unittest.TestCase):
    def test_hysteresis_cancels(self):
        result = analyse(ramp(ideal(), up_shift=0.7, down_shift=-0.7))
        self.assertLess(result["inl_lsb"], 0.05)
        self.assertLess(result["dnl_lsb"], 0.05)
        self.assertAlmostEqual(result["hysteresis_lsb"], 1.4, delta=0.05)

    def test_hysteresis_sign(self):
        result = analyse(ramp(ideal(), up_shift=-0.7, down_shift=0.7))
        self.assertAlmostEqual(result["hysteresis_lsb"], -1.4, delta=0.05)

    def test_unequal_end_codes_in_either_order(self):
        # the narrower span is judged, whichever sweep gives it
        shifted = [level - 0.9 * LSB for level in ideal()]
        for up, down in ((ideal(), shifted), (shifted, ideal())):
            result = analyse(ramp(up, down_levels=down))
            self.assertEqual((result["code_low"], result["code_high"]), (CODE_LOW + 1, CODE_HIGH))

    def test_down_sweep_first(self):
        lines = ramp(ideal())
        result = analyse(lines[POINTS:] + lines[:POINTS])
        self.assertLess(result["inl_lsb"], 0.05)


class Rejections(unittest.TestCase):
    def test_small_record_is_read(self):
        result = analyse(str(CASES / "linearity_good.txt"))
        self.assertEqual((result["code_low"], result["code_high"], result["conversions"]), (10, 232, 62))

    def test_bad_records(self):
        for name in ("unparsed", "code_range", "not_number", "one_sweep", "truncated", "not_uniform", "swapped"):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    analyse(str(CASES / f"linearity_{name}.txt"))

    def test_dropped_conversion(self):
        lines = ramp(ideal())
        with self.assertRaises(ValueError):
            analyse(lines[:4000] + lines[4001:])

    def test_interleaved_sweeps(self):
        lines = ramp(ideal())
        with self.assertRaises(ValueError):
            analyse(lines[:4000] + lines[POINTS:] + lines[4000:POINTS])

    def test_negative_current(self):
        lines = ramp(ideal())
        lines[10] = "up -1e-9 40"
        with self.assertRaises(ValueError):
            analyse(lines)

    def test_empty(self):
        with self.assertRaises(ValueError):
            analyse(["# nothing"])


class CommandLine(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "model" / "linearity.py"), *arguments],
                              capture_output=True, text=True)

    def test_prints_figures_and_table(self):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "record.txt"
            record.write_text("\n".join(ramp(widen(ideal(), 100, 1.0))) + "\n")
            table = Path(folder) / "table.csv"
            done = self.run_script(str(record), "--table", str(table))
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
            self.assertAlmostEqual(float(figures["dnl_lsb"]), 1.0, delta=0.05)
            self.assertEqual(figures["missing_codes"], "0")
            self.assertEqual(figures["conversions"], str(2 * POINTS))
            rows = table.read_text().splitlines()
            self.assertEqual(rows[0], "code,transition_ln_a,transition_a,inl_lsb,dnl_lsb")
            self.assertEqual(len(rows), 1 + int(figures["code_high"]) - int(figures["code_low"]))
            row = dict(zip(rows[0].split(","), next(r for r in rows if r.startswith("100,")).split(",")))
            self.assertAlmostEqual(float(row["dnl_lsb"]), 1.0, delta=0.05)

    def test_bad_record_exits_non_zero(self):
        done = self.run_script(str(CASES / "linearity_truncated.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("inl_lsb", done.stdout)

    def test_missing_file_exits_non_zero(self):
        done = self.run_script(str(CASES / "linearity_absent.txt"))
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
