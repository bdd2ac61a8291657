"""The PRBS7 stimulus and the DOUT bit check, on records with known answers."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import prbs  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.2
LATENCY = 2  # DOUT shows bit k before rising edge k + 2: written here, not read from the checker

# x^7 + x^6 + 1 from all ones, one period
PRBS7 = ("1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101"
         "101111011000110100101110111001100101010")


def record(path, bits_out, latency=LATENCY, swing=VDD, clock=True, step=25e-12):
    """A DOUT record as wrdata writes it: clock edges at k tbit, DOUT = bit k after edge k + latency - 1."""
    count = len(bits_out) + latency + 2
    rows = []
    time = 0.0
    while time < count * PERIOD:
        phase = (time % PERIOD) / PERIOD
        level = swing if clock and 0.05 < phase < 0.55 else 0.0
        edge = int((time - 0.1 * PERIOD) // PERIOD)  # DOUT moves 0.1 tbit after an edge
        bit = edge - (latency - 1)
        value = bits_out[bit] * swing if 0 <= bit < len(bits_out) else 0.0
        rows.append(f"{time:.6e} {level:.4f} {time:.6e} {value:.4f}")
        time += step
    with open(path, "w") as stream:
        stream.write("\n".join(rows) + "\n")


def pwl_at(points, when):
    """The PWL's level at a time, points as (time, level) pairs."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1
    raise AssertionError(f"the stimulus has no point around {when:.4g} s")


class Sequence(unittest.TestCase):
    def test_prbs7_bits(self):
        self.assertEqual("".join(map(str, prbs.prbs7())), PRBS7)
        self.assertEqual(prbs.pattern(), [int(bit) for bit in "0101010101010101" + PRBS7 + "0101"])

    def test_stimulus_at_mid_bit(self):
        for rate in (800e6, 1.25e9):
            lines = prbs.stimulus(rate).split("\n")
            points = [(float(time), float(level)) for time, level in
                      (line.split()[1:] for line in lines if line.startswith("+ ") and len(line.split()) == 3)]
            expected = [int(bit) for bit in "0101010101010101" + PRBS7 + "0101"]
            self.assertEqual(len(expected), 147)
            for k, bit in enumerate(expected):
                level = pwl_at(points, 5e-9 + (k + 0.5) / rate)  # first edge at 5 ns
                self.assertAlmostEqual(level, 2 * bit - 1, delta=1e-9, msg=f"bit {k} at {rate:g} b/s")

    def test_prbs7_is_maximal(self):
        bits = prbs.prbs7()
        self.assertEqual(len(bits), 127)
        self.assertEqual(sum(bits), 64)
        text = "".join(map(str, bits))
        self.assertIn("1111111", text)
        self.assertNotIn("11111111", text)
        self.assertIn("000000", text)
        self.assertNotIn("0000000", text)

    def test_stimulus_edges(self):
        lines = prbs.stimulus(800e6).split("\n")
        self.assertIn("tbit=1.25e-09", lines[1])
        points = [line.split()[1:] for line in lines if line.startswith("+ ") and len(line.split()) == 3]
        times = [float(time) for time, _ in points]
        self.assertEqual(times, sorted(times))
        ramps = [float(later) - float(earlier) for (earlier, a), (later, b) in zip(points, points[1:]) if a != b]
        self.assertEqual(len(ramps), sum(a != b for a, b in zip(prbs.pattern(), prbs.pattern()[1:])))
        self.assertTrue(all(abs(ramp - prbs.EDGE) < 1e-15 for ramp in ramps))
        levels = {level for _, level in points}
        self.assertEqual(levels, {"1", "-1"})


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "dout.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_clean_record(self):
        record(self.path, prbs.pattern())
        self.assertEqual(prbs.errors(self.path), 0)

    def test_one_and_three_wrong(self):
        bits = prbs.pattern()
        one = list(bits)
        one[prbs.PREAMBLE + 40] ^= 1
        record(self.path, one)
        self.assertEqual(prbs.errors(self.path), 1)
        three = list(bits)
        for k in (prbs.PREAMBLE, prbs.PREAMBLE + 63, prbs.PREAMBLE + 126):
            three[k] ^= 1
        record(self.path, three)
        self.assertEqual(prbs.errors(self.path), 3)

    def test_errors_outside_the_sequence_are_not_counted(self):
        bits = list(prbs.pattern())
        bits[prbs.PREAMBLE - 1] ^= 1
        bits[prbs.PREAMBLE + 127] ^= 1
        record(self.path, bits)
        self.assertEqual(prbs.errors(self.path), 0)

    def test_inverted_output(self):
        record(self.path, [1 - bit for bit in prbs.pattern()])
        self.assertEqual(prbs.errors(self.path), 127)

    def test_latency_off_by_one(self):
        record(self.path, prbs.pattern(), latency=3)
        self.assertGreater(prbs.errors(self.path), 40)
        record(self.path, prbs.pattern(), latency=1)
        self.assertGreater(prbs.errors(self.path), 40)

    def test_check_prints_errors_and_bits_right(self):
        bits = list(prbs.pattern())
        for k in (prbs.PREAMBLE + 5, prbs.PREAMBLE + 6, prbs.PREAMBLE + 100):
            bits[k] ^= 1
        record(self.path, bits)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(prbs.main(["check", self.path]), 0)
        self.assertEqual(printed.getvalue().split("\n"), ["errors = 3", "bits_right = 124", ""])
        record(self.path, prbs.pattern())
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(prbs.main(["check", self.path]), 0)
        self.assertIn("bits_right = 127", printed.getvalue())

    def test_output_between_the_rails(self):
        record(self.path, [0.5] * len(prbs.pattern()))
        self.assertEqual(prbs.errors(self.path), 127)

    def test_missing_record_fails(self):
        with self.assertRaises(prbs.RecordError):
            prbs.errors(self.path)
        self.assertEqual(prbs.main(["check", self.path]), 1)

    def test_garbled_record_fails(self):
        with open(self.path, "w") as stream:
            stream.write("0 0 0 0\n1e-9 garbage 1e-9 1.2\n")
        with self.assertRaises(prbs.RecordError):
            prbs.errors(self.path)
        with open(self.path, "w") as stream:
            stream.write("0 0 0\n")
        with self.assertRaises(prbs.RecordError):
            prbs.errors(self.path)

    def test_short_or_dead_clock_fails(self):
        record(self.path, prbs.pattern()[:100])
        with self.assertRaises(prbs.RecordError):
            prbs.errors(self.path)
        record(self.path, prbs.pattern(), clock=False)
        with self.assertRaises(prbs.RecordError):
            prbs.errors(self.path)


if __name__ == "__main__":
    unittest.main()
