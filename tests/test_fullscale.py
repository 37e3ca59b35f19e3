import contextlib
import io
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter
import fullscale

VDDD = 1.8
SETTING = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path("/nonexistent"),
           "vdd": 1.8, "vddd": VDDD, "temp": 27.0}


def log(code, over=0, valid_at=5.63e-3):
    lines = [f"first_code{bit} = {VDDD if code >> bit & 1 else 0.001:e}" for bit in range(8)]
    lines += [f"first_over = {VDDD if over else 0.001:e}", f"first_valid = {VDDD:e}"]
    lines += ["t_enable = 2.0e-05", f"t_valid = {valid_at:e}"]
    return "\n".join(lines) + "\n"


def printed(text):
    output = io.StringIO()
    with mock.patch.object(converter, "corner", return_value=SETTING), \
            mock.patch.object(converter, "deck", return_value="deck"), \
            mock.patch.object(converter, "run", return_value=text), \
            contextlib.redirect_stdout(output):
        fullscale.main()
    return converter.measures(output.getvalue())


class FullScale(unittest.TestCase):
    def test_code_in_range(self):
        self.assertEqual(printed(log(243)), {"code_350n": 243, "over_350n": 0, "transient_cpu_min": 0})

    def test_code_past_range(self):
        self.assertEqual(printed(log(255, over=1)), {"code_350n": 255, "over_350n": 1, "transient_cpu_min": 0})

    def test_bit_order(self):
        self.assertEqual(printed(log(0b00000001))["code_350n"], 1)
        self.assertEqual(printed(log(0b10000000))["code_350n"], 128)

    def test_late_valid_is_refused(self):
        with self.assertRaises(converter.RunError):
            printed(log(243, valid_at=fullscale.READ_AT + 1e-6))

    def test_truncated_log_is_refused(self):
        with self.assertRaises(converter.RunError):
            printed("\n".join(log(243).splitlines()[:6]))

    def test_garbled_value_is_refused(self):
        with self.assertRaises(converter.RunError):
            printed(log(243).replace("first_over = 1.000000e-03", "first_over = nan"))


if __name__ == "__main__":
    unittest.main()
