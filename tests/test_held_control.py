"""The held bench's control block (benches/held.sp with held_read.inc and held_figures.inc) on an
ideal receiver of known trip points (tests/cases/held_ideal.sp): four transients, the code
passed from the first to the next, temperature and supplies changed between them (ngspice, no kit)."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import BENCHES, run as run_case  # noqa: E402


def includes(text):
    """The bench's includes from the benches folder."""
    for name in ("held_read.inc", "held_figures.inc"):
        text = text.replace(f".include {name}", f".include {BENCHES}/{name}")
    return text


def run(edit=lambda text: text):
    return run_case("held_ideal.sp", lambda text: edit(includes(text)))


class HeldControl(unittest.TestCase):
    def test_known_answers(self):
        done = run()
        self.assertEqual(done.figures.get("code"), 4, done.log[-3000:])
        expected = {"offset_raw_mv": 2.325, "offset_27_mv": -0.075, "offset_cold_mv": -1.525,
                    "offset_hot_mv": 1.625, "offset_held_mv": 1.625, "raw_repeat_mv": 0.0}
        for name, value in expected.items():
            self.assertIsNotNone(done.figures.get(name), name)
            self.assertAlmostEqual(done.figures[name], value, delta=1e-3, msg=name)
        # temperature and supply of each transient
        temperatures = [line.split()[5] for line in done.log.splitlines() if line.startswith("Doing analysis at TEMP")]
        self.assertEqual(sorted(set(temperatures)), ["-40.000000", "105.000000", "27.000000"])

    def test_worse_end_the_cold_one(self):
        # the temperature slope reversed: -40 C +1.175 mV, 105 C -1.525 mV
        done = run(lambda text: text.replace("tc=20u", "tc=-20u"))
        self.assertAlmostEqual(done.figures["offset_cold_mv"], 1.175, delta=1e-3)
        self.assertAlmostEqual(done.figures["offset_hot_mv"], -1.525, delta=1e-3)
        self.assertAlmostEqual(done.figures["offset_held_mv"], -1.525, delta=1e-3)

    def test_search_that_never_ends_fails_the_trimmed_figures(self):
        done = run(lambda text: text.replace("held_delay=10n", "held_delay=10u"))
        for name in ("code", "offset_27_mv", "offset_cold_mv", "offset_hot_mv", "offset_held_mv"):
            self.assertIn(name, done.figures, name)
            self.assertIsNone(done.figures[name], name)
        self.assertAlmostEqual(done.figures["offset_raw_mv"], 2.325, delta=1e-3)
        self.assertAlmostEqual(done.figures["raw_repeat_mv"], 0.0, delta=1e-3)

    def test_trip_beyond_the_window_is_saturated(self):
        # +20 mV at 105 C: beyond the ends' +-12.8 mV window
        done = run(lambda text: text.replace("(temper - 27)", "(temper - 27) + 20m*(temper > 100)"))
        self.assertIsNone(done.figures["offset_hot_mv"])
        self.assertIsNone(done.figures["offset_held_mv"])
        self.assertAlmostEqual(done.figures["offset_cold_mv"], -1.525, delta=1e-3)

    def test_unknown_decision_fails(self):
        # DEC at mid-rail at -40 C
        done = run(lambda text: text.replace("out_high={vdd} t_rise", "out_high={vdd*(1 - 0.5*(temper < 0))} t_rise"))
        self.assertIsNone(done.figures["offset_cold_mv"])
        self.assertAlmostEqual(done.figures["offset_hot_mv"], 1.625, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
