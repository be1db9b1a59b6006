#!/usr/bin/env python3
# Finger merge tests
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_parallel  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "merge_parallel.py")


def devices(text):
    """Name, nodes and parameters of each MOS line."""
    found = {}
    for line in text:
        words = line.split()
        if len(words) > 5 and words[5] in merge_parallel.MOS:
            found[words[0]] = (words[1:5], dict(word.split("=", 1) for word in words[6:]))
    return found


class MergeParallel(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "fingers.spice")) as handle:
            self.text, self.groups = merge_parallel.merge(handle.read().splitlines())
        self.devices = devices(self.text)

    def test_parallel_fingers_add_up(self):
        # X0, X1 (source and drain swapped) and X2 (wider) share gate, bulk, nodes and length
        nodes, params = self.devices["X0"]
        self.assertEqual(nodes, ["A", "G", "S", "VSS"])
        self.assertAlmostEqual(float(params["w"]), 8e-6, delta=1e-9)
        self.assertAlmostEqual(float(params["as"]), 8e-12, delta=1e-15)
        self.assertAlmostEqual(float(params["ad"]), 3e-12, delta=1e-15)
        self.assertEqual(params["ng"], "3")
        self.assertNotIn("X1", self.devices)
        self.assertNotIn("X2", self.devices)

    def test_other_node_length_or_gate_stays_apart(self):
        self.assertEqual(self.groups, 4)
        self.assertEqual(devices(self.text)["X3"][1]["w"], "2e-06")
        self.assertEqual(devices(self.text)["X4"][1]["l"], "2u")
        self.assertEqual(devices(self.text)["X5"][0], ["A", "S", "G", "VSS"])

    def test_parallel_mim_units_counted(self):
        # X6, X7 and X10 share both plates and size; X8 has its plates swapped and X9 another width
        self.assertIn("X6 A B cap_cmim w=10u l=10u m=3", self.text)
        self.assertIn("X8 B A cap_cmim w=10u l=10u", self.text)
        self.assertIn("X9 A B cap_cmim w=5u l=10u", self.text)
        self.assertFalse(any(line.startswith(("X7 ", "X10 ")) for line in self.text))

    def test_mim_without_size_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(["X0 A B cap_cmim l=10u"])

    def test_other_lines_kept(self):
        self.assertIn("Cw0 A B 1e-15", self.text)
        self.assertEqual(self.text[-1], ".ends pair")

    def test_garbled_width_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_garbled.spice"),
                                  os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "no_such.spice"),
                                  os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


# run and close with a count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"unit: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
