"""The model's curves for the datasheet, from a signoff sim run of the model bench.

    python3 model/plots.py RUN [OUT]

RUN is the run folder (signoff sim --out) with RUN/spec/model/CORNER/model_fit.json at tt,
slow_cold and fast_hot; the PNGs (600 x 400) go into OUT, doc/ unless given:
model_offset_code.png, model_delay.png, model_ber.png.
"""

import json
import os
import sys

# one thread: numpy's BLAS would take every core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import akara_slicer as model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.0, 4.0)
DPI = 100


def load(run):
    """Every corner's fit record; a missing one stops the plots."""
    records = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "model_fit.json")
        if not os.path.isfile(path):
            raise SystemExit("plots: no %s" % path)
        with open(path) as handle:
            records[corner] = json.load(handle)
    return records


def offset_against_code(records, out):
    """Threshold at the pins against trim code: null readings and the model's DAC law."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(-16, 16)
    for corner, record in records.items():
        fit = record["model"]
        line = model.trim_offset(codes, fit["raw"], fit["bit_weights"])
        axes.plot(codes, 1e3 * line, "-", color=COLOURS[corner], label="%s, model" % corner)
        measured = sorted((int(code), value) for code, value in record["trim"]["thresholds"].items())
        axes.plot([c for c, _ in measured], [1e3 * v for _, v in measured], "o", color=COLOURS[corner],
                  label="%s, transistors" % corner)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold at the pins (mV)")
    axes.set_title("Offset against trim code, 1.2 V common mode")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_offset_code.png"))
    plt.close(figure)


def delay_against_overdrive(records, out):
    """Clock to DEC against overdrive at the pins: transistors and the fitted law, both edges."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    levels = np.logspace(np.log10(1.5e-3), np.log10(250e-3), 200)
    for corner, record in records.items():
        fit = record["model"]
        threshold_0 = record["trim"]["thresholds"]["0"]
        for edge, name, style, marker in ((0, "rising", "-", "o"), (1, "falling", "--", "s")):
            effective = levels - threshold_0 if edge == 0 else levels + threshold_0
            t0 = fit["t0_rise"] if edge == 0 else fit["t0_fall"]
            curve = model.delay(np.clip(effective, 1e-6, None), t0, fit["tau"], fit["v1"])
            axes.plot(1e3 * levels, 1e12 * curve, style, color=COLOURS[corner], linewidth=1,
                      label="%s, %s, model" % (corner, name))
            points = [p for p in record["delay_points"] if p["edge"] == edge]
            axes.plot([1e3 * p["overdrive"] for p in points], [1e12 * p["tcq"] for p in points], marker,
                      color=COLOURS[corner], markerfacecolor="none" if edge else COLOURS[corner], linestyle="none")
    axes.set_xscale("log")
    axes.set_xlabel("overdrive at the pins (mV)")
    axes.set_ylabel("CLK to DEC (ps)")
    axes.set_title("Delay against overdrive: transistors (marks) and model (lines)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_delay.png"))
    plt.close(figure)


def ber_against_amplitude(records, out):
    """The model's BER at 800 Mb/s, mid-eye, at the trimmed offset limit and at zero offset."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    amplitudes = np.linspace(0.25e-3, 10e-3, 118)
    for corner, record in records.items():
        fit = record["model"]
        for offset, style in ((3e-3, "-"), (0.0, ":")):
            values = [model.log10_bit_error_rate(a, 800e6, 0.5, fit, offset=offset) for a in amplitudes]
            axes.plot(1e3 * amplitudes, values, style, color=COLOURS[corner],
                      label="%s, offset %g mV" % (corner, 1e3 * offset))
    axes.axhline(-12.0, color="grey", linewidth=0.8)
    axes.set_ylim(-20, 0.5)
    axes.set_xlabel("amplitude at the pins, each side (mV)")
    axes.set_ylabel("log10 BER")
    axes.set_title("Model BER, PRBS7 at 800 Mb/s, mid-eye")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_ber.png"))
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write(__doc__)
        return 2
    records = load(argv[1])
    out = argv[2] if len(argv) == 3 else "doc"
    os.makedirs(out, exist_ok=True)
    offset_against_code(records, out)
    delay_against_overdrive(records, out)
    ber_against_amplitude(records, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
