"""Known answers of the receiver's model (model/akara_slicer.py)."""

import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import akara_slicer as model  # noqa: E402

STEP = 1.6e-3
IDEAL = [STEP, 2 * STEP, 4 * STEP, 8 * STEP, -16 * STEP]


class TrimOffset(unittest.TestCase):
    def test_ideal_law(self):
        # code c moves the threshold down by (c + 1/2) steps
        self.assertAlmostEqual(model.trim_offset(0, 1e-3, IDEAL), 1e-3 - 0.8e-3)
        self.assertAlmostEqual(model.trim_offset(-1, 1e-3, IDEAL), 1e-3 + 0.8e-3)
        self.assertAlmostEqual(model.trim_offset(15, 0.0, IDEAL), -15.5 * STEP)
        self.assertAlmostEqual(model.trim_offset(-16, 0.0, IDEAL), 15.5 * STEP)

    def test_search_half_step(self):
        self.assertAlmostEqual(model.trim_offset(0, 0.0, IDEAL, search=True, half_step=0.5), 0.0)

    def test_step_and_range_catch_a_factor_of_two(self):
        self.assertAlmostEqual(model.lsb_step(IDEAL), STEP)
        self.assertAlmostEqual(model.trim_range(IDEAL), 15.5 * STEP)
        self.assertNotAlmostEqual(model.lsb_step([2 * w for w in IDEAL]), STEP)

    def test_dnl(self):
        self.assertLess(max(abs(model.dnl(IDEAL))), 1e-12)
        # a sign bit 10 % light shows at the mid-scale step, -1 to 0
        light = IDEAL[:4] + [-16 * STEP * 0.9]
        self.assertAlmostEqual(max(abs(model.dnl(light))), abs(model.dnl(light)[15]))

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            model.trim_offset(16, 0.0, IDEAL)
        with self.assertRaises(ValueError):
            model.trim_offset(0, 0.0, IDEAL[:4])
        with self.assertRaises(ValueError):
            model.trim_offset(0, 0.0, IDEAL[:4] + [float("nan")])


class Delay(unittest.TestCase):
    def test_fit_recovers_a_known_law(self):
        levels = [2e-3, 10e-3, 50e-3, 200e-3]
        points, delays, edges = [], [], []
        for edge, t0 in ((0, 150e-12), (1, 170e-12)):
            for level in levels:
                points.append(level)
                delays.append(float(model.delay(level, t0, 30e-12, 20e-3)))
                edges.append(edge)
        law = model.fit_delay(points, delays, edges)
        self.assertAlmostEqual(law["tau"], 30e-12, delta=0.5e-12)
        self.assertAlmostEqual(law["t0_rise"], 150e-12, delta=1e-12)
        self.assertAlmostEqual(law["t0_fall"], 170e-12, delta=1e-12)

    def test_edges_not_swapped(self):
        law = model.fit_delay([2e-3, 20e-3, 2e-3, 20e-3], [300e-12, 250e-12, 350e-12, 300e-12], [0, 0, 1, 1])
        self.assertLess(law["t0_rise"], law["t0_fall"])

    def test_garbled_points_fail(self):
        with self.assertRaises(ValueError):
            model.fit_delay([2e-3, 0.0, 5e-3, 1e-3], [1e-10] * 4, [0, 1, 0, 1])
        with self.assertRaises(ValueError):
            model.fit_delay([2e-3, 5e-3, 10e-3, 20e-3], [1e-10] * 4, [0, 0, 0, 0])


class Errors(unittest.TestCase):
    FIT = {"bandwidth": 1e12, "noise": 1e-3, "t0_rise": 100e-12, "t0_fall": 100e-12, "tau": 10e-12, "v1": 1e-3,
           "setup": 100e-12}

    def test_noise_alone_known_answer(self):
        # a fast front end: every sample at full amplitude; 3 sigma gives Q(3)
        ber = model.bit_error_rate(3e-3, 800e6, 0.5, self.FIT)
        self.assertAlmostEqual(ber, 0.5 * math.erfc(3 / math.sqrt(2)), delta=1e-7)

    def test_offset_moves_both_levels(self):
        # an offset of one sigma: half the bits at 2 sigma, half at 4
        ber = model.bit_error_rate(3e-3, 800e6, 0.5, self.FIT, offset=1e-3)
        ones = sum(1 for bit in model.prbs7() if bit > 0)
        expected = (ones * model.normal_cdf(-2.0) + (127 - ones) * model.normal_cdf(-4.0)) / 127
        self.assertAlmostEqual(ber, expected, delta=1e-7)

    def test_slow_front_end_closes_the_eye(self):
        slow = dict(self.FIT, bandwidth=100e6)
        self.assertGreater(model.bit_error_rate(3e-3, 800e6, 0.5, slow), 10 * model.bit_error_rate(3e-3, 800e6, 0.5, self.FIT))

    def test_prbs7_period(self):
        bits = model.prbs7()
        self.assertEqual(len(bits), 127)
        self.assertEqual(int(sum(bits > 0)), 64)

    def test_unresolved_level(self):
        level = model.unresolved_level(200e-12, 100e-12, 10e-12, 1e-3)
        self.assertAlmostEqual(level, 1e-3 / math.expm1(10.0))
        self.assertEqual(model.unresolved_level(50e-12, 100e-12, 10e-12, 1e-3), math.inf)


class LogErrors(unittest.TestCase):
    FIT = Errors.FIT

    def test_log_tail_known_values(self):
        # Q(10) = 7.6198530241605e-24; both sides of the switch to the series agree
        self.assertAlmostEqual(model.log_tail(10.0) / math.log(10), math.log10(7.6198530241605e-24), places=9)
        self.assertAlmostEqual(model.log_tail(20.0), math.log(0.5 * math.erfc(20 / math.sqrt(2))), places=8)
        self.assertAlmostEqual(model.log_tail(0.0), math.log(0.5))
        self.assertAlmostEqual(model.log_tail(-40.0), 0.0)

    def test_log_tail_far_beyond_the_doubles(self):
        # Q(100) = 1.3e-2174: no double holds it, its logarithm is -x^2/2 - ln(x sqrt(2 pi)) + ...
        expected = -5000.0 - math.log(100.0 * math.sqrt(2 * math.pi)) + math.log1p(-1e-4 + 3e-8)
        self.assertAlmostEqual(model.log_tail(100.0), expected, places=9)
        with self.assertRaises(ValueError):
            model.log_tail(float("nan"))

    def test_log_ber_matches_the_plain_one(self):
        ber = model.bit_error_rate(3e-3, 800e6, 0.5, self.FIT)
        self.assertAlmostEqual(model.log10_bit_error_rate(3e-3, 800e6, 0.5, self.FIT), math.log10(ber), places=9)
        self.assertAlmostEqual(ber, 0.5 * math.erfc(3 / math.sqrt(2)), delta=1e-7)

    def test_log_ber_is_a_number_where_the_ber_underflows(self):
        # 50 sigma: Q(50) = 2.1e-545, so the BER is 0.0 as a double but its log is finite
        log10_ber = model.log10_bit_error_rate(50e-3, 800e6, 0.5, self.FIT)
        self.assertEqual(model.bit_error_rate(50e-3, 800e6, 0.5, self.FIT), 0.0)
        self.assertAlmostEqual(log10_ber, model.log_tail(50.0) / math.log(10), delta=1e-6)
        self.assertLess(log10_ber, -540)

    def test_metastability_adds_where_time_runs_out(self):
        # a regeneration too slow for the bit: the unresolved window covers the eye, BER 1
        slow = dict(self.FIT, tau=1e-9, v1=1.0)
        self.assertGreater(model.log10_bit_error_rate(50e-3, 800e6, 0.5, slow), -1e-3)
        # a window of +-1 uV at 50 sigma: phi integrated over 50 +- 0.001, which is
        # 2e-3 phi(50) sinh(0.05)/0.05
        narrow = model.log_metastable_probability(50e-3, 1e-3, 1e-6)
        expected = math.log(2e-3) - 1250.0 - 0.5 * math.log(2 * math.pi) + math.log(math.sinh(0.05) / 0.05)
        self.assertAlmostEqual(narrow, expected, places=6)
        # a window of 1e-12 V is its width times the density
        tiny = model.log_metastable_probability(50e-3, 1e-3, 1e-12)
        self.assertAlmostEqual(tiny, math.log(2e-9) - 1250.0 - 0.5 * math.log(2 * math.pi), places=6)


class Replay(unittest.TestCase):
    def test_no_noise_every_part_within_half_a_step(self):
        # zero noise, a half step of exactly one half, offsets inside the range: the search ends
        # on the code whose threshold is nearest zero
        rng = np.random.default_rng(5)
        raw = rng.uniform(-15 * STEP, 15 * STEP, 2000)
        result = model.trim_yield(raw, IDEAL, 0.5, 0.0, rng)
        self.assertEqual(result["over_half_step"], 0.0)
        self.assertEqual(result["within"], 1.0)
        self.assertLessEqual(float(np.max(np.abs(result["residual"]))), STEP / 2 + 1e-12)
        expected = np.floor(raw / STEP).astype(int)
        self.assertTrue(np.array_equal(result["codes"], expected))

    def test_sign_of_the_code(self):
        # a positive raw offset needs a positive code, which moves the threshold down
        codes = model.trim_search(np.array([10 * STEP + 0.3 * STEP, -7 * STEP + 0.6 * STEP]), IDEAL, 0.5, 0.0,
                                  np.random.default_rng(1))
        self.assertEqual(codes.tolist(), [10, -7])

    def test_out_of_range_parts_end_at_the_last_code(self):
        codes = model.trim_search(np.array([40e-3, -40e-3]), IDEAL, 0.5, 0.0, np.random.default_rng(1))
        self.assertEqual(codes.tolist(), [15, -16])
        result = model.trim_yield(np.array([40e-3]), IDEAL, 0.5, 0.0, np.random.default_rng(1))
        self.assertEqual(result["within"], 0.0)

    def test_no_half_step_misses_by_up_to_a_step(self):
        # without the search's half step the code lands one low half the time
        rng = np.random.default_rng(2)
        raw = rng.uniform(-10 * STEP, 10 * STEP, 4000)
        result = model.trim_yield(raw, IDEAL, 0.0, 0.0, rng)
        self.assertAlmostEqual(result["over_half_step"], 0.5, delta=0.05)

    def test_majority_of_sixteen_with_noise(self):
        # a threshold exactly at zero while searching: the trial is a fair coin, 8 or more of
        # 16 ones clears it with probability 0.598
        rng = np.random.default_rng(3)
        raw = np.zeros(20000)    # code 0 searching sits at zero, the MSB trial alone decides
        codes = model.trim_search(raw, IDEAL, 0.5, 1e-3, rng)
        negative = float(np.mean(codes < 0))
        self.assertAlmostEqual(negative, 0.5982, delta=0.015)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            model.trim_search(np.zeros(3), IDEAL[:4], 0.5, 0.0, np.random.default_rng(1))
        with self.assertRaises(ValueError):
            model.trim_search(np.zeros(3), IDEAL, 0.5, -1.0, np.random.default_rng(1))


class Params(unittest.TestCase):
    def test_written_in_microvolts(self):
        fit = {"run": "build/x", "corner": "tt",
               "model": {"step": 1.3e-3, "half_step": 0.35, "search_shift": 0.455e-3, "noise": 110e-6,
                         "sigma_raw": 2e-3}}
        with tempfile.TemporaryDirectory() as folder:
            source, out = os.path.join(folder, "fit.json"), os.path.join(folder, "p.svh")
            with open(source, "w") as handle:
                json.dump(fit, handle)
            model.write_params(source, out)
            with open(out) as handle:
                text = handle.read()
        self.assertTrue(text.startswith("// Generated by model/akara_slicer.py"))
        self.assertIn("localparam int STEP_UV = 1300;", text)
        self.assertIn("localparam int HALF_STEP_UV = 455;", text)
        self.assertIn("localparam int NOISE_UV = 110;", text)
        self.assertIn("localparam int SIGMA_RAW_UV = 2000;", text)

    def test_missing_field_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "fit.json")
            with open(source, "w") as handle:
                json.dump({"run": "x", "corner": "tt", "model": {"step": 1e-3}}, handle)
            with self.assertRaises(ValueError):
                model.write_params(source, os.path.join(folder, "p.svh"))


if __name__ == "__main__":
    unittest.main()
