"""The delay bench's measures (the .meas lines of benches/delay.sp) on records with known delays."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import run as run_case  # noqa: E402


def run(edit=lambda text: text):
    return run_case("delay_record.sp", edit)


def delays(rise, fall):
    return lambda text: text.replace(".param trise=300p tfall=420p", f".param trise={rise}p tfall={fall}p")


class DelayFigures(unittest.TestCase):
    def test_worst_is_the_fall(self):
        figures = run(delays(300, 420)).figures
        self.assertAlmostEqual(figures["tcq_rise_ps"], 300.0, delta=0.5)
        self.assertAlmostEqual(figures["tcq_fall_ps"], 420.0, delta=0.5)
        self.assertAlmostEqual(figures["tcq_ps"], 420.0, delta=0.5)

    def test_worst_is_the_rise(self):
        figures = run(delays(420, 300)).figures
        self.assertAlmostEqual(figures["tcq_rise_ps"], 420.0, delta=0.5)
        self.assertAlmostEqual(figures["tcq_fall_ps"], 300.0, delta=0.5)
        self.assertAlmostEqual(figures["tcq_ps"], 420.0, delta=0.5)

    def test_a_decision_a_period_late_reads_late(self):
        # DEC rises 1.55 ns after edge 8: past edge 9, and the measure must not wrap it
        figures = run(delays(1550, 300)).figures
        self.assertAlmostEqual(figures["tcq_rise_ps"], 1550.0, delta=0.5)
        self.assertAlmostEqual(figures["tcq_ps"], 1550.0, delta=0.5)

    def test_dec_that_never_falls_fails(self):
        result = run(lambda text: text.replace(" {e10+tfall-20p} {vdd} {e10+tfall+20p} 0)", ")"))
        self.assertEqual(result.analyses(), 1)
        self.assertAlmostEqual(result.figures["tcq_rise_ps"], 300.0, delta=0.5)  # the deck ran
        self.assertIn("tcq_ps", result.figures)
        self.assertIsNone(result.figures["tcq_ps"])

    def test_dead_clock_fails(self):
        result = run(lambda text: text.replace("vclk clk 0 pulse(0 {vdd}", "vclk clk 0 pulse(0 0"))
        self.assertEqual(result.analyses(), 1)
        self.assertIsNone(result.figures["tcq_ps"])


if __name__ == "__main__":
    unittest.main()
