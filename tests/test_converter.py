import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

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
