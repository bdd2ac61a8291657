"""The trim bench's figures (benches/trim_figures.inc) on a record with known results (ngspice, no kit)."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import figures  # noqa: E402


def run(edit=lambda text: text):
    return figures("trim_record.sp", "trim_figures.inc", edit)


class TrimFigures(unittest.TestCase):
    def test_known_record(self):
        figures = run()
        self.assertAlmostEqual(figures["offset_raw_mv"], 2.825, delta=1e-3)
        self.assertAlmostEqual(figures["offset_mv"], 0.425, delta=1e-3)
        self.assertAlmostEqual(figures["cm_shift_mv"], 4.0, delta=1e-3)
        self.assertAlmostEqual(figures["offset_02_mv"], -1.475, delta=1e-3)
        self.assertAlmostEqual(figures["offset_22_mv"], 2.525, delta=1e-3)
        self.assertEqual(figures["code"], -3)

    def test_pins_swapped_flip_every_sign(self):
        figures = run(lambda text: text.replace("vpadp padp 0", "vpadp padn 0").replace("vpadn padn 0", "vpadn padp 0"))
        self.assertAlmostEqual(figures["offset_raw_mv"], -2.775, delta=1e-3)
        self.assertAlmostEqual(figures["offset_mv"], -0.375, delta=1e-3)
        self.assertAlmostEqual(figures["cm_shift_mv"], 4.0, delta=1e-3)

    def test_shift_is_the_range_in_either_order(self):
        # extremes at 2.2 V and 0.2 V swapped: 0.2 V now +2.50, 2.2 V -1.50 mV
        figures = run(lambda text: text.replace("48.1n 1.1985 58n 1.1985", "48.1n 1.2025 58n 1.2025")
                      .replace("58.1n 1.2025)", "58.1n 1.1985)"))
        self.assertAlmostEqual(figures["cm_shift_mv"], 4.0, delta=1e-3)
        self.assertAlmostEqual(figures["offset_02_mv"], 2.525, delta=1e-3)
        self.assertAlmostEqual(figures["offset_22_mv"], -1.475, delta=1e-3)
        # the largest step between neighbours (0.4 to 4.5 mV) is not the range
        figures = run(lambda text: text.replace("58.1n 1.2025)", "58.1n 1.2045)"))
        self.assertAlmostEqual(figures["cm_shift_mv"], 6.0, delta=1e-3)

    def test_code_bits(self):
        figures = run(lambda text: text.replace("vt4 t4 0 1.2", "vt4 t4 0 0").replace("vt1 t1 0 0", "vt1 t1 0 1.2"))
        self.assertEqual(figures["code"], 15)

    def test_flags_fail_their_figures(self):
        figures = run(lambda text: text.replace("sat1=0 ", "sat1=1 "))
        self.assertIsNone(figures["offset_raw_mv"])
        self.assertAlmostEqual(figures["offset_mv"], 0.425, delta=1e-3)
        self.assertAlmostEqual(figures["cm_shift_mv"], 4.0, delta=1e-3)
        figures = run(lambda text: text.replace("inv5=0", "inv5=1"))
        self.assertAlmostEqual(figures["offset_raw_mv"], 2.825, delta=1e-3)
        self.assertAlmostEqual(figures["offset_mv"], 0.425, delta=1e-3)
        self.assertIsNone(figures["cm_shift_mv"])

    def test_flags_of_the_search_and_the_trimmed_offset_fail_the_trim(self):
        # invalid at phase 3 (the search), then saturated at phase 4 (the trimmed offset): each
        # fails the trimmed offset, the code and the shift, and leaves the raw offset standing
        for flag in ("inv3", "sat4"):
            figures = run(lambda text: text.replace(f"{flag}=0", f"{flag}=1"))
            self.assertAlmostEqual(figures["offset_raw_mv"], 2.825, delta=1e-3, msg=flag)
            self.assertIsNone(figures["offset_mv"], flag)
            self.assertIsNone(figures["code"], flag)
            self.assertIsNone(figures["cm_shift_mv"], flag)
        # saturated at phase 3 is the code at an end of its range: the offset at phase 4 judges it
        figures = run(lambda text: text.replace("bsat sat 0 v = 1.2*(", "bsat sat 0 v = 1.2*((time > 25n)*(time < 35n) + "))
        self.assertAlmostEqual(figures["offset_mv"], 0.425, delta=1e-3)
        self.assertEqual(figures["code"], -3)

    def test_record_that_stops_early_gives_no_shift(self):
        figures = run(lambda text: text.replace(" 60n 5 60.05n 6)", ")"))
        self.assertAlmostEqual(figures["offset_mv"], 0.425, delta=1e-3)  # the deck ran
        self.assertIsNone(figures.get("cm_shift_mv"))

    def test_missing_figures_file_gives_nothing(self):
        self.assertEqual(run(lambda text: text.replace("trim_figures.inc", "no_such_figures.inc")), {})


if __name__ == "__main__":
    unittest.main()
