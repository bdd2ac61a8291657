"""Known answers for layout/merge_fingers.py."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell A B VDD VSS
X0 xdac_a G xdac_b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.4u l=3u pre_layout=0
X1 xdac_a G xdac_b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.4u l=3u pre_layout=0
X2 xdac_b G xdac_a VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.4u l=3u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
C0 xdac_a VSS 1.5f
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


class MergeFingers(unittest.TestCase):
    def test_fingers_of_the_prefix_merge(self):
        out = devices(merge_fingers.merge(NETLIST.splitlines(True), "xdac_"))
        self.assertIn("w=8e-07", out["X0"])
        self.assertIn("ng=2", out["X0"])
        self.assertIn("ad=2e-13", out["X0"])
        self.assertIn("as=4e-13", out["X0"])
        self.assertNotIn("X1", out)

    def test_the_other_way_round_stays_apart(self):
        out = devices(merge_fingers.merge(NETLIST.splitlines(True), "xdac_"))
        self.assertIn("X2", out)
        self.assertIn("ng=1", out["X2"])
        self.assertIn("ad=3e-13", out["X2"])

    def test_other_nets_and_capacitors_unchanged(self):
        lines = merge_fingers.merge(NETLIST.splitlines(True), "xdac_")
        out = devices(lines)
        self.assertIn("X3", out)
        self.assertIn("X4", out)
        self.assertIn("w=1u", out["X4"])
        self.assertIn("C0 xdac_a VSS 1.5f", lines)

    def test_no_prefix_merges_every_group(self):
        out = devices(merge_fingers.merge(NETLIST.splitlines(True)))
        self.assertIn("ng=2", out["X3"])
        self.assertNotIn("X4", out)

    def test_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "in.spice")
            with open(source, "w") as stream:
                stream.write("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
            result = subprocess.run([sys.executable, merge_fingers.__file__, source,
                                     os.path.join(folder, "out.spice")], capture_output=True)
            self.assertNotEqual(result.returncode, 0)
        with self.assertRaises(ValueError):
            merge_fingers.merge([".subckt x a\n", "X0 a b c d sg13_lv_nmos l=0.13u\n"])


if __name__ == "__main__":
    unittest.main()
