# ----------------------------------------------------------------------------
# test_crossings.py   verdicts of the crossings table
# ----------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import crossings  # noqa: E402

CLOSING = "Not a sign-off. Schematic of ldo_array; runs in build/crossings/x/spec"


class Verdict(unittest.TestCase):

    def test_met(self):
        rows = [("coarse_ramp_on", "met", "160 ns (at least 10) at ss_hot")]
        self.assertEqual(crossings.verdict(0, rows, CLOSING), "met (1 rows)")

    def test_missed_row_is_a_miss_not_a_failure(self):
        rows = [("coarse_on_part", "missed", "0.59 (at least 0.6) at ss_hot vdd=1.98")]
        text = crossings.verdict(1, rows, CLOSING)
        self.assertTrue(text.startswith("coarse_on_part missed"), text)

    def test_crash_fails(self):
        output = "array ss_hot: ngspice: Error: no such vector x\n"
        self.assertTrue(crossings.verdict(1, [], output).startswith("failed to run"))

    def test_rows_without_closing_line_fail(self):
        rows = [("coarse_ramp_on", "met", "160 ns (at least 10) at ss_hot")]
        self.assertTrue(crossings.verdict(1, rows, "").startswith("failed to run"))


if __name__ == "__main__":
    unittest.main()
