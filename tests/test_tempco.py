import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter
import tempco


class MidscaleDrift(unittest.TestCase):
    def test_known_drift(self):
        self.assertEqual(tempco.midscale_drift(121, 124), 3)

    def test_both_orders(self):
        self.assertEqual(tempco.midscale_drift(124, 121), 3)
        self.assertEqual(tempco.midscale_drift(0, 255), 255)

    def test_garbled_codes_are_refused(self):
        for cold, hot in [(None, 121), ("121", 124), (121.0, 124), (-1, 3), (121, 256), (True, 121)]:
            with self.assertRaises(ValueError):
                tempco.midscale_drift(cold, hot)


class FullscaleDrift(unittest.TestCase):
    def test_known_drift(self):
        # 3 codes over a mean of 241.5, across 70 C
        self.assertAlmostEqual(tempco.fullscale_ppm_per_c(240, 243), 177.46, places=2)

    def test_both_orders(self):
        self.assertAlmostEqual(tempco.fullscale_ppm_per_c(243, 240), 177.46, places=2)

    def test_span_scales_the_figure(self):
        self.assertAlmostEqual(tempco.fullscale_ppm_per_c(240, 243, span=35), 354.92, places=2)

    def test_no_drift(self):
        self.assertEqual(tempco.fullscale_ppm_per_c(243, 243), 0)

    def test_garbled_input_is_refused(self):
        for cold, hot, span in [(0, 0, 70), (240, 243, 0), (240, None, 70), (240, "243", 70), (240, 300, 70)]:
            with self.assertRaises(ValueError):
                tempco.fullscale_ppm_per_c(cold, hot, span=span)


class Frames(unittest.TestCase):
    def test_the_second_current_is_read_in_the_frame_after_its_step(self):
        steps, reads = tempco.schedule()
        self.assertEqual(list(tempco.CURRENTS), ["11n1", "350n"])
        # measure names that ngspice takes, which cannot begin with a digit
        self.assertTrue(all(name[0].isalpha() for name, _ in reads))
        self.assertEqual([amps for _, amps in steps], [350e-9])
        (step_at, _), = steps
        first, second = (at for _, at in reads)
        # the step comes after the first code loads and before the second frame starts
        self.assertGreater(step_at, converter.edge(converter.code_clock(1)))
        self.assertLess(step_at, converter.edge(converter.frame_start(2)))
        self.assertAlmostEqual(first, converter.read_time(1), places=12)
        self.assertAlmostEqual(second, converter.read_time(2), places=12)
        self.assertLess(converter.edge(converter.code_clock(2)), second)


if __name__ == "__main__":
    unittest.main()
