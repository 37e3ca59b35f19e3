import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures

CURRENTS = [350e-12, 1.97e-9, 11.1e-9, 62.2e-9, 350e-9]


def ideal_codes(offset, per_decade):
    return [offset + per_decade * math.log10(current / CURRENTS[0]) for current in CURRENTS]


class MinStep(unittest.TestCase):
    def test_rising_codes(self):
        self.assertEqual(figures.min_step([11, 69, 127, 185, 243]), 58)

    def test_smallest_step_wins_in_either_place(self):
        self.assertEqual(figures.min_step([10, 12, 40, 90]), 2)
        self.assertEqual(figures.min_step([10, 60, 62, 90]), 2)

    def test_falling_codes_give_a_negative_step(self):
        self.assertEqual(figures.min_step([243, 185, 127, 69, 11]), -58)

    def test_one_code_is_refused(self):
        with self.assertRaises(ValueError):
            figures.min_step([11])


class FitError(unittest.TestCase):
    def test_exact_logarithm_fits(self):
        self.assertAlmostEqual(figures.fit_error(CURRENTS, ideal_codes(11, 77.3)), 0, places=9)

    def test_known_bow(self):
        # a middle code 3 high on a straight line: the least-squares line takes 3/5 of it
        codes = ideal_codes(11, 77.3)
        codes[2] += 3
        self.assertAlmostEqual(figures.fit_error(CURRENTS, codes), 3 * 4 / 5, places=3)

    def test_error_at_either_end(self):
        first = ideal_codes(11, 77.3)
        first[0] += 4
        last = ideal_codes(11, 77.3)
        last[-1] += 4
        self.assertAlmostEqual(figures.fit_error(CURRENTS, first), figures.fit_error(CURRENTS, last), places=3)
        # an end point has leverage 3/5 on five evenly spaced points
        self.assertAlmostEqual(figures.fit_error(CURRENTS, first), 4 * 2 / 5, places=3)

    def test_gain_does_not_count(self):
        self.assertAlmostEqual(figures.fit_error(CURRENTS, ideal_codes(0, 40)), 0, places=9)

    def test_missing_code_is_refused(self):
        with self.assertRaises(ValueError):
            figures.fit_error(CURRENTS, [11, 69, 127, 185])

    def test_zero_current_is_refused(self):
        with self.assertRaises(ValueError):
            figures.fit_error([0, *CURRENTS[1:]], [11, 69, 127, 185, 243])


class FitRms(unittest.TestCase):
    def test_known_bow(self):
        # residuals 2.4 at the middle and -0.6 at the other four
        codes = ideal_codes(11, 77.3)
        codes[2] += 3
        self.assertAlmostEqual(figures.fit_rms(CURRENTS, codes), 1.2, places=6)

    def test_exact_logarithm_fits(self):
        self.assertAlmostEqual(figures.fit_rms(CURRENTS, ideal_codes(11, 77.3)), 0, places=9)

    def test_missing_code_is_refused(self):
        with self.assertRaises(ValueError):
            figures.fit_rms(CURRENTS, [11, 69, 127, 185])


class WorstDistance(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(figures.worst_distance([(10, 11), (200, 197)]), 3)
        self.assertEqual(figures.worst_distance([(197, 200), (11, 10)]), 3)

    def test_empty_is_refused(self):
        with self.assertRaises(ValueError):
            figures.worst_distance([])


if __name__ == "__main__":
    unittest.main()
