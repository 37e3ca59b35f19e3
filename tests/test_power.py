import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter
import power
import supply

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "sequencer_report_power.txt").read_text()


class SupplyPower(unittest.TestCase):
    def test_known_power(self):
        self.assertAlmostEqual(supply.supply_power_uw(-82.1e-9, 1.8), 0.14778, places=5)
        self.assertAlmostEqual(supply.supply_current_na(-1.97e-9), 1.97, places=6)

    def test_supply_scales_the_power(self):
        self.assertAlmostEqual(supply.supply_power_uw(-82.1e-9, 0.9), 0.07389, places=5)

    def test_wrong_sign_is_refused(self):
        with self.assertRaises(ValueError):
            supply.supply_power_uw(82.1e-9, 1.8)
        with self.assertRaises(ValueError):
            supply.supply_current_na(1.97e-9)

    def test_no_supply_is_refused(self):
        with self.assertRaises(ValueError):
            supply.supply_power_uw(-82.1e-9, 0)


class LibraryPower(unittest.TestCase):
    def test_known_report(self):
        self.assertAlmostEqual(supply.library_power_uw(REPORT), 0.29114, places=5)
        self.assertEqual(supply.annotated_pins(REPORT), 573)

    def test_truncated_report_is_refused(self):
        for cut in (REPORT[:REPORT.index("Total ")], REPORT[:REPORT.index("100.0%")], ""):
            with self.assertRaises(ValueError):
                supply.library_power_uw(cut)

    def test_garbled_total_is_refused(self):
        total = "2.7832e-07 1.2146e-08 6.7808e-10 2.9114e-07"
        for wrong in ("2.7832e-07 1.2146e-08 6.7808e-10 2.9114",
                      "2.7832e-07 1.2146e-08 6.7808e-10 5.8228e-07",
                      "1.2146e-08 6.7808e-10 2.9114e-07"):
            with self.assertRaises(ValueError):
                supply.library_power_uw(REPORT.replace(total, wrong))

    def test_tool_warning_is_refused(self):
        with self.assertRaises(ValueError):
            supply.library_power_uw("Warning: clock clk vcd period 12500 differs from SDC clock period 6250\n" + REPORT)

    def test_missing_activity_is_refused(self):
        with self.assertRaises(ValueError):
            supply.annotated_pins(REPORT.replace("Annotated 573 pin activities.", ""))


class RoutedDesign(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="logmap_power_test_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def test_both_files_are_found(self):
        for name in ("logmap_sequencer.v", "logmap_sequencer.spef"):
            (self.folder / name).write_text("")
        self.assertEqual(power.routed_design(self.folder),
                         (self.folder / "logmap_sequencer.v", self.folder / "logmap_sequencer.spef"))

    def test_missing_netlist_or_parasitics_is_refused(self):
        with self.assertRaises(converter.RunError):
            power.routed_design(self.folder)
        for name in ("logmap_sequencer.v", "logmap_sequencer.spef"):
            (self.folder / name).write_text("")
            with self.assertRaises(converter.RunError):
                power.routed_design(self.folder)
            (self.folder / name).unlink()

    def test_report_without_parasitics_is_refused(self):
        with self.assertRaises(converter.RunError):
            power.check_parasitics(REPORT)

    def test_annotated_report_passes(self):
        timing = (CASES / "flow_timing_slow.txt").read_text()
        annotation = timing[timing.index("Found "):timing.index("Startpoint")]
        power.check_parasitics(annotation + REPORT)
        with self.assertRaises(converter.RunError):
            power.check_parasitics(annotation.replace("floating clkload0/Y\n", "") + REPORT)


class FrameWindow(unittest.TestCase):
    def windows(self):
        found = {}
        for line in power.frame_measures():
            name, supply, start, end = re.match(r"meas tran (\w+) avg i\((\w+)\) from=(\S+) to=(\S+)$", line).groups()
            found[name] = supply, float(start), float(end)
        return found

    def test_windows_start_as_auto_zero_does(self):
        # az closes at edge 898 and the code loads at edge 899; the windows open half a clock
        # before, so that the switching at edge 898 lies wholly inside them
        windows = self.windows()
        for name in ("vdda_frame_a", "vddd_frame_a", "vddd_autozero_a"):
            self.assertAlmostEqual(windows[name][1], converter.edge(898) - 3.125e-6, places=12)
        self.assertAlmostEqual(windows["vddd_autozero_a"][2] - windows["vddd_autozero_a"][1], 0.8e-3, places=12)
        self.assertAlmostEqual(windows["vdda_frame_a"][2] - windows["vdda_frame_a"][1], 3.2e-3, places=12)

    def test_each_average_has_its_supply(self):
        windows = self.windows()
        self.assertEqual([windows[name][0] for name in ("vdda_frame_a", "vddd_frame_a", "vddd_autozero_a")],
                         ["vdda", "vddd", "vddd"])

    def test_run_covers_the_frame(self):
        self.assertGreater(power.STOP, self.windows()["vdda_frame_a"][2])
        self.assertLess(power.CODE_READ, converter.edge(converter.code_clock(2)))


class HoldWindow(unittest.TestCase):
    def measures(self, vddd=1.8):
        trip, average = power.hold_measures(vddd)
        found = re.match(r"meas tran t_trip when v\((\S+)\)=(\S+) rise=1 td=(\S+)$", trip)
        window = re.match(r"meas tran vddd_hold_a avg i\((\w+)\) from=\$&t_trip to=(\S+)$", average)
        self.assertIsNotNone(found)
        self.assertIsNotNone(window)
        return found.groups(), window.groups()

    def test_window_is_the_second_de_integration(self):
        # de-integration of frame 2 runs from edge 1154 to edge 1410
        (net, level, search), (supply_name, end) = self.measures()
        self.assertEqual((net, supply_name), ("xdut.cmp_r", "vddd"))
        self.assertAlmostEqual(float(level), 0.9, places=9)
        self.assertAlmostEqual(float(search), converter.edge(1154), places=12)
        # it ends half a clock before the edge that starts auto-zero, whose switching is not HOLD's
        self.assertAlmostEqual(float(end), converter.edge(1410) - 3.125e-6, places=12)
        self.assertAlmostEqual(float(end) - float(search), 255.5 * converter.CLOCK, places=12)

    def test_trip_level_follows_vddd(self):
        (_, level, _), _ = self.measures(1.62)
        self.assertAlmostEqual(float(level), 0.81, places=9)

    def test_window_lies_in_the_run(self):
        _, (_, end) = self.measures()
        self.assertLess(float(end), power.STOP)

    def test_known_current(self):
        trip = converter.edge(1154 + 100)
        self.assertAlmostEqual(power.hold_current_na({"t_trip": trip, "vddd_hold_a": -12.5e-9}), 12.5, places=9)

    def test_wrong_sign_is_refused(self):
        with self.assertRaises(ValueError):
            power.hold_current_na({"t_trip": converter.edge(1254), "vddd_hold_a": 12.5e-9})

    def test_missing_measure_is_refused(self):
        for values in ({"vddd_hold_a": -12.5e-9}, {"t_trip": converter.edge(1254)}, {}):
            with self.assertRaises(converter.RunError):
                power.hold_current_na(values)

    def test_trip_outside_de_integration_is_refused(self):
        # a trip in the last half clock would leave the window ending before it starts
        for trip in (converter.edge(1100), converter.edge(1154), converter.edge(1410) - converter.CLOCK / 4,
                     converter.edge(1410), converter.edge(1500)):
            with self.assertRaises(converter.RunError):
                power.hold_current_na({"t_trip": trip, "vddd_hold_a": -12.5e-9})



class SupplyStep(unittest.TestCase):
    def test_step_is_well_under_a_clock(self):
        # at 1 us steps between clock events vddd's average came out with the wrong sign
        self.assertLessEqual(power.SUPPLY_STEP, converter.CLOCK / 50)


if __name__ == "__main__":
    unittest.main()
