"""The loop-gain measure of the loop bench, on loops with known answers (ngspice, no kit)."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import run as run_case  # noqa: E402


def run(edit=lambda text: text, case="loop_two_pole.sp"):
    return run_case(case, edit)


class LoopGain(unittest.TestCase):
    def assertRan(self, result):
        """Both AC runs gave data: an absent figure then means the measure found none."""
        self.assertEqual(result.analyses(), 2, result.log[-2000:])

    def test_two_pole_loop(self):
        figures = run().figures
        self.assertAlmostEqual(figures["loop_dc_gain"], 50.0, delta=0.25)
        self.assertAlmostEqual(figures["unity_hz"] / 82.0e6, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["pm_deg"], 52.1, delta=0.5)

    def test_slower_second_pole_has_less_margin(self):
        figures = run(lambda text: text.replace("cb b 0 1.5915494p", "cb b 0 3.1830989p")).figures
        self.assertAlmostEqual(figures["pm_deg"], 39.5, delta=0.5)  # 50 MHz second pole, computed by hand

    def test_three_crossings_worst_first(self):
        # 58.8 deg at 42.4 MHz, then 206.9 and 124.2 deg: the margin is the first crossing's
        figures = run(case="loop_worst_first.sp").figures
        self.assertAlmostEqual(figures["loop_dc_gain"], 50.0, delta=0.25)
        self.assertAlmostEqual(figures["pm_deg"], 58.8, delta=0.5)
        self.assertAlmostEqual(figures["unity_hz"] / 42.4e6, 1.0, delta=0.01)

    def test_three_crossings_worst_last(self):
        # 83.4 deg at 129.1 MHz, 66.7 at 227.0 MHz, -33.2 at 325.9 MHz: the margin is the last
        # crossing's, so a measure that reads the first fall only gives 83.4 here
        figures = run(case="loop_worst_last.sp").figures
        self.assertAlmostEqual(figures["loop_dc_gain"], 50.0, delta=0.25)
        self.assertAlmostEqual(figures["pm_deg"], -33.2, delta=1.5)  # the phase turns fast there
        self.assertAlmostEqual(figures["unity_hz"] / 325.9e6, 1.0, delta=0.01)

    def test_positive_feedback_has_no_margin(self):
        result = run(lambda text: text.replace("g1 probe_drive 0 b 0 1m", "g1 0 probe_drive b 0 1m"))
        self.assertRan(result)
        self.assertAlmostEqual(result.figures["loop_dc_gain"], 50.0, delta=0.25)
        self.assertIn("pm_deg", result.figures)  # printed, as failed
        self.assertIsNone(result.figures["pm_deg"])

    def test_probe_turned_round_is_not_a_pass(self):
        result = run(lambda text: text.replace("vprobe probe_load probe_drive", "vprobe probe_drive probe_load"))
        self.assertRan(result)
        pm = result.figures.get("pm_deg")
        self.assertFalse(pm is not None and abs(pm - 52.1) < 5)

    def test_loop_without_gain_gives_nothing(self):
        result = run(lambda text: text.replace("g1 probe_drive 0 b 0 1m", "g1 probe_drive 0 b 0 10u"))
        self.assertRan(result)
        self.assertNotIn("pm_deg", {name for name, value in result.figures.items() if value is not None})

    def test_missing_measure_gives_nothing(self):
        result = run(lambda text: text.replace("loop_gain.inc", "no_such_loop_gain.inc"))
        self.assertEqual(result.analyses(), 0)
        self.assertEqual(result.figures, {})


if __name__ == "__main__":
    unittest.main()
