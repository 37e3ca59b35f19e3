import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ratio_dc

AZ = 0.6
V_M = 0.068
V_N = 0.054


def levels(vd):
    found = {"level_ref": 0.5, "level_az": AZ, "plate_zero": 0.45, "plate_low": 0.45 - V_M,
             "plate_high": 0.45 + V_M, "plate_ref": 0.45 + V_N}
    found.update({f"level_in{index}": 0.5 + vd for index in range(len(ratio_dc.CURRENTS))})
    return found


def linear(gain=1e-6):
    vm = numpy.linspace(AZ - 0.3, AZ + 0.3, 1201)
    return vm, -gain * (vm - AZ)


class Codes(unittest.TestCase):
    def test_code_is_the_ratio_of_vd_to_the_step(self):
        values, _ = ratio_dc.codes(levels(V_N), *linear())
        self.assertTrue(numpy.allclose(values, 64.0, atol=1e-6))

    def test_gain_divides_out(self):
        first, _ = ratio_dc.codes(levels(0.1), *linear(1e-6))
        second, _ = ratio_dc.codes(levels(0.1), *linear(3e-6))
        self.assertTrue(numpy.allclose(first, second))

    def test_sign_of_vd(self):
        values, _ = ratio_dc.codes(levels(-0.027), *linear())
        self.assertTrue(numpy.allclose(values, -32.0, atol=1e-6))

    def test_unsorted_curve(self):
        vm, current = linear()
        values, _ = ratio_dc.codes(levels(0.027), vm[::-1], current[::-1])
        self.assertTrue(numpy.allclose(values, 32.0, atol=1e-6))

    def test_steps_are_reported(self):
        _, steps = ratio_dc.codes(levels(0.0), *linear())
        self.assertAlmostEqual(steps["V_M low"], V_M)
        self.assertAlmostEqual(steps["V_M high"], V_M)
        self.assertAlmostEqual(steps["V_N"], V_N)

    def test_missing_level_fails(self):
        broken = levels(0.0)
        del broken["plate_ref"]
        with self.assertRaises(KeyError):
            ratio_dc.codes(broken, *linear())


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
