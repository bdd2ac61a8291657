"""The noise bench's figures (the .control block of benches/noise.sp) on a front end with known noise."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import run as run_case  # noqa: E402


def run(edit=lambda text: text):
    return run_case("noise_front_end.sp", edit)


class NoiseFigures(unittest.TestCase):
    def test_known_front_end(self):
        figures = run().figures
        self.assertAlmostEqual(figures["vn_out_uv"], 64.21, delta=0.2)  # kT/C to 2 GHz
        self.assertAlmostEqual(figures["vn_in_uv"], 18.96, delta=0.06)  # over the gain at 10 MHz, 3.3869

    def test_twice_the_gain_halves_the_input_noise(self):
        figures = run(lambda text: text.replace("e1 a 0 inp inn 4", "e1 a 0 inp inn 8")).figures
        self.assertAlmostEqual(figures["vn_out_uv"], 64.21, delta=0.2)
        self.assertAlmostEqual(figures["vn_in_uv"], 9.48, delta=0.03)

    def test_four_times_the_capacitance_halves_the_noise(self):
        # 4 pF: 3.98 MHz, gain at 10 MHz 4/sqrt(1 + 6.317) = 1.4787; (2/pi) atan(502.7) = 0.99873
        figures = run(lambda text: text.replace("c1 lsp 0 1p", "c1 lsp 0 4p")).figures
        self.assertAlmostEqual(figures["vn_out_uv"], 32.17, delta=0.1)
        self.assertAlmostEqual(figures["vn_in_uv"], 21.76, delta=0.07)

    def test_wide_band_noise_counts_to_2_ghz(self):
        # 15.9155 fF: 1 GHz; kT/C (2/pi) atan(2) = (428.4 uV)^2; gain at 10 MHz 3.9998
        figures = run(lambda text: text.replace("c1 lsp 0 1p", "c1 lsp 0 15.9155f")).figures
        self.assertAlmostEqual(figures["vn_out_uv"], 428.4, delta=1.5)
        self.assertAlmostEqual(figures["vn_in_uv"], 107.1, delta=0.4)

    def test_input_without_signal_gives_no_number(self):
        result = run(lambda text: text.replace("ac 0.5", "ac 0").replace("ac -0.5", "ac 0"))
        self.assertEqual(result.analyses(), 3)  # the deck ran: the gain is 0/0, an error that voids the run
        self.assertIn("Error: argument out of range for divide", result.log)
        value = result.figures.get("vn_in_uv")
        self.assertFalse(value is not None and math.isfinite(value))

    def test_missing_inner_node_gives_nothing(self):
        result = run(lambda text: text.replace("* LSP and LSN are inner nodes", "* LSP and LSN are inner nodes\n.ends\n.subckt unused"))
        self.assertNotIn("vn_in_uv", result.figures)


if __name__ == "__main__":
    unittest.main()
