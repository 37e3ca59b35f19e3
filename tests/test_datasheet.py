import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASES = ROOT / "tests/cases"


class ReadValues(unittest.TestCase):
    def test_corners_and_samples(self):
        values = datasheet.read_values(CASES / "datasheet_values.csv")
        self.assertEqual(values["codes_rise"], {"typical": [51.0], "fast_hot": [50.0]})
        self.assertEqual(values["offset_after_autozero"]["slow_cold"], [0.2, 0.1])
        self.assertEqual(values["powerdown_supply_crossing"], {"fast_hot": [6.8]})

    def test_range_in_either_order(self):
        self.assertEqual(datasheet.cell_text([0.2, 0.1], "mV"), "0.1 to 0.2 mV")
        self.assertEqual(datasheet.cell_text([0.1, 0.2], "mV"), "0.1 to 0.2 mV")
        self.assertEqual(datasheet.cell_text([0.3, 0.4], "mV", samples=True), "0.3 to 0.4 (2 samples) mV")

    def test_limits(self):
        self.assertTrue(datasheet.missed({"max": 0.35}, [0.1, 0.4]))
        self.assertTrue(datasheet.missed({"max": 0.35}, [0.4, 0.1]))
        self.assertFalse(datasheet.missed({"max": 0.35}, [0.35]))
        self.assertTrue(datasheet.missed({"min": 60}, [91.0, 59.9]))

    def garbled(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(text)
            with self.assertRaises(ValueError):
                datasheet.read_values(path)

    def test_garbled(self):
        self.garbled("row,where,value,unit,netlist\ncodes_rise,typical,fifty,LSB,configured\n")
        self.garbled("row,where,value,unit,netlist\ncodes_rise,nowhere,50,LSB,configured\n")
        self.garbled("row,place,number\ncodes_rise,typical,50\n")
        self.garbled("")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            datasheet.read_values(CASES / "no_such_values.csv")


if __name__ == "__main__":
    unittest.main()
