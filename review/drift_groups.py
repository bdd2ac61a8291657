"""The raw offset's drift from 27 C to a temperature end, one mismatch group at a time.

    python3 review/drift_groups.py CORNER [SAMPLES] [JOBS] [REVISION]

Writes build/drift/GROUP/ copies of the schematics in which every device outside GROUP has
the kit's mismatch switched off (mm_ok=0), a configuration for each, and a deck that reads the
offset at trim code 0 with the trim bench's instrument (its phase 1 alone). Each group's offset
is then simulated on the same seeds at the corner's own point and at 27 C, 1.2 V / 3.3 V.
Results: build/drift/GROUP.POINT/spec/values.csv.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "drift")
CELLS = ["term", "preamp", "pa_bias", "lshift", "comparator", "trim_dac", "slicer_core", "srbuf"]
COMPARATOR = {
    "pair": {"xin1", "xin2"},
    "first": {"xtail", "xsw1", "xsw2", "xpre1", "xpre2", "xeq", "xpd1", "xpd2", "xctl1", "xctl2"},
    "latch": {"xmid1", "xmid2", "xln1", "xln2", "xlp1", "xlp2", "xltail", "xckn", "xckp"},
}
GROUPS = {
    "none": lambda cell, name: False,
    "all": lambda cell, name: True,
    "front_end": lambda cell, name: cell in ("term", "preamp", "pa_bias", "lshift"),
    "pair": lambda cell, name: cell == "comparator" and name in COMPARATOR["pair"],
    "first": lambda cell, name: cell == "comparator" and name in COMPARATOR["first"],
    "latch": lambda cell, name: (cell == "comparator" and name in COMPARATOR["latch"]) or cell == "srbuf",
    "dac": lambda cell, name: cell == "trim_dac",
}
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_[lh]v_[np]mos|rppd|cap_cmim)\b", re.I)
POINTS = {"own": [], "room": ["--at", "temp=27", "--at", "vdd=1.2", "--at", "vddh=3.3"]}


def source(cell, revision):
    """A schematic's text from the work tree, or from a git revision of it."""
    if not revision:
        return open(os.path.join(ROOT, "circuits", cell + ".sp")).read()
    return subprocess.run(["git", "show", "%s:circuits/%s.sp" % (revision, cell)], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout


def circuits(group, revision=None):
    folder = os.path.join(BUILD, group, "circuits")
    os.makedirs(folder, exist_ok=True)
    for cell in CELLS:
        lines = []
        for line in source(cell, revision).splitlines(keepends=True):
            found = DEVICE.match(line)
            if found and not GROUPS[group](cell, found.group(1).lower()):
                body, dollar, comment = line.rstrip("\n").partition("$")
                line = body.rstrip() + " mm_ok=0" + (" $" + comment if dollar else "") + "\n"
            lines.append(line)
        open(os.path.join(folder, cell + ".sp"), "w").writelines(lines)
    return folder


def deck():
    text = open(os.path.join(ROOT, "benches", "trim.sp")).read()
    text = text.replace(".include ../circuits/akara_slicer.sp", ".include ../../../circuits/akara_slicer.sp")
    text = text.replace(".include cosim_trim.inc", ".include ../../../benches/cosim_trim.inc")
    start = text.index("stop when")
    text = text[:start] + """stop when v(phase) > 0.9
run
let pins = v(padp) - v(padn)
let flags = v(sat) + v(invalid)
meas tran os1 find pins when v(phase)=0.5 rise=1
meas tran flag1 find flags when v(phase)=0.5 rise=1
let offset0_mv = 1e3*os1 + 0.025
if flag1 gt v(vddl)[0]/2
  echo "offset0_mv = failed"
else
  print offset0_mv
end
.endc
.end
"""
    os.makedirs(os.path.join(BUILD, "benches"), exist_ok=True)
    path = os.path.join(BUILD, "benches", "raw0.sp")
    open(path, "w").write(text)
    return path


def config(group, samples):
    text = open(os.path.join(ROOT, "signoff", "slicer.toml")).read()
    text = text.replace('include = "signoff/slicer.limits.toml"', "")
    text = text.replace('schematic = "circuits/{cell}.sp"', 'schematic = "build/drift/%s/circuits/{cell}.sp"' % group)
    limits = open(os.path.join(ROOT, "signoff", "slicer.limits.toml")).read()
    corners = limits[:limits.index("[[spec]]")]
    text = corners + "\n" + text
    # only this study's bench and row: the project's rows name benches that are left out here
    text = re.sub(r"\[\[spec\]\].*?(?=\n\[\[|\Z)", "", text, flags=re.S)
    text = re.sub(r"\[\[fault\]\].*?(?=\n\[\[|\Z)", "", text, flags=re.S)
    text += """
[[bench]]
name = "raw0"
deck = "build/drift/benches/raw0.sp"
as_printed = ["offset0_mv"]

[[spec]]
name = "raw0"
figure = "raw0.offset0_mv"
unit = "mV"
max = 100
samples = %d
""" % samples
    path = os.path.join(BUILD, group + ".toml")
    open(path, "w").write(text)
    return path


def main():
    corner = sys.argv[1]
    samples = int(sys.argv[2]) if len(sys.argv) > 2 else 4
    jobs = sys.argv[3] if len(sys.argv) > 3 else "2"
    revision = sys.argv[4] if len(sys.argv) > 4 else None
    deck()
    failed = False
    for group in GROUPS:
        circuits(group, revision)
        path = config(group, samples)
        for point, extra in POINTS.items():
            out = os.path.join(BUILD, "%s.%s.%s" % (group, corner, point))
            result = subprocess.run(["signoff", "sim", path, "raw0", "--corner", corner, "--schematic",
                                     "--samples", str(samples), "-j", jobs, "--out", out] + extra,
                                    cwd=ROOT)
            failed |= result.returncode != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
