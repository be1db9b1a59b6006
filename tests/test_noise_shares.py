#!/usr/bin/env python3
# Noise share tests
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import noise_shares  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


class NoiseShares(unittest.TestCase):
    def test_known_answer(self):
        result = noise_shares.shares(noise_shares.read_raw(case("noise_known.txt")))
        self.assertAlmostEqual(result["reset_share_fa"], 300.0, delta=0.5)
        self.assertAlmostEqual(result["vcm_share_fa"], 200.0, delta=0.5)
        self.assertAlmostEqual(result["ota_int_share_fa"], 100.0, delta=0.5)
        self.assertAlmostEqual(result["differentiator_share_fa"], 100.0, delta=0.5)
        self.assertAlmostEqual(result["in_total_fa"], 387.3, delta=0.5)

    def test_swapped_blocks(self):
        result = noise_shares.shares(noise_shares.read_raw(case("noise_swapped.txt")))
        self.assertAlmostEqual(result["reset_share_fa"], 200.0, delta=0.5)
        self.assertAlmostEqual(result["vcm_share_fa"], 300.0, delta=0.5)

    def test_sources_must_add_up(self):
        with self.assertRaises(noise_shares.RawError):
            noise_shares.shares(noise_shares.read_raw(case("noise_inconsistent.txt")))

    def test_garbled_value_fails(self):
        with self.assertRaises(noise_shares.RawError):
            noise_shares.read_raw(case("noise_garbled.txt"))

    def test_missing_file_fails(self):
        run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_shares.py"),
                              case("no_such.txt")], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("reset_share_fa =", run.stdout)

    def test_missing_block_fails(self):
        table = noise_shares.read_raw(case("noise_known.txt"))
        del table["onoise_n.xdut.xvcm.xbuffer.xm1.nsg13_hv_pmos"]
        with self.assertRaises(noise_shares.RawError):
            noise_shares.shares(table)

    def test_flat_core_known_answer(self):
        table = noise_shares.read_raw(case("noise_flat.txt"))
        result = noise_shares.shares(table, noise_shares.core_devices(case("core_flat.spice")))
        self.assertAlmostEqual(result["reset_share_fa"], 300.0, delta=0.5)
        self.assertAlmostEqual(result["ota_int_share_fa"], 100.0, delta=0.5)

    def test_flat_core_swapped_blocks(self):
        table = noise_shares.read_raw(case("noise_flat.txt"))
        result = noise_shares.shares(table, noise_shares.core_devices(case("core_flat_swapped.spice")))
        self.assertAlmostEqual(result["reset_share_fa"], 100.0, delta=0.5)
        self.assertAlmostEqual(result["ota_int_share_fa"], 300.0, delta=0.5)

    def test_flat_core_device_with_no_block_fails(self):
        table = noise_shares.read_raw(case("noise_flat_loose.txt"))
        with self.assertRaises(noise_shares.RawError):
            noise_shares.shares(table, noise_shares.core_devices(case("core_flat.spice")))

    def test_hierarchical_core_keeps_names(self):
        self.assertEqual(noise_shares.core_devices(case("core_hierarchical.spice")), {})

    def test_missing_netlist_fails(self):
        with self.assertRaises(noise_shares.RawError):
            noise_shares.core_devices(case("no_such.spice"))


# run and close with a count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"unit: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
