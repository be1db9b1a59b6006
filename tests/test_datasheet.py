#!/usr/bin/env python3
# Datasheet table tests
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Figures(unittest.TestCase):
    def test_known_lines(self):
        found = datasheet.figures(os.path.join(CASES, "datasheet_run.txt"), ["gain_code4_mohm", "psrr_1k_db"])
        self.assertEqual(found["gain_code4_mohm"], 0.99217)
        self.assertEqual(found["psrr_1k_db"], -10.919)
        self.assertNotIn("note", found)

    def test_missing_name_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figures(os.path.join(CASES, "datasheet_run.txt"), ["gain_code5_mohm"])

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figures(os.path.join(CASES, "datasheet_run_garbled.txt"), ["psrr_1k_db"])

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figures(os.path.join(CASES, "datasheet_no_such_run.txt"), ["psrr_1k_db"])

    def test_table_keeps_row_order(self):
        text = datasheet.table(["a", "b"], [["2", "x"], ["1", "y"]])
        self.assertLess(text.index("- 2"), text.index("- 1"))
        self.assertEqual(text.count("   * - "), 3)


if __name__ == "__main__":
    unittest.main(verbosity=2)
