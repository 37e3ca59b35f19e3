import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ratio_dc

REF = 0.5
AZ = 0.6
V_M = 0.068
V_N = 0.054
COUNT = len(ratio_dc.DIODES)


def levels(vd, gain=1e-6):
    """Levels and fixed-phase currents of a linear transconductor, I = gain (vp - vm)."""
    found = {"level_ref": REF, "level_az": AZ, "step_low": -V_M, "step_high": V_M, "step_ref": V_N,
             "current_low": gain * V_M, "current_ref": -gain * V_N, "current_shifted": gain * (vd - V_M)}
    found.update({f"level_in{index}": REF + vd for index in range(COUNT)})
    return found


def sweep(gain=1e-6, tail=0.15):
    """Second half of the same transconductor, vm on the high step above the auto-zero level."""
    vp = numpy.linspace(REF - 0.05, REF + 0.3, 1401)
    return vp, gain * (vp - (REF + V_M)), numpy.full_like(vp, tail)


def code_of(vd, gain=1e-6):
    return ratio_dc.codes(ratio_dc.second_half(levels(vd, gain), sweep(gain)))


class Codes(unittest.TestCase):
    def test_code_is_the_ratio_of_vd_to_the_step(self):
        self.assertTrue(numpy.allclose(code_of(V_N), 64.0, atol=1e-6))
        self.assertTrue(numpy.allclose(code_of(2 * V_N), 128.0, atol=1e-6))

    def test_gain_divides_out(self):
        self.assertTrue(numpy.allclose(code_of(0.1, 1e-6), code_of(0.1, 3e-6)))

    def test_sign_of_vd(self):
        self.assertTrue(numpy.allclose(code_of(-V_N / 2), -32.0, atol=1e-6))

    def test_second_half_uses_the_input_level(self):
        found = levels(0.1)
        found.update({f"level_in{index}": REF + 0.1 * index / COUNT for index in range(COUNT)})
        values = ratio_dc.codes(ratio_dc.second_half(found, sweep()))
        expected = 64 * numpy.arange(COUNT) * 0.1 / COUNT / V_N
        self.assertTrue(numpy.allclose(values, expected, atol=1e-6))

    def test_unsorted_sweep(self):
        vp, current, tail = sweep()
        found = ratio_dc.second_half(levels(V_N / 2), (vp[::-1], current[::-1], tail[::-1]))
        self.assertTrue(numpy.allclose(ratio_dc.codes(found), 32.0, atol=1e-6))

    def test_level_outside_the_sweep_fails(self):
        with self.assertRaises(ValueError):
            ratio_dc.second_half(levels(0.4), sweep())

    def test_wrong_sign_of_the_reference_fails(self):
        found = ratio_dc.second_half(levels(0.1), sweep())
        found["current_ref"] = -found["current_ref"]
        with self.assertRaises(ValueError):
            ratio_dc.codes(found)

    def test_shifted_code_follows_vd(self):
        self.assertAlmostEqual(ratio_dc.shifted_code(levels(V_N)), 64.0, places=6)

    def test_steps_are_reported(self):
        steps = ratio_dc.steps(levels(0.0))
        self.assertAlmostEqual(steps["V_M low"], V_M)
        self.assertAlmostEqual(steps["V_M high"], V_M)
        self.assertAlmostEqual(steps["V_N"], V_N)

    def test_missing_current_fails(self):
        found = ratio_dc.second_half(levels(0.0), sweep())
        del found["current_low"]
        with self.assertRaises(KeyError):
            ratio_dc.codes(found)


class Tail(unittest.TestCase):
    def test_full_scale_tail_is_taken_at_the_full_scale_level(self):
        vp, current, _ = sweep()
        found = levels(0.1)
        found[f"level_in{ratio_dc.FULL_SCALE}"] = REF + 0.2
        found = ratio_dc.second_half(found, (vp, current, 0.4 - vp))
        self.assertAlmostEqual(found["tail_high"], 0.4 - (REF + 0.2), places=6)

    def test_margin_in_thermal_voltages(self):
        millivolts, units = ratio_dc.tail_margin(0.1177, 0)
        self.assertAlmostEqual(millivolts, 117.7)
        self.assertAlmostEqual(units, 5.0, delta=0.01)
        self.assertAlmostEqual(ratio_dc.tail_margin(0.1177, 70)[1], 3.98, delta=0.01)

    def test_negative_tail_fails(self):
        with self.assertRaises(ValueError):
            ratio_dc.tail_margin(-0.01, 27)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        first = {("tt", 0): {"range": 1.0}, ("ss", 0): {"range": -3.0}}
        second = dict(reversed(list(first.items())))
        self.assertEqual(ratio_dc.worst(first, "range"), (("ss", 0), -3.0))
        self.assertEqual(ratio_dc.worst(second, "range"), (("ss", 0), -3.0))

    def test_least_in_both_orders(self):
        first = {("tt", 0): {"tail_ut": 9.0}, ("ss", 0): {"tail_ut": 4.5}}
        second = dict(reversed(list(first.items())))
        self.assertEqual(ratio_dc.least(first, "tail_ut"), (("ss", 0), 4.5))
        self.assertEqual(ratio_dc.least(second, "tail_ut"), (("ss", 0), 4.5))

    def test_no_cases_fail(self):
        with self.assertRaises(ValueError):
            ratio_dc.worst({}, "range")
        with self.assertRaises(ValueError):
            ratio_dc.least({}, "tail_ut")


class Parse(unittest.TestCase):
    def log(self):
        return "\n".join(f"{name} {value:.6e}" for name, value in levels(0.1).items()) + "\n"

    def test_log_is_read(self):
        found = ratio_dc.parse(self.log())
        self.assertAlmostEqual(found["step_ref"], V_N)

    def test_truncated_log_fails(self):
        text = self.log()
        with self.assertRaises(RuntimeError):
            ratio_dc.parse(text[:len(text) // 2])

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "high.txt"
            path.write_text("0.5 1e-9 0.5\n")
            with self.assertRaises(RuntimeError):
                ratio_dc.read_sweep(path)

    def test_deck_sets_gmin(self):
        text = ratio_dc.deck("ss", 0, ratio_dc.ROOT / "spice")
        self.assertIn(".options gmin=1e-15", text)
        self.assertIn(".temp 0", text)


class Fit(unittest.TestCase):
    def test_straight_line_fits(self):
        values = 40 * numpy.log(ratio_dc.CURRENTS) + 900
        self.assertLess(ratio_dc.fit_error(values), 1e-9)

    def test_one_code_off(self):
        values = 40 * numpy.log(ratio_dc.CURRENTS) + 900
        values[2] += 5
        self.assertAlmostEqual(ratio_dc.fit_error(values), 5 * 0.8, delta=1.5)
        self.assertGreater(ratio_dc.fit_error(values), 2.5)


if __name__ == "__main__":
    unittest.main()
