import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LOG = (CASES / "reset_vvp.txt").read_text()


class Parsing(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(reset.unknown_outputs(LOG), 0)

    def test_listed_unknowns_are_counted(self):
        log = LOG.replace("unknown_outputs = 0", "unknown code[3] first at 9005.5 us\n"
                                                  "unknown over first at 21789.1 us\nunknown_outputs = 2")
        self.assertEqual(reset.unknown_outputs(log), 2)

    def test_count_that_disagrees_with_its_list_is_refused(self):
        for log in (LOG.replace("unknown_outputs = 0", "unknown_outputs = 1"),
                    LOG.replace("unknown_outputs = 0", "unknown over first at 21789.1 us\nunknown_outputs = 0"),
                    LOG.replace("unknown_outputs = 0", "unknown over first at 1.0 us\n"
                                                       "unknown over first at 2.0 us\nunknown_outputs = 2")):
            with self.assertRaises(reset.ResetError):
                reset.unknown_outputs(log)

    def test_missing_or_garbled_figure_is_refused(self):
        for log in (LOG.replace("unknown_outputs = 0\n", ""), LOG.replace("unknown_outputs = 0", "unknown_outputs = x"),
                    LOG + "unknown_outputs = 0\n", LOG.replace("changes = 92", "changes = 0"),
                    LOG.replace("codes_loaded = 6", "codes_loaded = 4"), ""):
            with self.assertRaises(reset.ResetError):
                reset.unknown_outputs(log)

    def test_unfinished_run_is_refused(self):
        with self.assertRaises(reset.ResetError):
            reset.unknown_outputs(re.sub(r"(?m)^.*\$finish called.*$", "", LOG))


class Simulation(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="logmap_reset_test_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def core(self):
        text = (ROOT / "rtl/logmap_sequencer.sv").read_text()
        renamed = text.replace("module logmap_sequencer (", "module logmap_sequencer_core (")
        self.assertNotEqual(text, renamed)
        (self.folder / "core.sv").write_text(renamed)
        return self.folder / "core.sv"

    def test_rtl_has_no_unknown_output(self):
        log = reset.simulate(self.folder, [ROOT / "rtl/logmap_sequencer.sv"], cell_models=False)
        self.assertEqual(reset.unknown_outputs(log), 0)

    def test_planted_unknowns_are_counted_once_each(self):
        log = reset.simulate(self.folder, [CASES / "reset_planted.sv", self.core()], cell_models=False)
        self.assertEqual(reset.unknown_outputs(log), 2)
        self.assertEqual(sorted(re.findall(r"(?m)^unknown (\S+) first", log)), ["code[3]", "over"])

    def test_missing_routed_netlist_fails(self):
        with self.assertRaises(reset.ResetError):
            reset.routed_netlist(self.folder / "logmap_sequencer.v")

    def test_netlist_that_does_not_compile_fails(self):
        with self.assertRaises(reset.ResetError):
            reset.simulate(self.folder, [CASES / "reset_broken_netlist.v"])


if __name__ == "__main__":
    unittest.main()
