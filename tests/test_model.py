import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import converter
import model

CASES = ROOT / "tests/cases"
IDEAL = CASES / "model_parameters_ideal.txt"
TYPICAL = CASES / "model_parameters_typical.txt"
SETTING = {"vdd": 1.8, "vddd": 1.8}


class Echoed(unittest.TestCase):
    def test_values(self):
        log = "level vaz 0.5297\nlevel vref 5.18e-01\nother x 1\n"
        self.assertEqual(model.echoed(log, "level"), {"vaz": 0.5297, "vref": 0.518})

    def test_twice_printed_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.echoed("level vaz 0.5\nlevel vaz 0.6\n", "level")

    def test_missing_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.require({"vaz": 0.5}, ["vaz", "vref"], "static bench")

    def test_garbled_value_is_not_read(self):
        self.assertEqual(model.echoed("level vaz nan\n", "level"), {})


class ClockMeans(unittest.TestCase):
    def test_ramp(self):
        time = numpy.arange(0, 4 * model.CLOCK + 1e-9, model.CLOCK / 50)
        means = model.clock_means(time, time / model.CLOCK, 0.0, 3)
        for clock, mean in enumerate(means):
            self.assertAlmostEqual(mean, clock + 0.5, places=6)

    def test_sparse_waveform_is_refused(self):
        time = numpy.array([0.0, model.CLOCK])
        with self.assertRaises(model.ModelError):
            model.clock_means(time, time, 0.0, 1)


class Lag(unittest.TestCase):
    def wave(self, tau):
        """A first-order lag behind a linear curve, with steps at the three phase starts."""
        start, end = model.frame_step(-1, 500), model.frame_step(0, 2 * model.HALF + 10)
        time = numpy.arange(start, end, model.CLOCK / 2000)
        target = numpy.zeros_like(time)
        for phase, (first, volts) in {"low": (0, 0.07), "high": (model.HALF, -0.07), "ref": (2 * model.HALF, -0.05)}.items():
            target[time >= model.frame_step(0, first)] = volts * 2e-7
        current = numpy.zeros_like(time)
        for index in range(1, len(time)):
            step = time[index] - time[index - 1]
            current[index] = target[index] + (current[index - 1] - target[index]) * math.exp(-step / tau)
        tables = {"low_first": [0.07] * 64, "high_first": [-0.07] * 64, "ref_first": [-0.05] * 255}
        return {"time": time, "current": current}, tables

    def test_known_lag(self):
        for tau in (0.5e-6, 1.5e-6):
            wave, tables = self.wave(tau)
            self.assertAlmostEqual(model.lag(wave, tables, lambda volts: 2e-7 * volts) / tau, 1.0, delta=0.03)

    def test_no_lag(self):
        wave, tables = self.wave(1e-12)
        self.assertLess(abs(model.lag(wave, tables, lambda volts: 2e-7 * volts)), 1e-8)

    def test_lag_beyond_a_clock_is_refused(self):
        wave, tables = self.wave(8e-6)
        with self.assertRaises(model.ModelError):
            model.lag(wave, tables, lambda volts: 2e-7 * volts)


class ComparatorDelays(unittest.TestCase):
    def log(self, delays):
        lines = []
        for frame, delay in enumerate(delays):
            crossing = model.frame_step(frame, 2 * model.HALF) + 2 * model.HALF * model.CLOCK
            lines.append(f"trip_{frame}              =  {crossing + delay:.9e}")
        return "\n".join(lines) + "\n"

    def test_known_delays(self):
        found = model.comparator_delays(self.log([6e-6, 5e-6]), [1, 2])
        self.assertAlmostEqual(found[0], 6e-6, delta=1e-12)
        self.assertAlmostEqual(found[1], 5e-6, delta=1e-12)

    def test_trip_before_the_crossing_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.comparator_delays(self.log([6e-6, -1e-6]), [1, 2])

    def test_missing_trip_is_refused(self):
        with self.assertRaises(converter.RunError):
            model.comparator_delays(self.log([6e-6]), [1, 2])


class Ramp(unittest.TestCase):
    def test_sweeps(self):
        points = model.ramp(101)
        up = [amps for direction, amps in points if direction == "up"]
        down = [amps for direction, amps in points if direction == "down"]
        self.assertEqual([direction for direction, _ in points], ["up"] * 101 + ["down"] * 101)
        self.assertAlmostEqual(up[0], 350e-12, delta=1e-18)
        self.assertAlmostEqual(up[-1], 350e-9, delta=1e-15)
        self.assertEqual(down, up[::-1])
        steps = numpy.diff(numpy.log(up))
        self.assertLess(numpy.ptp(steps), 1e-9)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH")
class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.vvp = model.compile_model(cls.folder, SETTING)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def first_codes(self, parameters, currents):
        lines = model.simulate(self.vvp, parameters, [("first", amps) for amps in currents], self.folder / "first.txt",
                               first=True)
        return [int(line[2]) for line in lines]

    def test_ideal_converter(self):
        # code = floor(64 V_d / V_N + delay / clock) with V_d = 26 mV ln(I / 250 pA) and V_N = 50 mV
        currents = [1e-9, 3e-9, 10e-9, 100e-9]
        expected = [math.floor(64 * 0.026 * math.log(amps / 250e-12) / 0.05 + 3.2e-6 / model.CLOCK) for amps in currents]
        self.assertEqual(expected, [46, 83, 123, 199])
        self.assertEqual(self.first_codes(IDEAL, currents), expected)

    def test_typical_codes(self):
        # the model's first codes that the bench printed with this file
        self.assertEqual(self.first_codes(TYPICAL, model.CURRENTS), [12, 69, 127, 184, 235])

    def edited(self, change):
        path = self.folder / "edited.txt"
        path.write_text(change(IDEAL.read_text()))
        return path

    def refused(self, parameters):
        with self.assertRaises(model.ModelError):
            self.first_codes(parameters, [10e-9])

    def test_missing_file_is_refused(self):
        self.refused(self.folder / "absent.txt")

    def test_garbled_value_is_refused(self):
        self.refused(self.edited(lambda text: text.replace("c_integrate 20e-12", "c_integrate twenty")))

    def test_missing_parameter_is_refused(self):
        self.refused(self.edited(lambda text: text.replace("tau_gm 0\n", "")))

    def test_repeated_parameter_is_refused(self):
        self.refused(self.edited(lambda text: text + "vaz 0.5\n"))

    def test_short_table_is_refused(self):
        self.refused(self.edited(lambda text: text.replace("hold_first 2 0 0", "hold_first 1 0")))

    def test_unknown_parameter_is_refused(self):
        self.refused(self.edited(lambda text: text + "gain 2\n"))


if __name__ == "__main__":
    unittest.main()
