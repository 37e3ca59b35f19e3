import math
import re
import shutil
import subprocess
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
# the model's codes at the five currents that the bench printed with the typical file
TYPICAL_CODES = [10, 68, 126, 182, 240]
TRIP_FAULT = ROOT / "tests/faults/model_trip_in_every_phase.patch"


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


def phase_wave(first, steady, marker=None):
    """vp and vm over power-up and two frames, each phase at its own level; marker adds one
    clock of -10 mV on vm at (frame, step)."""
    # samples fall between the phase edges, so that every clock's mean is exact
    time = numpy.arange(model.CLOCK / 40, model.frame_step(2, 0), model.CLOCK / 20)
    vp, vm = numpy.zeros_like(time), numpy.zeros_like(time)
    for frame, levels in ((0, first), (1, steady)):
        for phase, start, stop in (("low", 0, model.HALF), ("high", model.HALF, 2 * model.HALF),
                                   ("ref", 2 * model.HALF, 2 * model.HALF + 255)):
            inside = (time >= model.frame_step(frame, start)) & (time < model.frame_step(frame, stop))
            vp[inside] += levels[phase][0]
            vm[inside] += levels[phase][1]
    if marker:
        begin = model.frame_step(*marker)
        vm[(time >= begin) & (time < begin + model.CLOCK)] -= 0.01
    return {"time": time, "vp": vp, "vm": vm}


FIRST = {"low": (0.0, -0.07), "high": (0.02, 0.07), "ref": (0.0, 0.05)}
STEADY = {"low": (0.0, -0.06), "high": (0.03, 0.075), "ref": (0.0, 0.045)}


class Delivered(unittest.TestCase):
    def test_known_levels(self):
        tables = model.delivered(phase_wave(FIRST, STEADY))
        self.assertEqual([len(tables[f"{phase}_first"]) for phase in ("hold", "low", "high", "ref")], [2, 64, 64, 255])
        for name, levels in (("first", FIRST), ("steady", STEADY)):
            for phase in ("low", "high", "ref"):
                vp, vm = levels[phase]
                numpy.testing.assert_allclose(tables[f"{phase}_{name}"][1:-1], vp - vm, atol=1e-6)
        numpy.testing.assert_allclose(tables["hold_first"] + tables["hold_steady"], [0.0] * 4, atol=1e-6)

    def test_one_clock_is_placed(self):
        tables = model.delivered(phase_wave(FIRST, STEADY, marker=(0, 5)))
        low = numpy.array(tables["low_first"])
        self.assertAlmostEqual(low[5], 0.08, delta=1e-6)
        self.assertAlmostEqual(low[4], 0.07, delta=1e-6)
        self.assertAlmostEqual(low[6], 0.07, delta=1e-6)
        numpy.testing.assert_allclose(tables["low_steady"][1:-1], 0.06, atol=1e-6)

    def test_marker_in_the_steady_frame(self):
        tables = model.delivered(phase_wave(FIRST, STEADY, marker=(1, 2 * model.HALF + 100)))
        self.assertAlmostEqual(tables["ref_steady"][100], -0.035, delta=1e-6)
        self.assertAlmostEqual(tables["ref_first"][100], -0.05, delta=1e-6)

    def test_level_at_autozero_is_taken_off(self):
        wave = phase_wave(FIRST, STEADY)
        wave["vp"] = wave["vp"] + 0.3
        wave["vm"] = wave["vm"] - 0.2
        tables = model.delivered(wave)
        self.assertAlmostEqual(tables["high_first"][10], -0.05, delta=1e-6)


def ideal_diode(amps):
    return 0.026 * numpy.log(numpy.asarray(amps) / 1e-15)


CAPACITANCE = {"iin_vp_ref": 1.0e-12, "iref_vp_ref": 1.05e-12, "iin_vp_in": 1.05e-12, "iref_vp_in": 1.0e-12,
               "integrate": 20e-12, "autozero": 4e-12}


class Mux(unittest.TestCase):
    def time(self):
        return numpy.arange(model.CLOCK / 40, model.frame_step(2, 0), model.CLOCK / 20)

    def test_no_charge_sharing(self):
        capacitance = dict(CAPACITANCE, iin_vp_in=CAPACITANCE["iin_vp_ref"])
        wave, vd = model.mux_wave(self.time(), ideal_diode(model.VBE_CURRENTS), capacitance, 350e-9)
        self.assertAlmostEqual(vd, 0.026 * math.log(1400), delta=1e-6)
        tables = model.delivered(wave)
        numpy.testing.assert_allclose(tables["high_first"], vd, atol=1e-9)
        numpy.testing.assert_allclose(tables["ref_first"], 0.0, atol=1e-9)

    def test_reference_node_is_lifted_after_the_input_half(self):
        wave, vd = model.mux_wave(self.time(), ideal_diode(model.VBE_CURRENTS), CAPACITANCE, 350e-9)
        tables = model.delivered(wave)
        share = 0.05 / 1.05 * vd
        self.assertAlmostEqual(tables["ref_first"][0] / share, 1.0, delta=0.1)
        self.assertGreater(tables["ref_first"][0], tables["ref_first"][40])
        self.assertGreater(tables["ref_first"][40], 0)

    def test_equal_currents_leave_the_tables(self):
        wave = phase_wave(FIRST, STEADY)
        tables = model.residual(wave, ideal_diode(model.VBE_CURRENTS), CAPACITANCE, model.I_REF)
        self.assertEqual(tables, model.delivered(wave))


STATIC_LOG = "\n".join(
    ["level vaz 0.53", "level vref 0.5", "level vm_az 0.531"]
    + [f"level {kind}_{plate} {value}" for kind in ("plate", "lad")
       for plate, value in (("zero", 0.9), ("low", 0.83), ("high", 0.97), ("ref", 0.95))]
    + [f"vbe {index} {0.4 + 0.004 * index:.4f}" for index in range(len(model.VBE_CURRENTS))]
    + [f"capacitance {name} {value}" for name, value in CAPACITANCE.items()]) + "\n"


class ReadStatic(unittest.TestCase):
    def test_known_log(self):
        levels, vbe, capacitance = model.read_static(STATIC_LOG)
        self.assertEqual(levels["vaz"], 0.53)
        self.assertEqual(levels["plate_low"], 0.83)
        self.assertAlmostEqual(vbe[10], 0.44, delta=1e-9)
        self.assertEqual(len(vbe), len(model.VBE_CURRENTS))
        self.assertEqual(capacitance["iref_vp_in"], 1.0e-12)
        self.assertEqual(capacitance["iin_vp_in"], 1.05e-12)

    def test_falling_diode_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.read_static(STATIC_LOG.replace("vbe 3 0.4120", "vbe 3 0.3000"))

    def test_missing_level_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.read_static(STATIC_LOG.replace("level vref 0.5\n", ""))


class ReadCurve(unittest.TestCase):
    def test_u_and_orientation(self):
        vaz, vdd = 0.53, 1.8
        with tempfile.TemporaryDirectory() as folder:
            for index, swing in enumerate(model.swing_levels(vaz, vdd)):
                vm = numpy.arange(0.2, 0.8, model.SWEEP_STEP)
                current = 2e-7 * (0.55 - vm)
                rows = numpy.column_stack([vm, vm, numpy.full_like(vm, vaz + swing), current])
                numpy.savetxt(Path(folder) / f"curve_{index}.txt", rows, header="v-sweep v(vm) v(vo1) i(vvo1)",
                              comments="")
            common, curves = model.read_curve(folder, "common level 0.02\n", vaz, vdd)
        self.assertEqual(common, 0.02)
        u, current = curves[0]
        self.assertTrue(numpy.all(numpy.diff(u) > 0))
        # u = vp - vm against their auto-zero levels: vm = 0.55 is u = 0.02 + 0.53 - 0.55 = 0
        self.assertAlmostEqual(float(numpy.interp(0.0, u, current)), 0.0, delta=1e-12)
        self.assertGreater(current[-1], 0)
        # the table is on the model's grid, the sweep's points with one between each two
        self.assertEqual(len(u), 2 * len(numpy.arange(0.2, 0.8, model.SWEEP_STEP)) - 1)
        self.assertLess(numpy.ptp(numpy.diff(u)), 1e-9)
        self.assertAlmostEqual(float(numpy.mean(numpy.diff(u))), model.CURVE_STEP, places=9)

    def write_levels(self, folder, indices, vaz=0.53, vdd=1.8):
        levels = model.swing_levels(vaz, vdd)
        for index in indices:
            vm = numpy.arange(0.2, 0.8, model.SWEEP_STEP)
            rows = numpy.column_stack([vm, vm, numpy.full_like(vm, vaz + levels[index]), (index + 1) * 1e-9 * (0.55 - vm)])
            numpy.savetxt(Path(folder) / f"curve_{index}.txt", rows, header="v-sweep v(vm) v(vo1) i(vvo1)", comments="")

    def test_parts_read_as_one(self):
        count = len(model.swing_levels(0.53, 1.8))
        with tempfile.TemporaryDirectory() as whole, tempfile.TemporaryDirectory() as first, \
                tempfile.TemporaryDirectory() as second:
            self.write_levels(whole, range(count))
            self.write_levels(first, range(0, count, 2))
            self.write_levels(second, range(1, count, 2))
            common, curves = model.read_curve(whole, "common level 0.02\n", 0.53, 1.8)
            # given in the other order, as a pool may hand them back
            parted, parts = model.read_curve_parts([(second, "common level 0.02\n"), (first, "common level 0.02\n")],
                                                   0.53, 1.8)
        self.assertEqual(common, parted)
        self.assertEqual(len(parts), count)
        for (u, current), (u_part, current_part) in zip(curves, parts):
            self.assertTrue(numpy.array_equal(u, u_part) and numpy.array_equal(current, current_part))
        # the levels keep their own currents, so a swapped level would show
        self.assertAlmostEqual(parts[3][1][0] / parts[0][1][0], 4.0)

    def test_parts_that_disagree_are_refused(self):
        count = len(model.swing_levels(0.53, 1.8))
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            self.write_levels(first, range(count - 1))
            self.write_levels(second, [count - 1])
            with self.assertRaises(model.ModelError):
                model.read_curve_parts([(first, "common level 0.02\n"), (second, "common level 0.03\n")], 0.53, 1.8)
            with self.assertRaises(model.ModelError):
                model.read_curve_parts([(first, "common level 0.02\n")], 0.53, 1.8)
            self.write_levels(second, [0])
            with self.assertRaises(model.ModelError):
                model.read_curve_parts([(first, "common level 0.02\n"), (second, "common level 0.02\n")], 0.53, 1.8)

    def test_deck_sweeps_only_its_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* typical\n.temp 27\n")
            setting = {"vdd": 1.8, "vddd": 1.8, "temp": 27, "header": header, "netlist": Path(folder) / "cells.spice"}
            whole = model.curve_deck(setting, 0.53, 250e-12)
            part = model.curve_deck(setting, 0.53, 250e-12, [2, 5])
        self.assertEqual(whole.count("dc vvm"), len(model.swing_levels(0.53, 1.8)))
        self.assertEqual(part.count("dc vvm"), 2)
        self.assertIn("wrdata curve_2.txt", part)
        self.assertIn("wrdata curve_5.txt", part)
        self.assertNotIn("wrdata curve_0.txt", part)

    def test_wrong_level_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            for index in range(len(model.swing_levels(0.53, 1.8))):
                rows = numpy.column_stack([numpy.arange(3.0)] * 3 + [numpy.zeros(3)])
                numpy.savetxt(Path(folder) / f"curve_{index}.txt", rows, header="a b c d", comments="")
            with self.assertRaises(model.ModelError):
                model.read_curve(folder, "common level 0\n", 0.53, 1.8)


class InputRange(unittest.TestCase):
    def test_auto_zero_from_the_top_of_the_table_stays_in_it(self):
        # vo1 at its top level, 1.8 - 0.2 - 0.53 = 1.07 V above vaz, gives u = -1.07 V in auto-zero
        self.assertAlmostEqual(model.u_low(0.53, 1.8), -1.07 - 0.05, places=9)
        self.assertAlmostEqual(model.u_low(0.45, 1.62), -(1.62 - 0.2 - 0.45) - 0.05, places=9)

    def test_never_above_the_fixed_low_end(self):
        # the low end of -0.35 V that integration needs stays at every corner's vaz
        for vaz, vdd in [(0.417, 1.98), (0.53, 1.8), (0.6, 1.62)]:
            self.assertLessEqual(model.u_low(vaz, vdd), model.U_LOW)

    def test_deck_sweeps_to_the_low_end(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".temp 27\n")
            setting = {"vdd": 1.8, "vddd": 1.8, "header": header, "netlist": Path(folder) / "cells.spice",
                       "temp": 27.0, "folder": Path(folder)}
            deck = model.curve_deck(setting, 0.53, 1e-9)
        # vm from vaz + common - (vaz + 0.05) up by the extent, so u from vaz + 0.05 down
        extent = float(re.search(r"let high = low \+ (\S+)", deck).group(1)) - model.SWEEP_STEP / 2
        self.assertIn("$common - (0.580000)", deck)
        self.assertIn(f"dc vvm $&low $&high {model.SWEEP_STEP:g}", deck)
        lowest = 0.58 - extent
        self.assertLessEqual(lowest, model.u_low(0.53, 1.8) + 1e-9)
        self.assertGreater(lowest, model.u_low(0.53, 1.8) - model.SWEEP_STEP)
        self.assertAlmostEqual(extent / model.SWEEP_STEP, round(extent / model.SWEEP_STEP), places=6)


class Midpoints(unittest.TestCase):
    def test_quadratic_is_exact(self):
        u = -0.3 + model.SWEEP_STEP * numpy.arange(40)
        current = 1e-8 + 2e-7 * u - 3e-7 * u ** 2
        table_u, table_current = model.midpoints(u, current)
        self.assertEqual(len(table_u), 79)
        self.assertTrue(numpy.allclose(numpy.diff(table_u), model.CURVE_STEP, rtol=0, atol=1e-12))
        self.assertTrue(numpy.array_equal(table_current[0::2], current))
        exact = 1e-8 + 2e-7 * table_u - 3e-7 * table_u ** 2
        self.assertLess(numpy.max(numpy.abs(table_current - exact)), 1e-20)

    def test_bend_is_not_drawn_straight(self):
        # tanh on the sweep's grid: the cubic midpoint is ten times nearer than a straight line's
        u = -0.2 + model.SWEEP_STEP * numpy.arange(51)
        table_u, table_current = model.midpoints(u, 6e-8 * numpy.tanh(u / 0.07))
        exact = 6e-8 * numpy.tanh(table_u / 0.07)
        straight = numpy.interp(table_u, u, 6e-8 * numpy.tanh(u / 0.07))
        cubic_error = numpy.max(numpy.abs(table_current - exact)[2:-2])
        self.assertLess(cubic_error * 10, numpy.max(numpy.abs(straight - exact)))

    def test_off_grid_sweep_is_refused(self):
        u = -0.3 + model.CURVE_STEP * numpy.arange(40)
        with self.assertRaises(model.ModelError):
            model.midpoints(u, u)
        uneven = -0.3 + model.SWEEP_STEP * numpy.arange(40)
        uneven[20:] += 0.001
        with self.assertRaises(model.ModelError):
            model.midpoints(uneven, uneven)
        with self.assertRaises(model.ModelError):
            model.midpoints(uneven[:2], uneven[:2])


class SwingLevels(unittest.TestCase):
    def test_ends(self):
        levels = model.swing_levels(0.53, 1.62)
        self.assertAlmostEqual(levels[0], -0.53)
        self.assertAlmostEqual(levels[-1], 1.62 - 0.2 - 0.53)
        self.assertTrue(all(b > a for a, b in zip(levels, levels[1:])))

    def test_low_vaz_keeps_the_table_in_order(self):
        # at fast, 70 C vaz sits near 0.42 V, above the lowest fixed level of -0.45 V
        levels = model.swing_levels(0.417, 1.98)
        self.assertAlmostEqual(levels[0], -0.417)
        self.assertAlmostEqual(levels[1], -0.25)
        self.assertIn(0.0, levels)
        self.assertTrue(all(b > a for a, b in zip(levels, levels[1:])))

    def test_no_room_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.swing_levels(0.8, 1.62)


class Parameters(unittest.TestCase):
    def build(self, commons=(0.0, 0.2)):
        levels = {"vaz": 0.53, "plate_zero": 0.9, "plate_low": 0.83, "plate_high": 0.97, "plate_ref": 0.95}
        vbe = ideal_diode(model.VBE_CURRENTS)
        swing = [-0.5, 0.0, 0.5]
        u = numpy.arange(-0.2, 0.2001, 0.004)
        curves = [(common, [(u, (1 + common) * (1 + swing_index) * 1e-7 * u) for swing_index in range(3)])
                  for common in commons]
        tables = {f"{phase}_{frame}": [value] * count for phase, count, value in
                  (("hold", 2, 0.0), ("low", 64, 0.07), ("high", 64, -0.07), ("ref", 255, -0.05))
                  for frame in ("first", "steady")}
        full = {name: [value + 0.001 for value in values] for name, values in tables.items()}
        lines, printed = model.parameters((levels, vbe, CAPACITANCE), swing, curves, tables, full, 1e-6,
                                          [1.0, 2.0], [3e-6, 2e-6], (60e-6, 40e-6), 27.0)
        parsed = {}
        for line in lines:
            fields = line.split()
            parsed[fields[0]] = [float(value) for value in fields[2:]] if len(fields) > 2 else float(fields[1])
        return parsed, printed

    def test_scalars(self):
        parsed, printed = self.build()
        self.assertEqual(parsed["c_in_node"], 1.0e-12)
        self.assertEqual(parsed["c_ref_node"], 1.0e-12)
        self.assertAlmostEqual(parsed["c_vp"], 0.05e-12, delta=1e-18)
        self.assertEqual(parsed["c_az"], 4e-12)
        self.assertEqual(parsed["noise_rms"], 60e-6)
        self.assertEqual(parsed["noise_cmp_rms"], 40e-6)
        self.assertAlmostEqual(parsed["full_vd"], 0.026 * math.log(1400), delta=1e-6)
        self.assertAlmostEqual(parsed["u_start"], -0.2, delta=1e-9)
        self.assertAlmostEqual(parsed["u_step"], 0.004, delta=1e-9)
        self.assertAlmostEqual(printed["vm_low_dc_mv"], 70.0, delta=1e-6)
        self.assertAlmostEqual(printed["vn_delivered_mv"], 50.0, delta=1e-6)

    def test_table_order(self):
        for commons in ((0.0, 0.2), (0.2, 0.0)):
            parsed, _ = self.build(commons)
            self.assertEqual(parsed["common"], [0.0, 0.2])
            curve = numpy.array(parsed["curve"]).reshape(2, 3, -1)
            # u = +0.2 at the end of each row, common first and swing second
            self.assertAlmostEqual(curve[0, 0, -1], 0.2e-7, delta=1e-13)
            self.assertAlmostEqual(curve[0, 2, -1], 0.6e-7, delta=1e-13)
            self.assertAlmostEqual(curve[1, 0, -1], 1.2 * 0.2e-7, delta=1e-13)
            self.assertLess(curve[1, 1, 0], 0)
        self.assertAlmostEqual(parsed["low_first_full"][0], 0.071, delta=1e-9)
        self.assertAlmostEqual(parsed["low_first"][0], 0.07, delta=1e-9)

    def test_rough_grid_is_refused(self):
        levels = {"vaz": 0.53, "plate_zero": 0.9, "plate_low": 0.83, "plate_high": 0.97, "plate_ref": 0.95}
        u = numpy.array([-0.2, -0.1, 0.05, 0.2])
        curves = [(0.0, [(u, u)] * 3), (0.2, [(u, u)] * 3)]
        with self.assertRaises(model.ModelError):
            model.parameters((levels, ideal_diode(model.VBE_CURRENTS), CAPACITANCE), [-0.5, 0.0, 0.5], curves,
                             {}, {}, 0, [1.0], [1e-6], (0, 0), 27.0)


class CodeSequence(unittest.TestCase):
    def test_steady_before_each_compared_read(self):
        reads, steps, compared = model.code_sequence()
        times = dict(reads)
        self.assertEqual(len(compared), len(model.CURRENTS))
        self.assertEqual(compared[0], "frame0")
        self.assertAlmostEqual(times["frame0"], converter.FIRST_READ)
        for name, amps in zip(compared[1:], model.CURRENTS[1:]):
            # the current steps in the auto-zero after the last load, before the frame of this code integrates
            number = int(name[len("frame"):]) + 1
            self.assertAlmostEqual(times[name], converter.read_time(number))
            before = [(at, current) for at, current in steps if at < converter.edge(converter.code_clock(number))]
            self.assertEqual(before[-1][1], amps)
            self.assertGreater(before[-1][0], converter.edge(converter.code_clock(number - 1)))
            self.assertLess(before[-1][0], converter.edge(converter.frame_start(number)) - 100 * model.CLOCK)
        # each step falls in an auto-zero, after the code of the frame before has loaded
        for at, _ in steps:
            loads = [converter.edge(converter.code_clock(frame)) for frame in range(1, len(reads) + 1)]
            self.assertTrue(any(0 < at - load < 4 * model.CLOCK for load in loads))

    def test_model_events_in_order(self):
        reads, steps, _ = model.code_sequence()
        events = model.model_sequence(350e-12, reads, steps)
        self.assertEqual(events[0], ("step", 0.0, 350e-12))
        self.assertEqual([at for _, at, _ in events], sorted(at for _, at, _ in events))
        self.assertEqual(sum(kind != "step" for kind, _, _ in events), len(reads))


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

    def test_pieces_join(self):
        points = model.ramp(101)
        pieces = model.ramp_pieces(points, pieces=8, lead_in=3)
        self.assertEqual(len(pieces), 8)
        self.assertEqual(pieces[0][1], 0)
        self.assertTrue(all(lead == 3 for _, lead in pieces[1:]))
        joined = [point for part, lead in pieces for point in part[lead:]]
        self.assertEqual(joined, points)
        # each piece after the first leads in with the currents just before it
        start = len(pieces[0][0])
        self.assertEqual(pieces[1][0][:3], points[start - 3:start])

    def test_too_many_pieces_are_refused(self):
        with self.assertRaises(model.ModelError):
            model.ramp_pieces(model.ramp(10), pieces=8, lead_in=3)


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
        lines, outside, _ = model.simulate(self.vvp, parameters, [("first", amps) for amps in currents],
                                           self.folder / "first.txt", first=True)
        self.assertEqual(outside, 0)
        return [int(line[2]) for line in lines]

    def sequence_codes(self, parameters):
        reads, steps, compared = model.code_sequence()
        lines, outside, peak = model.simulate(self.vvp, parameters, [], self.folder / "sequence.txt",
                                              sequence=model.model_sequence(model.CURRENTS[0], reads, steps))
        codes = dict((line[0], int(line[2])) for line in lines)
        return [codes[name] for name in compared], outside, peak

    def test_ideal_converter(self):
        # code = floor(64 V_d / V_N + delay / clock) with V_d = 26 mV ln(I / 250 pA) and V_N = 50 mV
        currents = [1e-9, 3e-9, 10e-9, 100e-9]
        expected = [math.floor(64 * 0.026 * math.log(amps / 250e-12) / 0.05 + 3.2e-6 / model.CLOCK) for amps in currents]
        self.assertEqual(expected, [46, 83, 123, 199])
        self.assertEqual(self.first_codes(IDEAL, currents), expected)

    def test_ideal_sequence(self):
        codes, outside, peak = self.sequence_codes(IDEAL)
        expected = [math.floor(64 * 0.026 * math.log(amps / 250e-12) / 0.05 + 3.2e-6 / model.CLOCK)
                    for amps in model.CURRENTS]
        self.assertEqual(codes, expected)
        self.assertEqual(outside, 0)
        self.assertTrue(0.3 < peak < 1.0)

    def test_ideal_sweep(self):
        # every sweep current, in the sweep's own schedule, reads the ideal code of its steady current
        found, outside, _ = model.sweep_codes(self.vvp, IDEAL, self.folder)
        expected = [math.floor(64 * 0.026 * math.log(amps / 250e-12) / 0.05 + 3.2e-6 / model.CLOCK)
                    for amps in model.sweep.currents()]
        self.assertEqual([amps for amps, _ in found], model.sweep.currents())
        self.assertEqual([code for _, code in found], expected)
        self.assertEqual(outside, 0)

    def test_typical_codes(self):
        # the model's codes that the bench printed with this file
        codes, outside, _ = self.sequence_codes(TYPICAL)
        self.assertEqual(codes, TYPICAL_CODES)
        self.assertEqual(outside, 0)

    def test_narrow_table_is_counted(self):
        path = self.edited(lambda text: text.replace("swing 2 -1 1", "swing 2 -0.1 0.1"))
        lines, outside, _ = model.simulate(self.vvp, path, [("first", 100e-9)], self.folder / "narrow.txt", first=True)
        self.assertGreater(outside, 0)
        # the report names the input that left the table, and not the others
        report = model.outside_report(self.folder)
        self.assertIn("narrow: swing", report)
        self.assertNotIn("narrow: common", report)

    def test_full_scale_tables_act_in_proportion_to_vd(self):
        # 20 mV more in every high clock at 350 nA reads 64 * 20 / 50 = 25.6 codes lower there
        def change(text):
            return "\n".join(line.replace(" -0.07", " -0.09") if line.startswith("high_") and "_full" in line else line
                             for line in text.splitlines()) + "\n"
        codes = self.first_codes(self.edited(change), [250e-12 * math.exp(0.188 / 0.026), 1e-9])
        self.assertEqual(codes[0], self.first_codes(IDEAL, [250e-12 * math.exp(0.188 / 0.026)])[0] - 26)

    def test_comparator_noise_reaches_the_codes(self):
        noisy = self.edited(lambda text: text.replace("noise_cmp_rms 0", "noise_cmp_rms 0.05"))
        currents = [1e-9, 3e-9, 10e-9, 30e-9, 100e-9]
        self.assertNotEqual(self.first_codes(noisy, currents), self.first_codes(IDEAL, currents))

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

    def test_missing_full_scale_table_is_refused(self):
        self.refused(self.edited(lambda text: "\n".join(line for line in text.splitlines()
                                                        if not line.startswith("ref_steady_full")) + "\n"))

    def test_transconductor_noise_reaches_the_codes(self):
        noisy = self.edited(lambda text: text.replace("noise_rms 0\n", "noise_rms 0.005\n"))
        currents = [1e-9, 3e-9, 10e-9, 30e-9, 100e-9]
        self.assertNotEqual(self.first_codes(noisy, currents), self.first_codes(IDEAL, currents))

    def test_unknown_parameter_is_refused(self):
        self.refused(self.edited(lambda text: text + "gain 2\n"))

    def slow_fall_at_opening(self):
        # A hold step of -0.1 mV draws 20 pA from vo1, so vo1 falls at 1 V/s as az_cmp opens, and
        # the comparator's level, sampled with 20 uV of noise, lands microvolts from it.
        def change(text):
            lines = [line.replace(" 2 0 0", " 2 -1e-4 -1e-4") if line.startswith("hold_") else line
                     for line in text.splitlines()]
            return "\n".join(lines).replace("noise_cmp_rms 0\n", "noise_cmp_rms 2e-5\n") + "\n"
        return self.edited(change)

    def ramp_misses(self, vvp):
        """Conversions of a ramp that leave the ideal code, with the look-ups outside the table."""
        currents = model.ramp(100)
        lines, outside, _ = model.simulate(vvp, self.slow_fall_at_opening(), currents, self.folder / "opening.txt")
        misses = []
        for (_, amps), line in zip(currents, lines):
            exact = 64 * 0.026 * math.log(amps / 250e-12) / 0.05 + 3.2e-6 / model.CLOCK
            # Either code is taken within 0.1 LSB of a step, well above the 0.006 LSB that 20 uV of
            # comparator noise moves the trip on a slope of 3.1 mV a clock.
            if not math.floor(exact - 0.1) <= int(line[2]) <= math.floor(exact + 0.1):
                misses.append((amps, int(line[2]), exact))
        return misses, outside

    def test_no_false_trip_at_the_opening_of_az_cmp(self):
        misses, outside = self.ramp_misses(self.vvp)
        self.assertEqual(misses, [])
        self.assertEqual(outside, 0)

    def test_trip_predicted_in_every_phase_is_caught(self):
        self.assertTrue(TRIP_FAULT.read_text().startswith("Deliberate test bug"))
        folder = Path(tempfile.mkdtemp(prefix="logmap_fault_"))
        self.addCleanup(shutil.rmtree, folder)
        source = folder / "model/logmap_model.sv"
        source.parent.mkdir()
        shutil.copy(ROOT / "model/logmap_model.sv", source)
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(TRIP_FAULT)], cwd=folder, check=True)
        self.assertNotEqual(source.read_text(), (ROOT / "model/logmap_model.sv").read_text())
        vvp = model.compile_model(folder / "icarus", SETTING, source)

        try:
            misses, outside = self.ramp_misses(vvp)
        except model.ModelError:
            return
        zeros = sum(code == 0 for _, code, _ in misses)
        self.assertTrue(zeros or outside,
                        f"the patched model read {len(misses)} codes off the ideal, none of them 0, and no look-up outside")


if __name__ == "__main__":
    unittest.main()
