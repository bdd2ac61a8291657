"""Known answers of the receiver's model (model/akara_slicer.py)."""

import json
import math
import os
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import akara_slicer as model  # noqa: E402
import bench  # noqa: E402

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


class NullReading(unittest.TestCase):
    """The model bench's reading of a threshold: straight lines through two splits, DEC's bracket."""

    def test_known_zeros(self):
        # late splits +0.1 and -0.3 V at 1 and 2 mV: zero a quarter of the way, 1.25 mV
        read = bench.reading(1e-3, 2e-3, (0.1, -0.3), (0.05, -0.05), (False, True), "case")
        self.assertAlmostEqual(read["late"], 1.25e-3, delta=1e-9)
        self.assertAlmostEqual(read["early"], 1.5e-3, delta=1e-9)
        self.assertTrue(read["below"] and read["above"])

    def test_late_zero_kept_within_the_inputs_early_not(self):
        read = bench.reading(1e-3, 2e-3, (0.3, 0.1), (0.3, 0.1), (False, False), "case")
        self.assertEqual(read["late"], 2e-3)
        self.assertAlmostEqual(read["early"], 2.5e-3, delta=1e-9)
        self.assertFalse(read["above"])

    def test_dec_falling_or_flat_splits_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.reading(1e-3, 2e-3, (0.1, -0.3), (0.05, -0.05), (True, False), "case")
        with self.assertRaises(bench.BenchError):
            bench.reading(1e-3, 2e-3, (0.1, 0.1), (0.05, -0.05), (False, True), "case")

    def values(self, dec_high=1.2):
        return {"n0_late_1": 0.1, "n0_late_2": -0.3, "n0_early_1": 0.05, "n0_early_2": -0.05,
                "n0_dec_1": 0.0, "n0_dec_2": dec_high}

    def test_read_null_names_and_rails(self):
        runs = [((27.0, 1.2, 3.3), [(0, 0, 1.5e-3, 0.5e-3)])]
        (read,), = bench.read_null(self.values(), runs, "case")
        self.assertAlmostEqual(read["late"], 1.25e-3, delta=1e-9)
        with self.assertRaises(bench.BenchError):
            bench.read_null(self.values(dec_high=0.6), runs, "case")     # DEC between the rails
        values = self.values()
        del values["n0_dec_2"]
        with self.assertRaises(bench.BenchError):
            bench.read_null(values, runs, "case")
        values = self.values()
        values["n0_late_1"] = float("nan")
        with self.assertRaises(bench.BenchError):
            bench.read_null(values, runs, "case")


class ThresholdSearch(unittest.TestCase):
    def state(self, centre, width):
        return {"centre": centre, "width": width, "low": -math.inf, "high": math.inf}

    def read(self, below, above, late=0.0, early=0.0):
        return {"below": below, "above": above, "late": late, "early": early}

    def test_bracket_within_final_is_found(self):
        state = self.state(1e-3, 0.4e-3)
        self.assertAlmostEqual(bench.next_reading(state, self.read(True, True, late=1.1e-3), 0.4e-3), 1.1e-3)

    def test_bracket_wider_than_final_narrows_around_the_late_zero(self):
        state = self.state(1e-3, 0.4e-3)
        self.assertIsNone(bench.next_reading(state, self.read(True, True, late=1.1e-3), 0.2e-3))
        self.assertAlmostEqual(state["centre"], 1.1e-3)
        self.assertAlmostEqual(state["width"], 0.2e-3)
        self.assertAlmostEqual(state["low"], 0.6e-3)
        self.assertAlmostEqual(state["high"], 1.4e-3)

    def test_moves_toward_decs_side(self):
        # both inputs read 1: the threshold lies below, and the next inputs too
        state = self.state(1e-3, 0.4e-3)
        self.assertIsNone(bench.next_reading(state, self.read(False, True, early=0.5e-3), 0.4e-3))
        self.assertAlmostEqual(state["centre"], 0.6e-3 - 0.4e-3)
        self.assertLess(state["centre"] + state["width"], 0.6e-3 + 1e-12)
        # both read 0: above, at the early zero where that lies further, within MOST_MOVE of the input
        state = self.state(1e-3, 0.4e-3)
        self.assertIsNone(bench.next_reading(state, self.read(True, False, early=2.5e-3), 0.4e-3))
        self.assertAlmostEqual(state["centre"], 2.5e-3)
        state = self.state(1e-3, 0.4e-3)
        bench.next_reading(state, self.read(True, False, early=20e-3), 0.4e-3)
        self.assertAlmostEqual(state["centre"], 1.4e-3 + bench.MOST_MOVE)
        # a wide reading that brackets: narrow, about the early zero
        state = self.state(0.0, 3e-3)
        self.assertIsNone(bench.next_reading(state, self.read(True, True, late=0.0, early=1.2e-3), 0.4e-3))
        self.assertAlmostEqual(state["centre"], 1.2e-3)
        self.assertAlmostEqual(state["width"], bench.NULL_HALF_WIDTH)

    def test_history_band_settles_between_disagreeing_readings(self):
        # 0 at 1.4 mV in one reading, 1 at 1.4 mV in another: the threshold is there, in either order
        zeros = (1.0e-3, self.read(True, False))        # inputs 0.6 and 1.4 mV, both read 0
        ones = (1.8e-3, self.read(False, True))         # inputs 1.4 and 2.2 mV, both read 1
        for first, second in ((zeros, ones), (ones, zeros)):
            state = self.state(first[0], 0.4e-3)
            self.assertIsNone(bench.next_reading(state, first[1], 0.1e-3))
            state["centre"], state["width"] = second[0], 0.4e-3
            self.assertAlmostEqual(bench.next_reading(state, dict(second[1], late=5e-3), 0.1e-3), 1.4e-3)


class RepeatCheck(unittest.TestCase):
    def test_picks_the_largest_change_in_either_order(self):
        self.assertAlmostEqual(bench.worst_change([5e-6, -20e-6]), 20e-6)
        self.assertAlmostEqual(bench.worst_change([-20e-6, 5e-6]), 20e-6)

    def test_a_new_draw_or_no_reading_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.worst_change([1e-6, 2 * bench.REPEAT_LIMIT])
        with self.assertRaises(bench.BenchError):
            bench.worst_change([])
        with self.assertRaises(bench.BenchError):
            bench.worst_change([float("nan")])


class NgspiceLog(unittest.TestCase):
    """Lines of an ngspice log that void the model bench's run."""

    def failed(self, text):
        return re.search(bench.NGSPICE_FAILED, text, re.M) is not None

    def test_a_command_or_parameter_not_taken_voids_the_run(self):
        self.assertTrue(self.failed("Error: parameter 'c9' not found,\n   command 'alterparam' skipped\n"))
        self.assertTrue(self.failed("optoin: no such command available in ngspice\n"))
        self.assertTrue(self.failed("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"))
        self.assertTrue(self.failed("Note: Transient op started\n"))

    def test_a_clean_log_passes(self):
        self.assertFalse(self.failed("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                                     "Note: Starting dynamic gmin stepping\nn0_late_1 = 1.2e-01\n"))


class Conditions(unittest.TestCase):
    def setUp(self):
        self.saved = {name: os.environ.get(name) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDH")}

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    def test_corner_at_an_end_or_elsewhere(self):
        os.environ.update(SIGNOFF_TEMP="-40", SIGNOFF_VDD="1.08", SIGNOFF_VDDH="3.0")
        conditions, own = bench.corner_conditions()
        self.assertEqual((own, len(conditions)), (bench.COLD, 3))
        os.environ.update(SIGNOFF_TEMP="27", SIGNOFF_VDD="1.08", SIGNOFF_VDDH="3.3")
        conditions, own = bench.corner_conditions()
        self.assertEqual(own, bench.CORNER)
        self.assertEqual(conditions[own], (27.0, 1.08, 3.3))

    def test_missing_or_garbled_corner_fails(self):
        os.environ.pop("SIGNOFF_VDDH", None)
        with self.assertRaises(bench.BenchError):
            bench.corner_conditions()
        os.environ.update(SIGNOFF_TEMP="hot", SIGNOFF_VDD="1.2", SIGNOFF_VDDH="3.3")
        with self.assertRaises(bench.BenchError):
            bench.corner_conditions()

    def test_temperature_set_after_the_reset(self):
        lines = bench.condition_lines((105.0, 1.32, 3.6), [("c0", 1e-3)])
        self.assertEqual(lines, ["alterparam vdd=1.32", "alterparam vddh=3.6", "alterparam c0=0.001", "reset",
                                 "option temp=105"])


class HeldTrim(unittest.TestCase):
    ROOM = {"bit_weights": IDEAL, "search_shift": 0.5 * STEP}

    def test_known_residual_at_each_end(self):
        # 10.3 steps: code 10 at room, threshold -0.2 steps; 3.2 mV of drift reads 2.88 mV
        raw = np.array([[10.3 * STEP, 10.3 * STEP + 3.2e-3, 10.3 * STEP]])
        result = model.held_yield(self.ROOM, [{"bit_weights": IDEAL}] * 2, raw, 0.0, np.random.default_rng(1))
        self.assertEqual(result["codes"].tolist(), [10])
        self.assertAlmostEqual(result["residuals"][0, 0], -0.2 * STEP + 3.2e-3, delta=1e-12)
        self.assertEqual(result["within"], 1.0)
        # the other sign of drift reads -3.52 mV, beyond the limit
        raw[0, 1] = 10.3 * STEP - 3.2e-3
        self.assertEqual(model.held_yield(self.ROOM, [{"bit_weights": IDEAL}] * 2, raw, 0.0,
                                          np.random.default_rng(1))["within"], 0.0)

    def test_the_end_uses_its_own_dac(self):
        # a DAC 10 % stronger at the end moves code 10's threshold by 1.05 steps
        raw = np.array([[10.3 * STEP, 10.3 * STEP, 10.3 * STEP]])
        strong = [1.1 * w for w in IDEAL]
        result = model.held_yield(self.ROOM, [{"bit_weights": strong}, {"bit_weights": IDEAL}], raw, 0.0,
                                  np.random.default_rng(1))
        self.assertAlmostEqual(result["residuals"][0, 0], (10.3 - 1.1 * 10.5) * STEP, delta=1e-12)
        self.assertAlmostEqual(result["residuals"][0, 1], -0.2 * STEP, delta=1e-12)

    def test_a_part_out_at_either_end_fails_whichever_end(self):
        good, bad = 10.3 * STEP, 10.3 * STEP + 4e-3
        for row in ([good, bad, good], [good, good, bad]):
            raw = np.array([[good, good, good], row])
            result = model.held_yield(self.ROOM, [{"bit_weights": IDEAL}] * 2, raw, 0.0, np.random.default_rng(1))
            self.assertEqual(result["within"], 0.5)
            self.assertAlmostEqual(result["worst"], 4e-3 - 0.2 * STEP, delta=1e-12)

    def test_draw_keeps_the_seeds_spread_and_drifts(self):
        # seeds with raw sigma 2 mV at room, a drift to the cold end of sigma 1 mV, none to the hot
        rng = np.random.default_rng(7)
        room = rng.standard_normal(400) * 2e-3
        cold = room + rng.standard_normal(400) * 1e-3
        seeds = np.column_stack([room, cold, room])
        parts = model.draw_held([0.5e-3, -1e-3, 0.0], seeds, 200000, np.random.default_rng(3))
        self.assertAlmostEqual(float(np.mean(parts[:, 0])), 0.5e-3, delta=0.05e-3)
        self.assertAlmostEqual(float(np.mean(parts[:, 1] - parts[:, 0])), -1e-3, delta=0.05e-3)
        self.assertAlmostEqual(float(np.std(parts[:, 0])), float(np.std(room, ddof=1)), delta=0.05e-3)
        self.assertAlmostEqual(float(np.std(parts[:, 1] - parts[:, 0])), float(np.std(cold - room, ddof=1)),
                               delta=0.03e-3)
        self.assertLess(float(np.max(np.abs(parts[:, 2] - parts[:, 0]))), 1e-9)

    def test_garbled_draws_and_fits_fail(self):
        rng = np.random.default_rng(1)
        seeds = np.ones((12, 3)) + np.arange(36).reshape(12, 3) * 1e-4
        with self.assertRaises(ValueError):
            model.draw_held([0.0, 0.0], seeds, 10, rng)
        with self.assertRaises(ValueError):
            model.draw_held([0.0, 0.0, 0.0], seeds[:3], 10, rng)
        nan = seeds.copy()
        nan[4, 1] = float("nan")
        with self.assertRaises(ValueError):
            model.draw_held([0.0, 0.0, 0.0], nan, 10, rng)
        with self.assertRaises(ValueError):
            model.held_replay({"conditions": {"room": {}}, "noise_room": 1e-4}, 10, rng)
        with self.assertRaises(ValueError):
            model.held_yield(self.ROOM, [{"bit_weights": IDEAL}], np.zeros((3, 3)), 0.0, rng)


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
