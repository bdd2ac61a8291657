"""The DAC-step bench's figures (the .control block of benches/dac_step.sp) on a record with known results."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import run as run_case  # noqa: E402


def run(edit=lambda text: text):
    return run_case("dac_record.sp", edit)


class DacStepFigures(unittest.TestCase):
    def test_known_record(self):
        figures = run().figures
        self.assertAlmostEqual(figures["step_mv"], 1.6, delta=1e-4)               # -1 against 0
        self.assertAlmostEqual(figures["step_mean_mv"], 40 / 31, delta=1e-4)      # -16 against 15
        self.assertAlmostEqual(figures["range_mv"], 20.0, delta=1e-4)
        self.assertAlmostEqual(figures["search_shift_steps"], 0.375, delta=1e-4)

    def test_pins_swapped_keep_the_ratio_and_flip_the_rest(self):
        figures = run(lambda text: text.replace("vpadp padp 0", "vpadp padn 0").replace("vpadn padn 0", "vpadn padp 0")).figures
        self.assertAlmostEqual(figures["step_mv"], -1.6, delta=1e-3)
        self.assertAlmostEqual(figures["range_mv"], -20.0, delta=1e-3)
        self.assertAlmostEqual(figures["search_shift_steps"], 0.375, delta=1e-3)

    def test_flags_fail_the_figures(self):
        for flag in ("sat3", "inv5"):
            result = run(lambda text: text.replace(f"{flag}=0", f"{flag}=1"))
            self.assertEqual(result.analyses(), 1, flag)
            self.assertIn("step_mv", result.figures, flag)  # printed, as failed
            self.assertIsNone(result.figures["step_mv"], flag)
            self.assertNotIn("search_shift_steps", result.figures, flag)

    def test_record_that_stops_early_gives_nothing(self):
        result = run(lambda text: text.replace(" 50n 4 50.05n 5)", ")"))
        self.assertEqual(result.analyses(), 1)
        self.assertIsNone(result.figures.get("search_shift_steps"))


if __name__ == "__main__":
    unittest.main()
