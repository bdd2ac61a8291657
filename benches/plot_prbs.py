"""Plots the latch input (LSP - LSN) of the PRBS bench with the clock's sampling instants.

    python3 benches/plot_prbs.py doc/prbs_latch.png [CORNER] [VCM]

Runs benches/prbs.sp once through `signoff sim` (slicer_core extracted, as in sign-off) with two
more nodes written out, in build/plots/, and draws the first 40 bits after the bench's settling.
"""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
WORK = os.path.join(ROOT, "build", "plots")
TBIT = 1.25e-9


def deck():
    """benches/prbs.sp, reached from build/plots/, writing LSP, LSN and CLK as well."""
    with open(os.path.join(ROOT, "benches", "prbs.sp")) as stream:
        text = stream.read()
    text = text.replace(".include ../circuits/", ".include ../../circuits/")
    text = text.replace(".include prbs7_800.inc", ".include ../../benches/prbs7_800.inc")
    text = text.replace("save v(clk) v(dout)", "save v(xdut.lsp) v(xdut.lsn) v(clk) v(dout)")
    text = text.replace("wrdata dout.txt v(clk) v(dout)",
                        "wrdata dout.txt v(clk) v(dout)\nwrdata latch.txt v(xdut.lsp) v(xdut.lsn) v(clk)")
    if "latch.txt" not in text or "../../circuits/" not in text:
        raise SystemExit("plot_prbs: benches/prbs.sp no longer has the lines this script edits")
    return text


def run(corner, vcm):
    os.makedirs(WORK, exist_ok=True)
    with open(os.path.join(WORK, "prbs_latch.sp"), "w") as stream:
        stream.write(deck())
    with open(os.path.join(WORK, "plots.toml"), "w") as stream:
        stream.write('include = "signoff/slicer.toml"\n\n[[bench]]\nname = "prbs_latch"\n'
                     'deck = "build/plots/prbs_latch.sp"\n')
    out = os.path.join(WORK, "run")
    subprocess.run(["signoff", "sim", "build/plots/plots.toml", "prbs_latch", "--corner", corner,
                    "--at", f"vcm={vcm}", "--out", out], cwd=ROOT, check=True)
    path = os.path.join(out, "spec", "prbs_latch", f"{corner}_vcm_{vcm}", "latch.txt")
    rows = [line.split() for line in open(path) if line.strip()]
    # wrdata repeats the time before each vector: t lsp t lsn t clk
    return [[float(row[k]) for k in (0, 1, 3, 5)] for row in rows]


def main(argv):
    if len(argv) not in (2, 3, 4):
        raise SystemExit("usage: plot_prbs.py OUT.png [CORNER] [VCM]")
    corner = argv[2] if len(argv) > 2 else "tt"
    vcm = argv[3] if len(argv) > 3 else "1.2"
    data = run(corner, vcm)
    start = 10e-9
    window = [row for row in data if start <= row[0] <= start + 40 * TBIT]
    time = [1e9 * row[0] for row in window]
    diff = [1e3 * (row[1] - row[2]) for row in window]
    clock = [row[3] for row in window]
    top = max(clock)
    edges = [time[k] for k in range(1, len(clock)) if clock[k - 1] < top / 2 <= clock[k]]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(time, diff, color="tab:blue", linewidth=1, label="LSP - LSN")
    for edge in edges:
        axes.axvline(edge, color="tab:red", linewidth=0.6, alpha=0.6)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("latch input differential (mV)")
    axes.set_title(f"PRBS7 at 800 Mb/s, +-50 mV, {corner}, {vcm} V; red: rising CLK")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv)
