"""Model bench: fits model/akara_slicer.py to transistor runs at one corner, run by signoff.

We write our own ngspice decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (slicer_core extracted,
the other blocks as schematics), run them in $SIGNOFF_DIR, fit the model and print its figures:
the front end's gain, bandwidth and noise (.ac, .noise), thresholds against trim code (null
readings), delay against overdrive (one transient), the raw offset spread (operating points on
12 mismatch seeds, front end only), and the retiming flop's setup time (the kit's flop alone).
From them: the BER at +-50 mV as a logarithm, and the trim search replayed on 10,000 parts.
"""

import json
import math
import os
import re
import subprocess
import sys

# one thread: numpy's BLAS would take every core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import akara_slicer as model  # noqa: E402

BIT_TIME = 1.25e-9
FRONT_DELAY = 470e-12        # typical pins-to-latch delay, as in benches/delay.sp
FIT_LEVELS = (2e-3, 10e-3, 50e-3, 200e-3)
CHECK_LEVELS = (5e-3, 20e-3, 100e-3)
NULL_HALF_WIDTH = 0.5e-3     # the two inputs of a null reading sit this far either side
MOST_MOVE = 4e-3             # largest move of a null reading's centre between passes
OUTPUT_LEVEL = 0.25          # comparator outputs' common mode, share of VDDL, at their null reading
SEEDS = range(1, 13)
VCM = 1.2
SETUP_ADVANCES = [400e-12] + [k * 20e-12 for k in range(15, -1, -1)]   # D before CLK, 300 to 0 ps
PUSH_OUT = 1.1               # setup: the advance where the flop's clock-to-Q grows by 10 %
REPLAY_PARTS = 10000
REPLAY_SEED = 1
TRIMMED_LIMIT = 3e-3         # the specification's trimmed offset, each side
BER_AMPLITUDE = 50e-3
BER_RATE = 800e6


class BenchError(Exception):
    pass


# deck pieces

def subckt_text(path, name):
    """One .subckt block, by name, from a SPICE file."""
    text = open(path).read()
    found = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b.*?$" % re.escape(name), text, re.M | re.S | re.I)
    if not found:
        raise BenchError("no subcircuit %s in %s" % (name, path))
    return found.group(0)


def top_level():
    """The receiver's top level without its includes: the cells come from $SIGNOFF_NETLIST."""
    lines = open("circuits/akara_slicer.sp").read().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def flop():
    """The retiming flop from the kit's standard-cell netlist."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return subckt_text(path, "sg13g2_dfrbpq_1")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    text = open(header).read()
    text = re.sub(r"^(\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text, flags=re.M)
    text, count = re.subn(r"seed=\d+", "seed=%d" % seed, text)
    if count != 1 or "_mismatch" not in text:
        raise BenchError("the header has no seed option or no mismatch section to switch on")
    return text


def pwl(times, values, edge=50e-12):
    """Held levels changing at the given times with straight edges."""
    points = ["0 %.6g" % values[0]]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append("%.6g %.6g %.6g %.6g" % (time, before, time + edge, after))
    return "pwl(" + " ".join(points) + ")"


def supplied(header):
    """The deck's first lines: models, netlists, the top level, the flop, supplies and IBIAS."""
    return [
        ".include %s" % header,
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
        top_level(),
        flop(),
        ".param vcm=%g" % VCM,
        "vvddh vddh 0 {vddh}",
        "vvddl vddl 0 {vdd}",
        "ibias vddh ibias 20u",
    ]


def receiver(header, vdd, clock_start, inputs, input_times, codes=None, search=None, code_times=None,
             input_edge=50e-12):
    """Deck body: supplies, 50 ohm sources and clock, trim pins, the receiver and its loads."""
    lines = supplied(header) + [
        "vin vin 0 " + pwl(input_times, inputs, input_edge),
        "bsrcp srcp 0 v = {vcm} + v(vin)",
        "bsrcn srcn 0 v = {vcm} - v(vin)",
        "rsrcp srcp padp 50",
        "rsrcn srcn padn 50",
        "vclk clksrc 0 pulse(0 {vdd} %.6g 50p 50p %.6g %.6g)" % (clock_start, BIT_TIME / 2 - 50e-12, BIT_TIME),
        "rclk clksrc clk 50",
        "vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})",
    ]
    codes = codes or [0]
    search = search or [0]
    code_times = code_times or [0.0]
    for bit in range(5):
        levels = [vdd * model.code_bits(code)[bit] for code in codes]
        lines.append("vt%d t%d 0 %s" % (bit, bit, pwl(code_times, levels)))
    lines.append("vsrch srch 0 %s" % pwl(code_times, [vdd * s for s in search]))
    lines += [
        "xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer",
        "cdec dec 0 10f",
        "cdout dout 0 10f",
    ]
    return lines


# running and reading

def run_deck(name, lines):
    """Write DIR/name.sp, run ngspice on it in DIR and return its 'name = number' lines."""
    directory = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write("* model bench: %s\n" % name + "\n".join(lines) + "\n.end\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)|simulation interrupted|Transient op", text, re.M):
        raise BenchError("ngspice failed on %s (see %s)" % (deck, log))
    return parse_values(text, log)


def parse_values(text, source):
    """The 'name = number' lines of a log; a measure that failed voids the run."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not found or found.group(1).lower() in ("circuit", "note"):
            continue
        try:
            values[found.group(1).lower()] = float(found.group(2))
        except ValueError:
            continue
    if re.search(r"meas.*failed|measure .* failed|out of interval", text, re.I):
        raise BenchError("a measure failed in %s" % source)
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError("%s lacks %s" % (source, ", ".join(missing)))
    return [values[name] for name in names]


# front end: gain, bandwidth and noise

def held_receiver(header, sources):
    """The receiver with its clock held low, code 0 and no search: the lines of a small-signal
    or DC deck up to its analysis. sources: the two input sources, which reach the pins through
    50 ohm each (srcp, srcn)."""
    lines = supplied(header) + sources + [
        "rsrcp srcp padp 50",
        "rsrcn srcn padn 50",
        "vclk clksrc 0 0",
        "rclk clksrc clk 50",
    ]
    lines += ["vt%d t%d 0 0" % (bit, bit) for bit in range(5)]
    lines += [
        "vsrch srch 0 0",
        "vrst rst_n 0 {vdd}",
        "xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer",
        "cdec dec 0 10f",
        "cdout dout 0 10f",
    ]
    return lines


def front_end(header):
    lines = held_receiver(header, ["vsrcp srcp 0 dc {vcm} ac 0.5", "vsrcn srcn 0 dc {vcm} ac -0.5"])
    lines += [
        ".control",
        "ac dec 40 1meg 20g",
        "let gain = mag(v(xdut.lsp, xdut.lsn))/mag(v(padp, padn))",
        "meas ac fe_gain find gain at=10meg",
        "let gain_3db = fe_gain/sqrt(2)",
        "meas ac fe_bw when gain=gain_3db fall=1",
        "noise v(xdut.lsp, xdut.lsn) vsrcp dec 20 1k 2g",
        "setplot noise2",
        "let fe_noise_out = onoise_total",
        "print fe_noise_out",
        ".endc",
    ]
    values = run_deck("front_end", lines)
    gain, bandwidth, noise_out = need(values, ["fe_gain", "fe_bw", "fe_noise_out"], "front_end")
    return {"gain": gain, "bandwidth": bandwidth, "noise_out": noise_out,
            "noise": model.noise_rms(noise_out, gain)}


# thresholds by null readings of the comparator

def null_deck(header, vdd, gain, entries, name):
    """Each entry (code, search, centre) for four clocks, two at centre - w and two at centre + w.

    The first clock of each pair lets the code, the front end and the comparator's history
    settle: read on it, the same input gave a split of the other sign after a code change.
    On each, OUTN - OUTP is read when the outputs' common mode rises through OUTPUT_LEVEL
    VDDL, early in the output latch's regeneration. Returns, for each entry, whether the two
    readings bracket the threshold, the threshold at the pins that the straight line through
    them gives, and the same on the latch inputs' differential at the clock edge over the front
    end's small-signal gain (which reads low where the front end compresses: about 5 % at
    fast_hot near code -16, enough to stall the bracket search if its moves used it).
    """
    clock_start = 2e-9
    edges, inputs, codes, search = [], [], [], []
    for code, searching, centre in entries:
        for level in (centre - NULL_HALF_WIDTH, centre + NULL_HALF_WIDTH):
            for _ in range(2):
                edges.append(clock_start + (len(edges) + 1) * BIT_TIME)
                inputs.append(level)
                codes.append(code)
                search.append(searching)
    # inputs change 150 ps after the previous rising edge, once its decision is made; codes
    # change in the low phase, when the DAC's switches are off
    change = [0.0] + [edge - BIT_TIME + 175e-12 for edge in edges]
    code_change = [0.0] + [edge - BIT_TIME + 700e-12 for edge in edges]
    lines = receiver(header, vdd, clock_start, [inputs[0]] + inputs, change, [codes[0]] + codes,
                     [search[0]] + search, code_change)
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(xdut.op) v(xdut.on) v(xdut.lsp) v(xdut.lsn)",
        "tran 10p %.6g 0 20p" % (edges[-1] + 0.6e-9),
        "let split = v(xdut.on) - v(xdut.op)",
        "let common = (v(xdut.op) + v(xdut.on))/2",
        "let latch = v(xdut.lsp) - v(xdut.lsn)",
    ]
    for index, edge in list(enumerate(edges))[1::2]:
        lines.append("meas tran split_%d find split when common=%.6g rise=1 td=%.6g" % (index, OUTPUT_LEVEL * vdd, edge))
        lines.append("meas tran latch_%d find latch at=%.6g" % (index, edge + 25e-12))
    lines.append(".endc")
    values = run_deck(name, lines)
    results = []
    for number, (_, _, centre) in enumerate(entries):
        low, high = 4 * number + 1, 4 * number + 3
        split_low, split_high, latch_low, latch_high = need(
            values, ["split_%d" % low, "split_%d" % high, "latch_%d" % low, "latch_%d" % high], name)
        if split_low == split_high or latch_low == latch_high:
            raise BenchError("%s: entry %d reads the same at both inputs" % (name, number))
        share = split_low / (split_low - split_high)
        low, high = centre - NULL_HALF_WIDTH, centre + NULL_HALF_WIDTH
        seen_low, seen_high = latch_low / gain, latch_high / gain
        results.append((split_low * split_high <= 0, low + (high - low) * share,
                        seen_low + (seen_high - seen_low) * share))
    return results


def thresholds(header, vdd, gain, wanted, name):
    """Thresholds of (code, search) at their first guesses, moved until each is bracketed."""
    found = {}
    pending = dict(wanted)
    for attempt in range(4):
        if not pending:
            return found
        keys = sorted(pending)
        results = null_deck(header, vdd, gain, [(code, searching, pending[(code, searching)]) for code, searching in keys],
                            "%s_%d" % (name, attempt))
        for key, (bracketed, zero, _) in zip(keys, results):
            if bracketed:
                found[key] = zero
                del pending[key]
            else:
                move = max(-MOST_MOVE, min(MOST_MOVE, zero - pending[key]))
                pending[key] += move
    if pending:
        raise BenchError("%s: no bracket in four passes for %s" % (name, sorted(pending)))
    return found


def trim_dac(header, vdd, gain):
    """Raw offset, bit weights and search half step at the pins, from null readings."""
    centre = thresholds(header, vdd, gain, {(0, 0): 0.0, (-1, 0): 0.0}, "trim_centre")
    threshold_0, threshold_m1 = centre[(0, 0)], centre[(-1, 0)]
    step = threshold_m1 - threshold_0
    if step <= 0:
        raise BenchError("code -1 does not lie above code 0 (%g, %g)" % (threshold_m1, threshold_0))
    raw = (threshold_0 + threshold_m1) / 2
    small = thresholds(header, vdd, gain, {(0, 1): threshold_0 + step / 2, (1, 0): threshold_0 - step,
                                           (2, 0): threshold_0 - 2 * step, (4, 0): threshold_0 - 4 * step}, "trim_small")
    weight_4 = threshold_0 - small[(4, 0)]
    large = thresholds(header, vdd, gain, {(8, 0): threshold_0 - 2 * weight_4, (-16, 0): threshold_0 + 4 * weight_4},
                       "trim_large")
    by_code = {0: threshold_0, -1: threshold_m1, 1: small[(1, 0)], 2: small[(2, 0)], 4: small[(4, 0)],
               8: large[(8, 0)], -16: large[(-16, 0)]}
    weights = [threshold_0 - by_code[code] for code in (1, 2, 4, 8, -16)]
    return {"raw": raw, "bit_weights": weights, "thresholds": {str(k): v for k, v in sorted(by_code.items())},
            "half_step": (small[(0, 1)] - threshold_0) / step}


# delay against overdrive

def delay_deck(header, vdd):
    """One transient: for each level, a +V bit then a -V bit, levels rising; t_cq of both edges."""
    levels = sorted(FIT_LEVELS + CHECK_LEVELS)
    start = 2e-9
    bits = [-levels[0], -levels[0]]
    for level in levels:
        bits += [level, -level]
    times = [0.0] + [start + k * BIT_TIME for k in range(1, len(bits))]
    clock_start = start + BIT_TIME / 2 + FRONT_DELAY - 25e-12
    # 100 ps edges (10 to 90 %) at the sources, as in the PRBS and delay benches
    lines = receiver(header, vdd, clock_start, bits, times, input_edge=125e-12)
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(clk) v(dec)",
        "tran 5p %.6g 0 10p" % (start + (len(bits) + 1) * BIT_TIME),
    ]
    names = []
    for number, level in enumerate(levels):
        for edge_name, bit, direction in (("rise", 2 + 2 * number, "rise"), ("fall", 3 + 2 * number, "fall")):
            clock = clock_start + bit * BIT_TIME - 100e-12
            name = "tcq_%s_%d" % (edge_name, number)
            lines.append("meas tran %s trig v(clk) val=%.6g td=%.6g rise=1 targ v(dec) val=%.6g td=%.6g %s=1"
                         % (name, vdd / 2, clock, vdd / 2, clock, direction))
            names.append((name, level, 0 if edge_name == "rise" else 1))
    lines.append(".endc")
    values = run_deck("delay", lines)
    points = []
    for name, level, edge in names:
        (value,) = need(values, [name], "delay")
        if not 0 < value < BIT_TIME:
            raise BenchError("delay: %s = %g s is no decision within the bit" % (name, value))
        points.append({"overdrive": level, "edge": edge, "tcq": value})
    return points


# raw offset spread

def offset_seeds(header, gain):
    """Front-end offset at the pins on mismatch seeds: LSP - LSN at zero input over the gain.

    An operating point each, with CLK low; the comparator's own dynamic offset is not in it.
    """
    offsets = []
    for seed in SEEDS:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "header_seed%d.spice" % seed)
        with open(path, "w") as handle:
            handle.write(mismatch_header(header, seed))
        lines = held_receiver(path, ["vsrcp srcp 0 {vcm}", "vsrcn srcn 0 {vcm}"])
        lines += [
            # a tera-ohm shunt on every node: without it the operating point of seed 2 at
            # slow_cold fails (singular matrix at a node of the extracted core); with it the
            # split is the one that the transient operating point gave
            ".options rshunt=1e12",
            ".control",
            "op",
            "let latch_split = v(xdut.lsp) - v(xdut.lsn)",
            "print latch_split",
            ".endc",
        ]
        values = run_deck("seed%d" % seed, lines)
        (split,) = need(values, ["latch_split"], "seed%d" % seed)
        offsets.append(-split / gain)
    return offsets


# retiming flop's setup time

def flop_setup(header, vdd):
    """Setup time of sg13g2_dfrbpq_1 at the corner, from the push-out of its clock-to-Q.

    The flop alone, its clock through 50 ohm as in the receiver; D toggles each cycle, one
    rising and one falling D at each advance before the clock's rising edge, the advances falling.
    Each D edge's setup is the first advance at which clock-to-Q exceeds PUSH_OUT times its value
    at the first, long advance (or the flop misses the edge), interpolated linearly.
    """
    clock_start = 1.5e-9
    advances = [advance for advance in SETUP_ADVANCES for _ in range(2)] + [SETUP_ADVANCES[0]] * 2
    edges = [clock_start + (k + 1) * BIT_TIME for k in range(len(advances))]
    times = [0.0] + [edge - advance for edge, advance in zip(edges, advances)]
    levels = [0.0] + [vdd * ((k + 1) % 2) for k in range(len(advances))]
    lines = [
        ".include %s" % header,
        flop(),
        "vvddl vddl 0 {vdd}",
        "vclk clksrc 0 pulse(0 {vdd} %.6g 50p 50p %.6g %.6g)" % (clock_start, BIT_TIME / 2 - 50e-12, BIT_TIME),
        "rclk clksrc clk 50",
        "vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})",
        "vd d 0 " + pwl(times, levels),
        "xff q clk d rst_n vddl 0 sg13g2_dfrbpq_1",
        "cq q 0 10f",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(clk) v(q)",
        "tran 5p %.6g 0 5p" % (edges[-1] + BIT_TIME),
    ]
    for index, edge in enumerate(edges[:-2]):
        lines.append("meas tran tcq_%d trig v(clk) val=%.6g td=%.6g rise=1 targ v(q) val=%.6g td=%.6g cross=1"
                     % (index, vdd / 2, edge - 100e-12, vdd / 2, edge - 100e-12))
    lines.append(".endc")
    values = run_deck("flop_setup", lines)
    delays = need(values, ["tcq_%d" % index for index in range(len(edges) - 2)], "flop_setup")
    setups, points = [], []
    for direction in (0, 1):                       # rising D, falling D
        pairs = list(zip(advances[direction::2][:-1], delays[direction::2]))
        reference = pairs[0][1]
        if not 0 < reference < BIT_TIME / 2:
            raise BenchError("flop_setup: clock-to-Q %g s at a long advance" % reference)
        limit = PUSH_OUT * reference
        setup = None
        for (advance_good, delay_good), (advance, delay) in zip(pairs[:-1], pairs[1:]):
            if delay > limit:
                if delay < BIT_TIME / 2:
                    setup = advance + (advance_good - advance) * (delay - limit) / (delay - delay_good)
                else:
                    setup = (advance + advance_good) / 2
                break
        if setup is None:
            raise BenchError("flop_setup: no push-out down to an advance of %g s" % pairs[-1][0])
        setups.append(setup)
        points += [{"advance": advance, "d_edge": direction, "tcq": delay} for advance, delay in pairs]
    return {"setup_rise": setups[0], "setup_fall": setups[1], "setup": max(setups), "points": points}


# fit, compare, report

def figures(front, dac, points, seeds, flop_timing):
    weights = dac["bit_weights"]
    threshold_0 = dac["thresholds"]["0"]
    # the delay runs at code 0: each edge's overdrive is measured from code 0's threshold
    def effective(point):
        return point["overdrive"] - threshold_0 if point["edge"] == 0 else point["overdrive"] + threshold_0

    fit_points = [p for p in points if p["overdrive"] in FIT_LEVELS]
    law = model.fit_delay([effective(p) for p in fit_points], [p["tcq"] for p in fit_points],
                          [p["edge"] for p in fit_points])
    errors = []
    for point in points:
        t0 = law["t0_rise"] if point["edge"] == 0 else law["t0_fall"]
        point["model"] = float(model.delay(effective(point), t0, law["tau"], law["v1"]))
        point["fitted"] = point["overdrive"] in FIT_LEVELS
        if not point["fitted"]:
            errors.append(abs(point["model"] - point["tcq"]) / point["tcq"])
    sigma_raw = float(np.std(seeds, ddof=1))
    fit = dict(law)
    fit.update({
        "step": model.lsb_step(weights), "step_0": dac["thresholds"]["-1"] - threshold_0,
        "range": model.trim_range(weights), "half_step": dac["half_step"], "raw": dac["raw"],
        "search_shift": dac["half_step"] * (dac["thresholds"]["-1"] - threshold_0),
        "bit_weights": weights, "noise": front["noise"], "gain": front["gain"],
        "bandwidth": front["bandwidth"], "sigma_raw": sigma_raw, "mean_raw_seeds": float(np.mean(seeds)),
    })
    delay_20 = max(float(model.delay(20e-3 - threshold_0, law["t0_rise"], law["tau"], law["v1"])),
                   float(model.delay(20e-3 + threshold_0, law["t0_fall"], law["tau"], law["v1"])))
    fit["setup"] = flop_timing["setup"]
    # metastability: the regeneration time constant and the input window still unresolved
    # when the flop samples, one bit time less its setup after the deciding edge
    time_left = BIT_TIME - fit["setup"]
    level = model.unresolved_level(time_left, max(law["t0_rise"], law["t0_fall"]), law["tau"], law["v1"])
    fit["metastable"] = {"tau": law["tau"], "window": level, "time_left": time_left, "setup": fit["setup"]}
    # BER of a part at the edge of the trimmed offset limit, mid-eye
    log10_ber = model.log10_bit_error_rate(BER_AMPLITUDE, BER_RATE, 0.5, fit, offset=TRIMMED_LIMIT)
    if not math.isfinite(log10_ber):
        raise BenchError("the BER at +-50 mV is no finite logarithm (%r)" % log10_ber)
    # the trim search replayed on parts drawn from the seeds' spread
    rng = np.random.default_rng(REPLAY_SEED)
    replay = model.replay(fit, REPLAY_PARTS, rng, TRIMMED_LIMIT)
    printed = {
        "delay_err_pct": 100 * max(errors),
        "step_mv": 1e3 * fit["step"],
        "step_0_mv": 1e3 * fit["step_0"],
        "range_mv": 1e3 * fit["range"],
        "half_step_steps": fit["half_step"],
        "dnl_max_steps": float(np.max(np.abs(model.dnl(weights)))),
        "raw_offset_mv": 1e3 * fit["raw"],
        "sigma_raw_mv": 1e3 * sigma_raw,
        "range_sigmas": fit["range"] / sigma_raw,
        "noise_uv": 1e6 * fit["noise"],
        "gain": fit["gain"],
        "bandwidth_ghz": 1e-9 * fit["bandwidth"],
        "delay_20mv_ps": 1e12 * delay_20,
        "tau_ps": 1e12 * law["tau"],
        "t0_rise_ps": 1e12 * law["t0_rise"],
        "t0_fall_ps": 1e12 * law["t0_fall"],
        "v1_mv": 1e3 * law["v1"],
        "setup_ps": 1e12 * fit["setup"],
        "unresolved_uv": 1e6 * level,
        "log10_ber_50mv": log10_ber,
        "trim_yield_pct": 100 * replay["within"],
        "residual_over_half_pct": 100 * replay["over_half_step"],
        "residual_max_mv": 1e3 * float(np.max(np.abs(replay["residual"]))),
    }
    return fit, printed


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError("%s is not set: run this bench through signoff" % name)
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    front = front_end(header)
    dac = trim_dac(header, vdd, front["gain"])
    points = delay_deck(header, vdd)
    seeds = offset_seeds(header, front["gain"])
    flop_timing = flop_setup(header, vdd)
    fit, printed = figures(front, dac, points, seeds, flop_timing)
    record = {
        "run": os.path.relpath(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
        "model": fit, "front_end": front, "trim": dac, "delay_points": points,
        "seed_offsets": seeds, "seeds": list(SEEDS), "flop": flop_timing, "figures": printed,
    }
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_fit.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in printed.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
