import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import biasing
import convert
import converter

VDDD = 1.8


def printed(code, over=0, valid=1, at="first", low=0.002, high=1.797):
    lines = [f"{at}_code{bit}            =  {high if code >> bit & 1 else low:e} at=  5.6e-03" for bit in range(8)]
    lines += [f"{at}_over = {high if over else low:e}", f"{at}_valid = {high if valid else low:e}"]
    return "\n".join(lines) + "\n"


class ReadCode(unittest.TestCase):
    def test_known_codes(self):
        for code in (0, 1, 11, 128, 243, 255):
            values = converter.measures(printed(code))
            self.assertEqual(converter.code_at(values, "first", VDDD), (code, 0))

    def test_bit_order(self):
        values = converter.measures(printed(1))
        self.assertEqual(converter.code_at(values, "first", VDDD)[0], 1)
        values = converter.measures(printed(128))
        self.assertEqual(converter.code_at(values, "first", VDDD)[0], 128)

    def test_over(self):
        values = converter.measures(printed(255, over=1))
        self.assertEqual(converter.code_at(values, "first", VDDD), (255, 1))

    def test_valid_low_is_refused(self):
        with self.assertRaises(converter.RunError):
            converter.code_at(converter.measures(printed(11, valid=0)), "first", VDDD)

    def test_mid_rail_bit_is_refused(self):
        text = printed(11).replace("first_code3            =  1.797000e+00", "first_code3            =  9.000000e-01")
        with self.assertRaises(converter.RunError):
            converter.code_at(converter.measures(text), "first", VDDD)

    def test_truncated_log_is_refused(self):
        text = "\n".join(printed(11).splitlines()[:5])
        with self.assertRaises(converter.RunError):
            converter.code_at(converter.measures(text), "first", VDDD)

    def test_garbled_value_is_not_read(self):
        text = printed(11).replace("first_over = 2.000000e-03", "first_over = nan")
        with self.assertRaises(converter.RunError):
            converter.code_at(converter.measures(text), "first", VDDD)

    def test_twice_printed_is_refused(self):
        with self.assertRaises(converter.RunError):
            converter.measures(printed(11) + printed(12))


class LongNames(unittest.TestCase):
    def test_name_without_space_before_equals(self):
        # as ngspice prints a measure whose name has 20 characters
        log = "nominal_code0       =  1.800000e+00\nlow_after_step_code0=  2.764285e-09\nhigh_after_step_code0=  1.8e+00\n"
        values = converter.measures(log)
        self.assertEqual(values["nominal_code0"], 1.8)
        self.assertAlmostEqual(values["low_after_step_code0"], 2.764285e-09)
        self.assertEqual(values["high_after_step_code0"], 1.8)


class Stimulus(unittest.TestCase):
    def test_currents_start_at_enable(self):
        lines = converter.stimulus(1.8, 1.8, {"iin": 11.1e-9, "iref": 250e-12, "ibias": 10e-9})
        source = next(line for line in lines if line.startswith("Iin "))
        self.assertIn(f"{converter.ENABLE_AT:g} 0", source)
        self.assertIn("1.11e-08", source)

    def test_every_current_has_its_shunt(self):
        lines = converter.stimulus(1.8, 1.8, {"iin": 1e-9, "iref": 250e-12, "ibias": 10e-9})
        for name in ("iin", "iref", "ibias"):
            self.assertIn(f"R{name}_shunt {name} 0 1T", lines)
            self.assertIn(f"C{name}_shunt {name} 0 1p", lines)


class LogErrors(unittest.TestCase):
    def test_clean_log(self):
        self.assertFalse(converter.has_error("t_valid = 5.6e-03\nNote: Simulation executed from .control section\n"))

    def test_time_reversal_alone_is_accepted(self):
        log = "Error: time reversal (0.000131257823->0.0001312572746) in Icarus Shim VPI!\n"
        self.assertFalse(converter.has_error(log))

    def test_other_errors_void_the_run(self):
        for line in ("Error: no such vector xdut.iin", "doAnalyses: TRAN:  Timestep too small",
                     "Error: time reversal in a bridge", "Error: measure t_valid failed"):
            with self.subTest(line=line):
                self.assertTrue(converter.has_error(line + "\n"))

    def test_stopped_analysis_voids_the_run(self):
        for line in ("tran simulation(s) aborted", "run simulation(s) aborted", "simulation interrupted",
                     "Transient analysis interrupted", "TRAN ABORTED"):
            with self.subTest(line=line):
                self.assertTrue(converter.has_error("t_valid = 5.6e-03\n" + line + "\n"))

    def test_error_after_time_reversal_is_found(self):
        log = "Error: time reversal (1->0.9) in Icarus Shim VPI!\nError: measure t_valid failed\n"
        self.assertTrue(converter.has_error(log))


HEADER = """* run at tt, 1.8 V, 27 C
.include /kit/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


class Header(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def header(self, text=HEADER):
        path = Path(self.folder.name) / "header.spice"
        path.write_text(text)
        return path

    def test_temperature_is_replaced(self):
        lines = converter.header_lines(self.header(), temp=70)
        self.assertEqual(lines, ["* run at tt, 1.8 V, 27 C", ".include /kit/corners/tt.spice", ".option seed=1",
                                 ".param vdd=1.8", ".param vddd=1.8", ".temp 70"])

    def test_cold_and_hot_differ(self):
        cold = converter.header_lines(self.header(HEADER.replace(".temp", ".TEMP")), temp=0)
        hot = converter.header_lines(self.header(HEADER.replace(".temp", ".TEMP")), temp=70)
        self.assertEqual([line for line in cold if "temp" in line.lower()], [".temp 0"])
        self.assertEqual([line for line in hot if "temp" in line.lower()], [".temp 70"])

    def test_no_temperature_keeps_the_header(self):
        self.assertEqual(converter.header_lines(self.header()), HEADER.splitlines())

    def test_header_without_temp_line_gets_one(self):
        text = HEADER.replace(".temp 27\n", "")
        self.assertEqual(converter.header_lines(self.header(text), temp=0)[-1], ".temp 0")

    def test_temperature_by_option_is_refused(self):
        text = HEADER.replace(".temp 27", ".options temp=27")
        with self.assertRaises(converter.RunError):
            converter.header_lines(self.header(text), temp=70)

    def test_missing_header_is_refused(self):
        missing = Path(self.folder.name) / "absent.spice"
        for temp in (None, 0):
            with self.subTest(temp=temp), self.assertRaises(converter.RunError):
                converter.header_lines(missing, temp=temp)


class Frame(unittest.TestCase):
    def test_phases_fill_the_frame(self):
        self.assertEqual(sum(clocks for _, clocks in converter.PHASES), converter.FRAME_CLOCKS)

    def test_known_edges(self):
        self.assertEqual(converter.frame_start(1), 514)
        self.assertEqual(converter.phase("low"), (514, 578))
        self.assertEqual(converter.phase("high"), (578, 642))
        self.assertEqual(converter.phase("deintegrate"), (642, 898))
        self.assertEqual(converter.phase("autozero"), (898, 1026))
        self.assertEqual(converter.code_clock(1), 899)
        self.assertEqual(converter.code_clock(2), 1411)
        self.assertEqual(converter.phase("high", 3), (1602, 1666))

    def test_first_edge_follows_enable(self):
        self.assertAlmostEqual(converter.edge(1), 25e-6, places=12)
        self.assertAlmostEqual(converter.edge(899), 25e-6 + 898 * converter.CLOCK, places=12)
        self.assertLess(converter.ENABLE_AT, converter.edge(1))
        self.assertGreater(converter.ENABLE_AT, converter.edge(0))

    def test_falling_edge_is_half_a_clock_before(self):
        self.assertAlmostEqual(converter.falling_edge(899), converter.edge(899) - 3.125e-6, places=12)
        self.assertLess(converter.edge(898), converter.falling_edge(899))

    def test_clock_rises_on_the_frame_edges(self):
        # d_osc with init_phase 180 starts high and rises at every whole period, as edge() counts
        model = next(line for line in converter.clock_lines() if line.startswith(".model"))
        self.assertIn("d_osc(", model)
        self.assertIn("init_phase=180", model)
        self.assertIn("duty_cycle=0.5", model)
        frequencies = re.search(r"freq_array=\[(\S+) (\S+)\]", model).groups()
        self.assertEqual([float(value) for value in frequencies], [160e3, 160e3])
        self.assertAlmostEqual(converter.edge(1) / converter.CLOCK, round(converter.edge(1) / converter.CLOCK), places=9)

    def test_step_and_read_sit_between_loads(self):
        for frame in (1, 2, 5):
            load = converter.edge(converter.code_clock(frame))
            self.assertLess(load, converter.step_time(frame))
            self.assertLess(converter.step_time(frame), converter.read_time(frame))
            self.assertLess(converter.read_time(frame), converter.edge(converter.phase("autozero", frame)[1]))

    def test_unknown_phase_or_frame_is_refused(self):
        with self.assertRaises(ValueError):
            converter.phase("hold")
        with self.assertRaises(ValueError):
            converter.frame_start(0)


class Steps(unittest.TestCase):
    def test_bias_steps(self):
        lines = converter.stimulus(1.8, 1.8, {"iin": 1e-9, "iref": 250e-12, "ibias": 10e-9},
                                   bias_steps=[(3e-3, 7e-9)])
        source = next(line for line in lines if line.startswith("Iibias "))
        self.assertIn("0.003 1e-08 0.003000005 7e-09", source)

    def test_steps_out_of_order_are_refused(self):
        with self.assertRaises(ValueError):
            converter.stepped(1e-9, [(3e-3, 2e-9), (2e-3, 3e-9)])


class Tail(unittest.TestCase):
    def test_window_is_the_second_half_of_integration(self):
        self.assertAlmostEqual(convert.TAIL_FROM, converter.edge(578), places=12)
        self.assertAlmostEqual(convert.TAIL_TO, converter.edge(642), places=12)
        self.assertAlmostEqual(convert.TAIL_FROM, 3.63125e-3, places=12)
        self.assertAlmostEqual(convert.TAIL_TO - convert.TAIL_FROM, 0.4e-3, places=12)

    def test_thermal_voltage(self):
        self.assertAlmostEqual(convert.thermal_voltage(27), 25.865e-3, places=6)
        self.assertAlmostEqual(convert.thermal_voltage(0), 23.538e-3, places=6)

    def test_tail_in_ut(self):
        # 93 mV at 0 C is 3.95 U_T, and the same voltage at 70 C is 3.15 U_T
        self.assertAlmostEqual(convert.tail_in_ut(0.093, 0), 3.951, places=3)
        self.assertAlmostEqual(convert.tail_in_ut(0.093, 70), 3.145, places=3)

    def test_impossible_temperature_is_refused(self):
        with self.assertRaises(ValueError):
            convert.tail_in_ut(0.093, -300)


class RecoveryFrames(unittest.TestCase):
    def test_upset_frame_follows_the_second_code(self):
        # 1 uA from three clocks after the second code loads, back at 350 nA three clocks after the third
        (to_upset, upset), (back, current) = convert.upset_steps(350e-9, 1e-6)
        self.assertEqual((upset, current), (1e-6, 350e-9))
        self.assertAlmostEqual(to_upset, converter.edge(2 + 512 + 512 + 384 + 1 + 3), places=12)
        self.assertAlmostEqual(back - to_upset, 512 * converter.CLOCK, places=12)
        # each step falls after the code before it has loaded and before the next frame starts
        self.assertGreater(to_upset, converter.edge(converter.code_clock(2)))
        self.assertLess(to_upset, converter.edge(converter.frame_start(3)))
        self.assertGreater(back, converter.edge(converter.code_clock(3)))
        self.assertLess(back, converter.edge(converter.frame_start(4)))
        # and the codes are read while they are held, before the next one loads
        upset_read, recovered_read = (at for _, at in convert.RECOVERY_READS)
        self.assertLess(converter.edge(converter.code_clock(3)), upset_read)
        self.assertLess(upset_read, converter.edge(converter.code_clock(4)))
        self.assertLess(converter.edge(converter.code_clock(4)), recovered_read)

    def test_each_recovery_rides_on_a_run_of_its_own_current(self):
        # silence goes back to 350 pA and the overload to 350 nA
        carriers = {name: carrier for name, (_, carrier) in convert.RECOVERY.items()}
        self.assertEqual(carriers, {"silence": "350p", "overload": "350n"})
        self.assertEqual(convert.RECOVERY["overload"][0], 1e-6)
        self.assertEqual(convert.RECOVERY["silence"][0], 0.0)


class BiasFrames(unittest.TestCase):
    def test_each_bias_is_read_in_its_second_frame(self):
        steps, reads = biasing.schedule()
        times = dict(reads)
        self.assertEqual([amps for _, amps in steps], [7e-9, 13e-9])
        self.assertAlmostEqual(times["nominal"], converter.read_time(2), places=12)
        self.assertAlmostEqual(times["low"], converter.read_time(4), places=12)
        self.assertAlmostEqual(times["high"], converter.read_time(6), places=12)
        self.assertAlmostEqual(steps[0][0], converter.step_time(2), places=12)
        self.assertAlmostEqual(steps[1][0], converter.step_time(4), places=12)

    def test_steps_fall_in_auto_zero_after_the_load(self):
        steps, _ = biasing.schedule()
        for time, _ in steps:
            frame = next(f for f in range(1, 10) if converter.edge(converter.code_clock(f)) < time
                         < converter.edge(converter.frame_start(f + 1)))
            self.assertIn(frame, (2, 4))

    def test_shift_in_both_directions(self):
        results = {"nominal": (120, 0), "low_after_step": (122, 0), "low": (121, 0),
                   "high_after_step": (117, 0), "high": (118, 0)}
        self.assertEqual(biasing.bias_codes(results)[1:], (2, 1))
        results["low"], results["high"] = (118, 0), (121, 0)
        self.assertEqual(biasing.bias_codes(results)[1:], (2, 4))

    def test_over_or_missing_code_is_refused(self):
        with self.assertRaises(converter.RunError):
            biasing.bias_codes({"nominal": (120, 0), "low": (255, 1), "high": (118, 0)})
        with self.assertRaises(converter.RunError):
            biasing.bias_codes({"nominal": (120, 0), "low": (121, 0)})


if __name__ == "__main__":
    unittest.main()


class CoreNet(unittest.TestCase):
    SCHEMATIC = ".subckt transconductor vp vm out vdda vss nbias pbias\nXMt1 tail pbias vdda vdda p W=4 L=20\n.ends\n"
    EXTRACTED = ".subckt logmap_core iin vdda vss\nX0 vdda pbias xwlr_tail vdda p w=4 l=20\n.ends\n"

    def write(self, text):
        import tempfile
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_schematic_keeps_the_hierarchy(self):
        self.assertEqual(converter.core_net(self.write(self.SCHEMATIC), "xcore.xwlr.tail"), "xcore.xwlr.tail")

    def test_extracted_core_is_flat(self):
        self.assertEqual(converter.core_net(self.write(self.EXTRACTED), "xcore.xwlr.tail"), "xcore.xwlr_tail")

    def test_unknown_net_fails(self):
        with self.assertRaises(converter.RunError):
            converter.core_net(self.write(self.EXTRACTED), "xcore.xwlr.fold")

    def test_missing_netlist_fails(self):
        with self.assertRaises(converter.RunError):
            converter.core_net("/nonexistent/cells.spice", "xcore.xwlr.tail")


class Slots(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.folder = Path(tempfile.mkdtemp())

    def test_places_are_distinct(self):
        with converter.Slot(2, self.folder) as first, converter.Slot(2, self.folder) as second:
            self.assertEqual({first, second}, {0, 1})

    def test_a_full_set_waits_for_a_release(self):
        import threading
        order = []
        holder = converter.Slot(1, self.folder, wait=0.01)
        holder.__enter__()

        def second():
            with converter.Slot(1, self.folder, wait=0.01):
                order.append("second")

        thread = threading.Thread(target=second)
        thread.start()
        thread.join(0.2)
        order.append("released")
        holder.__exit__(None, None, None)
        thread.join(5)
        self.assertEqual(order, ["released", "second"])
