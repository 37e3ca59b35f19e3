import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import reset

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests/faults"
RTL = "rtl/logmap_sequencer.sv"
SOURCES = [RTL, "model/logmap_model.sv", "benches/sequencer.py", "tests/sequencer/logmap_sequencer_tb.sv",
           "tests/sequencer/logmap_model_tb.sv", "tests/sequencer/run.sh", "tests/cases/model_parameters_typical.txt"]


class Faults(unittest.TestCase):
    def tree(self, patch=None):
        """The sequencer's sources and benches in a temporary folder, with the patch applied."""
        folder = Path(tempfile.mkdtemp(prefix="logmap_fault_"))
        self.addCleanup(shutil.rmtree, folder)
        for name in SOURCES:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, folder / name)
        if patch:
            text = (FAULTS / patch).read_text()
            self.assertTrue(text.startswith("Deliberate test bug"))
            subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=folder, check=True)
            self.assertNotEqual((folder / RTL).read_text(), (ROOT / RTL).read_text())
        return folder

    def unit_bench_passes(self, tree):
        done = subprocess.run(["sh", str(tree / "tests/sequencer/run.sh"), str(tree / "build/unit")],
                              capture_output=True, text=True)
        self.assertRegex(done.stdout, r"(?m)^\d+ passed, \d+ failed$")
        return done.returncode == 0

    def model_bench_failures(self, tree):
        environment = dict(os.environ, SIGNOFF_DIR=str(tree / "build/model"))
        done = subprocess.run([sys.executable, str(tree / "benches/sequencer.py")], env=environment,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return int(re.search(r"(?m)^failures = (\d+)$", done.stdout)[1])

    def reset_bench_unknowns(self, tree):
        """Unknown outputs of the RTL and of its Yosys netlist on the kit's cell models."""
        rtl = reset.unknown_outputs(reset.simulate(tree, [tree / RTL], cell_models=False))
        netlist = reset.unknown_outputs(reset.simulate(tree, [reset.synthesise(tree, tree / RTL)]))
        return rtl, netlist

    def test_clean_sources_pass(self):
        tree = self.tree()
        self.assertTrue(self.unit_bench_passes(tree))
        self.assertEqual(self.model_bench_failures(tree), 0)
        self.assertEqual(self.reset_bench_unknowns(tree), (0, 0))

    def test_toggling_trip_latch_is_caught(self):
        tree = self.tree("sequencer_toggle_trip_latch.patch")
        self.assertFalse(self.unit_bench_passes(tree))
        self.assertGreater(self.model_bench_failures(tree), 0)

    def test_synchronous_reset_is_caught(self):
        tree = self.tree("sequencer_synchronous_reset.patch")
        rtl, netlist = self.reset_bench_unknowns(tree)
        self.assertGreater(rtl, 0)
        self.assertGreater(netlist, 0)
        self.assertFalse(self.unit_bench_passes(tree))
        self.assertGreater(self.model_bench_failures(tree), 0)

    def test_single_stage_synchroniser_is_caught(self):
        tree = self.tree("sequencer_single_stage_sync.patch")
        self.assertGreater(self.model_bench_failures(tree), 0)


if __name__ == "__main__":
    unittest.main()
