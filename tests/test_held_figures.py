"""The held bench's figures (benches/held_figures.inc) on a record with known results (ngspice, no kit)."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import figures  # noqa: E402

FIGURES = ("offset_raw_mv", "code", "offset_27_mv", "offset_cold_mv", "offset_hot_mv", "offset_held_mv",
           "raw_repeat_mv")


def run(edit=lambda text: text):
    return figures("held_record.sp", "held_figures.inc", edit)


def setting(name, value):
    """Edit: the record's held_NAME set to value."""
    def edit(text):
        start = text.index(f"set held_{name} = ")
        end = text.index("\n", start)
        return text[:start] + f"set held_{name} = {value}" + text[end:]
    return edit


def dropping(name):
    """Edit: the record's held_NAME left out."""
    def edit(text):
        start = text.index(f"set held_{name} = ")
        end = text.index("\n", start)
        return text[:start] + text[end + 1:]
    return edit


def chain(*edits):
    def edit(text):
        for one in edits:
            text = one(text)
        return text
    return edit


class HeldFigures(unittest.TestCase):
    def assertFigures(self, found, expected):
        for name in FIGURES:
            self.assertIn(name, found, name)
            if expected[name] is None:
                self.assertIsNone(found[name], name)
            else:
                self.assertIsNotNone(found[name], name)
                self.assertAlmostEqual(found[name], expected[name], delta=1e-4, msg=name)

    def test_known_record(self):
        self.assertFigures(run(), {
            "offset_raw_mv": 2.125, "code": -3, "offset_27_mv": 0.225, "offset_cold_mv": -1.475,
            "offset_hot_mv": 2.025, "offset_held_mv": 2.025, "raw_repeat_mv": 0.05})

    def test_worse_end_in_either_order(self):
        # cold the worse end, negative
        found = run(chain(setting("cold_p", "-2.60e-3"), setting("hot_p", "1.00e-3")))
        self.assertAlmostEqual(found["offset_held_mv"], -2.575, delta=1e-4)
        # hot the worse end, negative
        found = run(chain(setting("cold_p", "1.00e-3"), setting("hot_p", "-2.60e-3")))
        self.assertAlmostEqual(found["offset_held_mv"], -2.575, delta=1e-4)
        # cold the worse end, positive, and the larger signed value at the other end is not it
        found = run(chain(setting("cold_p", "2.60e-3"), setting("hot_p", "-1.00e-3")))
        self.assertAlmostEqual(found["offset_held_mv"], 2.625, delta=1e-4)

    def test_the_sign_is_kept(self):
        # the worse end negative: its sign stands, not its magnitude nor the other end's value
        found = run(chain(setting("cold_p", "1.00e-3"), setting("hot_p", "-3.10e-3")))
        self.assertAlmostEqual(found["offset_held_mv"], -3.075, delta=1e-4)
        # every reading negated (pins swapped): every offset changes sign, less the half step
        negated = run(chain(*(setting(name, value) for name, value in (
            ("raw_p", "-2.10e-3"), ("27_p", "-0.20e-3"), ("cold_p", "1.50e-3"), ("hot_p", "-2.00e-3"),
            ("rep_p", "-2.15e-3")))))
        self.assertAlmostEqual(negated["offset_raw_mv"], -2.075, delta=1e-4)
        self.assertAlmostEqual(negated["offset_held_mv"], -1.975, delta=1e-4)
        self.assertAlmostEqual(negated["raw_repeat_mv"], -0.05, delta=1e-4)

    def test_missing_reading_fails_its_figures(self):
        found = run(dropping("hot_p"))
        self.assertIsNone(found["offset_hot_mv"])
        self.assertIsNone(found["offset_held_mv"])
        self.assertAlmostEqual(found["offset_cold_mv"], -1.475, delta=1e-4)
        self.assertAlmostEqual(found["raw_repeat_mv"], 0.05, delta=1e-4)
        found = run(dropping("rep_f"))
        self.assertIsNone(found["raw_repeat_mv"])
        self.assertAlmostEqual(found["offset_raw_mv"], 2.125, delta=1e-4)
        self.assertAlmostEqual(found["offset_held_mv"], 2.025, delta=1e-4)
        found = run(dropping("raw_p"))
        self.assertIsNone(found["offset_raw_mv"])
        self.assertIsNone(found["raw_repeat_mv"])

    def test_missing_code_fails_every_trimmed_figure(self):
        for name in ("b2", "search_f"):
            found = run(dropping(name))
            for figure in ("code", "offset_27_mv", "offset_cold_mv", "offset_hot_mv", "offset_held_mv"):
                self.assertIsNone(found[figure], f"{name}: {figure}")
            self.assertAlmostEqual(found["offset_raw_mv"], 2.125, delta=1e-4, msg=name)
            self.assertAlmostEqual(found["raw_repeat_mv"], 0.05, delta=1e-4, msg=name)

    def test_flags_fail_their_figures(self):
        found = run(setting("cold_f", "1"))
        self.assertIsNone(found["offset_cold_mv"])
        self.assertIsNone(found["offset_held_mv"])
        self.assertAlmostEqual(found["offset_hot_mv"], 2.025, delta=1e-4)
        found = run(setting("search_f", "1"))
        self.assertIsNone(found["code"])
        self.assertIsNone(found["offset_held_mv"])
        self.assertAlmostEqual(found["offset_raw_mv"], 2.125, delta=1e-4)
        found = run(setting("raw_f", "2"))
        self.assertIsNone(found["offset_raw_mv"])
        self.assertIsNone(found["raw_repeat_mv"])
        self.assertAlmostEqual(found["offset_held_mv"], 2.025, delta=1e-4)

    def test_garbled_inputs_fail(self):
        # a bit half way, a reading far beyond the bisection's range
        found = run(setting("b3", "0.5"))
        self.assertIsNone(found["code"])
        self.assertIsNone(found["offset_held_mv"])
        found = run(setting("hot_p", "0.9"))
        self.assertIsNone(found["offset_hot_mv"])
        self.assertIsNone(found["offset_held_mv"])
        # a flag that is not a number: no figure printed as a number
        found = run(setting("hot_f", "x"))
        self.assertIsNone(found.get("offset_hot_mv"))
        self.assertIsNone(found.get("offset_held_mv"))

    def test_missing_figures_file_gives_nothing(self):
        found = run(lambda text: text.replace("held_figures.inc", "no_such_figures.inc"))
        for name in FIGURES:
            self.assertNotIn(name, found, name)


if __name__ == "__main__":
    unittest.main()
