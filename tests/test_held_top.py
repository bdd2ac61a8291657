"""The held bench's Icarus top (benches/held_top.sv) against behavioural comparators
(tests/held_top/held_top_tb.sv): fuse code 0 before go, then the code the search must find fused."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SOURCES = ["logic/trim_search.sv", "logic/slicer_ctrl.sv", "benches/held_top.sv",
           "tests/offset_probe/comparator_model.sv", "tests/held_top/held_top_tb.sv"]


class HeldTop(unittest.TestCase):
    def test_bench(self):
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise AssertionError(f"{tool} is not installed")
        with tempfile.TemporaryDirectory() as folder:
            binary = os.path.join(folder, "held_top_tb.vvp")
            built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "held_top_tb", "-o", binary]
                                   + [os.path.join(ROOT, path) for path in SOURCES],
                                   capture_output=True, text=True, timeout=120)
            self.assertEqual(built.returncode, 0, built.stdout + built.stderr)
            done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)
        closing = re.findall(r"(?m)^held_top: (\d+) passed, (\d+) failed$", done.stdout)
        self.assertEqual(len(closing), 1, done.stdout + done.stderr)
        passed, failed = (int(count) for count in closing[0])
        self.assertEqual(failed, 0, done.stdout)
        self.assertEqual(passed, 29, done.stdout)


if __name__ == "__main__":
    unittest.main()
