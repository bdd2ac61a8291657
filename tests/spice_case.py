"""Runs a case deck of tests/cases in ngspice, with no kit, and reads its printed figures.

A case deck reaches the benches as ../../benches/NAME (made absolute here), and may take a bench's
own measure code with a line  *@control BENCH.sp  (the bench's .control ... .endc block) or
*@meas BENCH.sp  (the bench's .meas statements, continuation lines included).
"""

import os
import re
import shutil
import subprocess
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.normpath(os.path.join(HERE, "..", "benches"))


class Run:
    """One ngspice run of a case: its figures, its log and its exit status."""

    def __init__(self, figures, log, code):
        self.figures = figures
        self.log = log
        self.code = code

    def analyses(self):
        """How many analyses produced data, or were stopped by a 'stop when' condition."""
        return len(re.findall(r"No\. of Data Rows|condition met: stop", self.log))


def bench_part(bench, part):
    """The .control block, or the .meas statements, of a bench deck."""
    with open(os.path.join(BENCHES, bench)) as stream:
        lines = stream.read().split("\n")
    if part == "control":
        start = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(k for k, line in enumerate(lines) if line.strip().lower() == ".endc")
        return "\n".join(lines[start:end + 1])
    taken, inside = [], False
    for line in lines:
        if line.lower().startswith(".meas"):
            inside = True
        elif not line.startswith("+"):
            inside = False
        if inside:
            taken.append(line)
    if not taken:
        raise AssertionError(f"{bench} has no .meas lines")
    return "\n".join(taken)


def deck(case, edit=lambda text: text):
    with open(os.path.join(HERE, "cases", case)) as stream:
        text = stream.read().replace("../../benches/", BENCHES + "/")
    text = re.sub(r"(?m)^\*@(control|meas) (\S+)$", lambda found: bench_part(found.group(2), found.group(1)), text)
    return edit(text)


def run(case, edit=lambda text: text):
    """Runs the case after edit."""
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.sp")
        with open(path, "w") as stream:
            stream.write(deck(case, edit))
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=120)
    found = {}
    # name = value, as signoff reads it: a plot's prefix (noise2.name) is dropped
    for name, value in re.findall(r"(?m)^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", done.stdout):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = None
    return Run(found, done.stdout + done.stderr, done.returncode)


def figures(case, include=None, edit=lambda text: text):
    """{name: value, or None where ngspice printed no number} after edit."""
    return run(case, edit).figures
