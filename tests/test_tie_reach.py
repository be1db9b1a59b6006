#!/usr/bin/env python3
# Substrate tie reach tests
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tie_reach  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "tie_reach.py")


def build(name, folder):
    """A GDS of one cell from a case's boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    with open(os.path.join(CASES, f"tie_reach_{name}.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            layer, datatype, *box = line.split()
            cell.shapes(layout.layer(int(layer), int(datatype))).insert(db.DBox(*map(float, box)))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


class TieReach(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_far_end_of_strip(self):
        name, farthest, where = tie_reach.reach(build("strip", self.folder))
        self.assertEqual(name, "strip")
        self.assertAlmostEqual(farthest, 32.0, delta=0.02)
        self.assertAlmostEqual(where.x, 30.0, delta=0.05)

    def test_far_end_swapped(self):
        _, farthest, where = tie_reach.reach(build("strip_swapped", self.folder))
        self.assertAlmostEqual(farthest, 32.0, delta=0.02)
        self.assertAlmostEqual(where.x, 0.0, delta=0.05)

    def test_worst_in_either_order(self):
        for case in ("pair", "pair_reversed"):
            _, farthest, where = tie_reach.reach(build(case, self.folder))
            self.assertAlmostEqual(farthest, 18.0, delta=0.02, msg=case)
            self.assertAlmostEqual(where.y, 19.0, delta=0.05, msg=case)

    def test_well_taps_left_out(self):
        _, farthest, _ = tie_reach.reach(build("well", self.folder))
        self.assertAlmostEqual(farthest, 15.5, delta=0.02)

    def test_verdicts(self):
        met, missed = build("well", self.folder), build("strip", self.folder)
        self.assertEqual(run(met).returncode, 0)
        self.assertIn("met", run(met).stdout)
        for paths in ((met, missed), (missed, met)):
            result = run(*paths)
            self.assertEqual(result.returncode, 1, paths)
            self.assertIn("strip: N+ active at most 32.00 um", result.stdout)
            self.assertIn("MISSED", result.stdout)

    def test_bad_inputs_fail(self):
        garbled = os.path.join(self.folder, "garbled.gds")
        with open(garbled, "wb") as handle:
            handle.write(b"not a stream file\x00\x01\x02")
        for path in (garbled, os.path.join(self.folder, "missing.gds"), build("untied", self.folder)):
            result = run(path)
            self.assertEqual(result.returncode, 2, path)
            self.assertIn("error:", result.stderr)
        self.assertEqual(run().returncode, 2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
