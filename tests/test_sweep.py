import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import converter
import sweep


class Currents(unittest.TestCase):
    def test_ends_and_test_currents(self):
        points = sweep.currents()
        self.assertEqual(len(points), 25)
        self.assertAlmostEqual(points[0], 350e-12, places=18)
        self.assertAlmostEqual(points[-1], 350e-9, places=15)
        for index, amps in ((6, 1.97e-9), (12, 11.1e-9), (18, 62.2e-9)):
            self.assertLess(abs(points[index] / amps - 1), 0.005)

    def test_even_in_log(self):
        points = sweep.currents()
        ratios = [later / earlier for earlier, later in zip(points, points[1:])]
        for ratio in ratios:
            self.assertAlmostEqual(math.log(ratio), math.log(1000) / 24, places=12)

    def test_shares_take_every_current_once(self):
        shares = sweep.shares()
        self.assertEqual(sorted(index for share in shares for index in share), list(range(25)))
        self.assertEqual(shares[0][:3], [0, 3, 6])


class Schedule(unittest.TestCase):
    def test_known_times(self):
        steps, reads = sweep.schedule([1e-9, 2e-9, 3e-9])
        self.assertEqual([amps for _, amps in steps], [2e-9, 3e-9])
        self.assertAlmostEqual(steps[0][0], converter.edge(1411 + 3), places=12)
        self.assertAlmostEqual(steps[1][0], converter.edge(1923 + 3), places=12)
        self.assertEqual([at for _, at in reads],
                         [converter.read_time(2), converter.read_time(3), converter.read_time(4)])

    def test_each_code_saw_its_current_for_a_whole_frame(self):
        steps, reads = sweep.schedule([1e-9, 2e-9, 3e-9, 4e-9])
        for (step, _), (_, read) in zip(steps, reads[1:]):
            self.assertGreaterEqual(read - step, converter.FRAME_CLOCKS * converter.CLOCK)
        for (_, read), (step, _) in zip(reads[1:], steps[1:]):
            # the next step comes after the code loads and before the frame that it feeds
            self.assertLess(read - step, 0.5 * converter.FRAME_CLOCKS * converter.CLOCK)


def ideal_rows(offset=10.0, slope=34.0):
    return [(amps, round(offset + slope * math.log(amps / 350e-12)), 0) for amps in sweep.currents()]


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="logmap_sweep_test_"))
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "typical").mkdir()
        sweep.write_rows(self.folder / "typical" / sweep.CSV, "typical", ideal_rows())

    def model_file(self, shift=0, drop=None):
        lines = [f"{amps:.6g} {code + shift}" for index, (amps, code, _) in enumerate(ideal_rows()) if index != drop]
        path = self.folder / "model.txt"
        path.write_text("# current code\n" + "\n".join(lines) + "\n")
        return path

    def test_round_trip(self):
        corner, rows = sweep.read_rows(self.folder / "typical" / sweep.CSV)
        self.assertEqual(corner, "typical")
        self.assertEqual([code for _, code, _ in rows], [code for _, code, _ in ideal_rows()])

    def test_ideal_codes_fit(self):
        worst, rms, step = sweep.fit(ideal_rows())
        self.assertLessEqual(worst, 0.5)
        self.assertLessEqual(rms, 0.5)
        self.assertGreaterEqual(step, 9)

    def test_missing_model_is_said(self):
        text = sweep.record(self.folder, {})
        self.assertIn("No model codes were given for typical", text)

    def test_model_difference(self):
        text = sweep.record(self.folder, {"typical": self.model_file(shift=2)})
        self.assertIn("largest difference 2 LSB", text)
        self.assertIn("+2", text)
        self.assertNotIn("No model codes", text)

    def test_model_with_a_missing_current_is_refused(self):
        with self.assertRaises(ValueError):
            sweep.record(self.folder, {"typical": self.model_file(drop=7)})

    def test_garbled_model_is_refused(self):
        path = self.model_file()
        path.write_text(path.read_text().replace("\n", " x\n", 3))
        with self.assertRaises(ValueError):
            sweep.record(self.folder, {"typical": path})

    def test_model_for_a_corner_not_run_is_refused(self):
        with self.assertRaises(ValueError):
            sweep.record(self.folder, {"fast_hot": self.model_file()})

    def test_short_or_absent_table_is_refused(self):
        path = self.folder / "typical" / sweep.CSV
        path.write_text("\n".join(path.read_text().splitlines()[:10]) + "\n")
        with self.assertRaises(ValueError):
            sweep.record(self.folder, {})
        path.unlink()
        with self.assertRaises(ValueError):
            sweep.record(self.folder, {})


if __name__ == "__main__":
    unittest.main()
