"""Model bench: fits model/akara_slicer.py to transistor runs at one corner, run by signoff.

We write our own ngspice decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (slicer_core extracted,
the other blocks as schematics), run them in $SIGNOFF_DIR (each seed in a folder of its own, seeds
and conditions side by side), fit the model and print its figures:
the front end's gain, bandwidth and noise (.ac, .noise), thresholds against trim code (null
readings), delay against overdrive (one transient), the raw offset spread of the whole receiver
(null readings, pins to DEC, on 12 mismatch seeds), and the retiming flop's setup time (the kit's
flop alone). From them: the BER at +-50 mV as a logarithm, and the trim search replayed on
10,000 parts at the corner's own conditions.

The product is trimmed once, at 27 C, VDDL 1.2 V and VDDH 3.3 V, and used from -40 C (1.08 V,
3.0 V) to 105 C (1.32 V, 3.6 V). At the corner's process and passives the bench also takes the
DAC's thresholds, the front end's noise and each seed's raw offset at those three conditions
(temperature by `option temp`, supplies by alterparam, one mismatch draw a run), and replays
the production trim on 100,000 parts: trimmed at 27 C, read at both ends.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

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
NULL_HALF_WIDTH = 0.4e-3     # the two inputs of a null reading sit this far either side
WIDE_HALF_WIDTH = 3e-3       # the same on a seed's first reading, which only moves
DAC_HALF_WIDTH = 0.2e-3      # the same on the DAC's last reading (no mismatch)
MOST_MOVE = 2.5e-3           # largest move of a reading's centre between passes
EARLY_LEVEL = 0.25           # comparator outputs' common mode, share of VDDL, at a reading's moves
LATE_LEVEL = 0.35            # the same at its threshold, where the split's zero is DEC's
SEEDS = range(1, 13)
# the seeds run side by side, each in a run folder of its own, one ngspice thread each; signoff
# runs the three corners at once, so half the machine's cores a corner
SEED_WORKERS = max(1, (os.cpu_count() or 2) // 2)
VCM = 1.2
# conditions: temperature, VDDL, VDDH; the product is trimmed at ROOM and used from COLD to HOT
ROOM, COLD, HOT = "room", "cold", "hot"
CONDITIONS = {ROOM: (27.0, 1.2, 3.3), COLD: (-40.0, 1.08, 3.0), HOT: (105.0, 1.32, 3.6)}
CORNER = "corner"            # the corner's own conditions, where they are none of the three
NULL_PASSES = 8              # passes before a threshold counts as not found
DEC_RAIL = 0.1               # DEC read within this share of VDDL from a rail: a decision
REPEAT_LIMIT = 50e-6         # a seed's raw offset read again in another run, after other conditions
SETUP_ADVANCES = [400e-12] + [k * 20e-12 for k in range(15, -1, -1)]   # D before CLK, 300 to 0 ps
PUSH_OUT = 1.1               # setup: the advance where the flop's clock-to-Q grows by 10 %
REPLAY_PARTS = 10000
HELD_PARTS = 100000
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


def level_text(value):
    """A PWL level: a number, or a parameter expression in braces as it stands."""
    return value if isinstance(value, str) else "%.6g" % value


def pwl(times, values, edge=50e-12):
    """Held levels changing at the given times with straight edges."""
    points = ["0 %s" % level_text(values[0])]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append("%.6g %s %.6g %s" % (time, level_text(before), time + edge, level_text(after)))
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


def bit_level(code, bit, vdd):
    """Level of trim pin T<bit> for a code: 0 or vdd, or a slot's parameter (a string)."""
    if isinstance(code, str):
        return "{vdd*%s_%d}" % (code, bit)
    return vdd * model.code_bits(code)[bit]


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
        levels = [bit_level(code, bit, vdd) for code in codes]
        lines.append("vt%d t%d 0 %s" % (bit, bit, pwl(code_times, levels)))
    lines.append("vsrch srch 0 %s" % pwl(code_times, [s if isinstance(s, str) else vdd * s for s in search]))
    lines += [
        "xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer",
        "cdec dec 0 10f",
        "cdout dout 0 10f",
    ]
    return lines


# running and reading

DECK_CPU = {}                 # CPU seconds of each deck's ngspice run, for the record
# lines of an ngspice log that void its run: errors, a control line or parameter that it did not
# take (an alterparam or option left unread would leave the run at the wrong condition), a
# stalled transient, and the transient operating point that replaces a failed one
NGSPICE_FAILED = (r"^\s*(Error|error:|Fatal)|simulation interrupted|Transient op|Timestep too small|"
                  r"no such command|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open")


def run_deck(name, lines):
    """Write DIR/name.sp, run ngspice on it in the deck's folder and return its 'name = number'
    lines. name may start with a folder inside DIR ($SIGNOFF_DIR), a seed's run folder."""
    deck = os.path.join(os.environ["SIGNOFF_DIR"], name + ".sp")
    directory = os.path.dirname(deck)
    log = os.path.join(directory, os.path.basename(name) + ".log")
    with open(deck, "w") as handle:
        handle.write("* model bench: %s\n" % name + "\n".join(lines) + "\n.end\n")
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
        # this child's own CPU time, whatever else runs beside it
        _, status, used = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    DECK_CPU[name] = round(used.ru_utime + used.ru_stime, 2)
    text = open(log).read()
    if child.returncode != 0 or re.search(NGSPICE_FAILED, text, re.M):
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


# conditions inside one run

def condition_lines(values, params=()):
    """The .control lines that move a run to a condition (temperature, VDDL, VDDH) and set the
    deck's other parameters: alterparam, then reset, which keeps the run's mismatch draw, then
    the temperature, which the kit's MOS and rppd models follow (checked against .temp runs)."""
    temp, vdd, vddh = values
    lines = ["alterparam vdd=%.6g" % vdd, "alterparam vddh=%.6g" % vddh]
    lines += ["alterparam %s=%.9g" % (name, value) for name, value in params]
    return lines + ["reset", "option temp=%.6g" % temp]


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


def front_end(header, conditions):
    """Gain, bandwidth and input-referred noise at each condition ({name: (temp, vdd, vddh)})."""
    lines = held_receiver(header, ["vsrcp srcp 0 dc {vcm} ac 0.5", "vsrcn srcn 0 dc {vcm} ac -0.5"])
    lines.append(".control")
    names = list(conditions)
    for number, name in enumerate(names):
        lines += condition_lines(conditions[name]) + [
            "ac dec 40 1meg 20g",
            "let gain = mag(v(xdut.lsp, xdut.lsn))/mag(v(padp, padn))",
            "meas ac fe_gain_%d find gain at=10meg" % number,
            "let gain_3db = fe_gain_%d/sqrt(2)" % number,
            "meas ac fe_bw_%d when gain=gain_3db fall=1" % number,
            "noise v(xdut.lsp, xdut.lsn) vsrcp dec 20 1k 2g",
            "setplot noise%d" % (2 * number + 2),
            "let fe_noise_out_%d = onoise_total" % number,
            "print fe_noise_out_%d" % number,
        ]
    lines.append(".endc")
    values = run_deck("front_end", lines)
    result = {}
    for number, name in enumerate(names):
        gain, bandwidth, noise_out = need(values, ["fe_gain_%d" % number, "fe_bw_%d" % number,
                                                   "fe_noise_out_%d" % number], "front_end")
        result[name] = {"gain": gain, "bandwidth": bandwidth, "noise_out": noise_out,
                        "noise": model.noise_rms(noise_out, gain)}
    return result


# thresholds by null readings of the comparator

def null_deck(header, runs, name):
    """Null readings at one or more conditions, a transient each, in one ngspice run.

    runs: [(values, entries)], values (temperature, VDDL, VDDH), entries
    [(code, search, centre, half_width)]. Each entry takes three clocks: one at centre - w,
    which lets the code, the front end and the comparator's history settle (read on it, the same
    input gave a decision of the other sign after a code change), then one read at centre - w
    and one at centre + w. On a read, OUTN - OUTP is taken when the outputs' common mode rises
    through EARLY_LEVEL and through LATE_LEVEL VDDL, and DEC just before the next clock. Entries
    sit in slots whose centre, width, code bits and search are parameters, set for each
    condition with its supplies (condition_lines). Returns, for each run, each entry's reading
    (read_null).
    """
    slots = max(len(entries) for _, entries in runs)
    if slots < 1:
        raise BenchError("%s: no entries" % name)
    clock_start = 0.4e-9
    edges = [clock_start + k * BIT_TIME for k in range(3 * slots)]
    inputs, codes, search = [], [], []
    for slot in range(slots):
        inputs += ["{c%d-w%d}" % (slot, slot)] * 2 + ["{c%d+w%d}" % (slot, slot)]
        codes += ["k%d" % slot] * 3
        search += ["{vdd*s%d}" % slot] * 3
    # inputs change 175 ps after the previous rising edge, once its decision is made; codes
    # change in the low phase, when the DAC's switches are off
    change = [0.0] + [edge - BIT_TIME + 175e-12 for edge in edges[1:]]
    code_change = [0.0] + [edge - BIT_TIME + 700e-12 for edge in edges[1:]]
    lines = receiver(header, None, clock_start, inputs, change, codes, search, code_change)
    lines += [".param c%d=0 w%d=0 s%d=0 " % (slot, slot, slot) + " ".join("k%d_%d=0" % (slot, bit) for bit in range(5))
              for slot in range(slots)]
    # reltol 1e-3 takes 40 % less time than 1e-4 and left DEC's decisions the same (seed 1 at
    # slow_cold, three conditions); the trim bench runs at 1e-3 too. A tera-ohm shunt on every
    # node: without it the operating point of seed 2 at slow_cold fails (singular matrix at a
    # node of the extracted core)
    lines += [".options method=gear reltol=1e-3 rshunt=1e12", ".control"]
    for number, (values, entries) in enumerate(runs):
        params = []
        for slot, (code, searching, centre, width) in enumerate(entries):
            params += [("c%d" % slot, centre), ("w%d" % slot, width), ("s%d" % slot, 1 if searching else 0)]
            params += [("k%d_%d" % (slot, bit), level) for bit, level in enumerate(model.code_bits(code))]
        vdd = values[1]
        reads = [index for index in range(3 * len(entries)) if index % 3]
        lines += condition_lines(values, params) + [
            "save v(xdut.op) v(xdut.on) v(dec)",
            "tran 10p %.6g 0 20p" % (edges[reads[-1]] + BIT_TIME - 40e-12),
            "let split = v(xdut.on) - v(xdut.op)",
            "let common = (v(xdut.op) + v(xdut.on))/2",
        ]
        for index in reads:
            for kind, level in (("early", EARLY_LEVEL), ("late", LATE_LEVEL)):
                lines.append("meas tran n%d_%s_%d find split when common=%.6g rise=1 td=%.6g"
                             % (number, kind, index, level * vdd, edges[index]))
            lines.append("meas tran n%d_dec_%d find v(dec) at=%.6g" % (number, index, edges[index] + BIT_TIME - 60e-12))
    lines.append(".endc")
    return read_null(run_deck(name, lines), runs, name)


def read_null(values, runs, name):
    """Each entry's reading from a null deck's figures: a dict of

    below, above: DEC reads 0 at centre - w and 1 at centre + w, so the decision's threshold
        lies between them;
    late: the zero of the straight line through the two splits taken at LATE_LEVEL, within the
        two inputs; there the split's zero is DEC's (within 0.05 mV at codes 0 and -1, 0.1 mV at
        code -16, DEC read 0.1 mV apart), but it saturates beyond a few tenths of a mV;
    early: the same line's zero from the splits at EARLY_LEVEL, near linear over a few mV (the
        moves), but up to 0.25 mV from DEC's threshold on a mismatch seed and 0.8 mV at code -16.
    DEC away from both rails, or falling as the input rises, stops the bench.
    """
    results = []
    for number, (run_values, entries) in enumerate(runs):
        vdd = run_values[1]
        readings = []
        for slot, (_, _, centre, width) in enumerate(entries):
            low, high = 3 * slot + 1, 3 * slot + 2
            names = ["n%d_%s_%d" % (number, kind, index) for kind in ("late", "early", "dec") for index in (low, high)]
            late_low, late_high, early_low, early_high, dec_low, dec_high = need(values, names, name)
            source = "%s entry %d" % (name, slot)
            for dec in (dec_low, dec_high):
                if DEC_RAIL * vdd < dec < (1 - DEC_RAIL) * vdd:
                    raise BenchError("%s: DEC at %.3g V, no decision" % (source, dec))
            readings.append(reading(centre - width, centre + width, (late_low, late_high), (early_low, early_high),
                                    (dec_low > vdd / 2, dec_high > vdd / 2), source))
        results.append(readings)
    return results


def reading(low, high, late, early, decisions, source):
    """One entry's reading (read_null) from its inputs, splits (OUTN - OUTP) and decisions."""
    if late[0] == late[1] or early[0] == early[1]:
        raise BenchError("%s reads the same at both inputs" % source)
    if decisions[0] and not decisions[1]:
        raise BenchError("%s: DEC falls as the input rises" % source)
    return {"below": not decisions[0], "above": decisions[1],
            "late": min(high, max(low, zero_crossing(low, high, *late))),
            "early": zero_crossing(low, high, *early)}


def zero_crossing(low, high, split_low, split_high):
    """The input where the straight line through (low, split_low) and (high, split_high) is zero."""
    return low + (high - low) * split_low / (split_low - split_high)


def next_reading(state, read, final):
    """Fold a reading into a threshold's search; returns the threshold once found, else None.

    state: centre, width (the inputs at centre -+ width) and the bounds that DEC has set so far
    (low: the highest input read 0, high: the lowest read 1; 1 read below a 0 is the
    comparator's history band near its threshold). Found once the bounds lie within 2 final:
    the late line's zero if it lies within them, else their middle. Else the next inputs,
    +-NULL_HALF_WIDTH or a quarter of the bounds' span, whichever is less, inside finite bounds,
    about the late zero of a narrow reading that DEC bracketed, else about the early zero;
    beyond an input that DEC left on one side, about the early zero but from one
    NULL_HALF_WIDTH to MOST_MOVE beyond that input.
    """
    centre, width = state["centre"], state["width"]
    inputs = (centre - width, centre + width)
    for level, decided_one in zip(inputs, (not read["below"], read["above"])):
        if decided_one:
            state["high"] = min(state["high"], level)
        else:
            state["low"] = max(state["low"], level)
    low, high = min(state["low"], state["high"]), max(state["low"], state["high"])
    if high - low <= 2 * final * (1 + 1e-9):
        return read["late"] if low <= read["late"] <= high else (low + high) / 2
    if math.isfinite(low) and math.isfinite(high):
        half = min(NULL_HALF_WIDTH, (high - low) / 4)
        bracketed = read["below"] and read["above"] and width <= NULL_HALF_WIDTH
        zero = read["late"] if bracketed else read["early"]
        state["centre"], state["width"] = min(high - half, max(low + half, zero)), half
        return None
    if read["below"]:
        edge = inputs[1]
        target = min(max(read["early"], edge + NULL_HALF_WIDTH), edge + MOST_MOVE)
    else:
        edge = inputs[0]
        target = max(min(read["early"], edge - NULL_HALF_WIDTH), edge - MOST_MOVE)
    state["centre"], state["width"] = target, NULL_HALF_WIDTH
    return None


def thresholds(header, wanted, conditions, name, final=NULL_HALF_WIDTH, side_by_side=False):
    """Thresholds of (code, search) at each condition, each read until DEC brackets it.

    wanted: {condition: {(code, search): (centre, half width)}}; conditions: {condition: (temp,
    vdd, vddh)}. Each pass is one ngspice run with every condition that still has a threshold
    to find (next_reading); side_by_side: one run a condition, all at once (a header without
    mismatch, whose runs need not share a draw).
    """
    found = {condition: {} for condition in wanted}
    pending = {condition: {key: {"centre": centre, "width": width, "low": -math.inf, "high": math.inf}
                           for key, (centre, width) in guesses.items()} for condition, guesses in wanted.items()}
    for attempt in range(NULL_PASSES):
        order = [condition for condition in wanted if pending[condition]]
        if not order:
            break
        keys = {condition: sorted(pending[condition]) for condition in order}
        runs = [(conditions[condition], [key + (pending[condition][key]["centre"], pending[condition][key]["width"])
                                         for key in keys[condition]]) for condition in order]
        if side_by_side:
            with ThreadPoolExecutor(max_workers=len(runs)) as pool:
                results = list(pool.map(lambda pair: null_deck(header, [pair[1]], "%s_%s_%d" % (name, pair[0], attempt))[0],
                                        zip(order, runs)))
        else:
            results = null_deck(header, runs, "%s_%d" % (name, attempt))
        for condition, readings in zip(order, results):
            for key, read in zip(keys[condition], readings):
                value = next_reading(pending[condition][key], read, final)
                if value is not None:
                    found[condition][key] = value
                    del pending[condition][key]
    left = {condition: sorted(keys) for condition, keys in pending.items() if keys}
    if left:
        raise BenchError("%s: no bracket in %d passes for %s" % (name, NULL_PASSES, left))
    return found


def dac_law(by_code, half_shift):
    """Raw offset, bit weights, thresholds and search half step from thresholds by code."""
    threshold_0, threshold_m1 = by_code[0], by_code[-1]
    step = threshold_m1 - threshold_0
    weights = [threshold_0 - by_code[code] for code in (1, 2, 4, 8, -16)]
    return {"raw": (threshold_0 + threshold_m1) / 2, "bit_weights": weights,
            "thresholds": {str(k): v for k, v in sorted(by_code.items())}, "half_step": half_shift / step}


def trim_dac(header, conditions):
    """Raw offset, bit weights and search half step at the pins at each condition."""
    names = list(conditions)
    narrow = NULL_HALF_WIDTH
    centre = thresholds(header, {c: {(0, 0): (0.0, narrow), (-1, 0): (0.0, narrow)} for c in names}, conditions,
                        "trim_centre", DAC_HALF_WIDTH, side_by_side=True)
    small_guess, step = {}, {}
    for c in names:
        threshold_0, threshold_m1 = centre[c][(0, 0)], centre[c][(-1, 0)]
        step[c] = threshold_m1 - threshold_0
        if step[c] <= 0:
            raise BenchError("code -1 does not lie above code 0 at %s (%g, %g)" % (c, threshold_m1, threshold_0))
        small_guess[c] = {(0, 1): (threshold_0 + step[c] / 2, narrow), (1, 0): (threshold_0 - step[c], narrow),
                          (2, 0): (threshold_0 - 2 * step[c], narrow), (4, 0): (threshold_0 - 4 * step[c], narrow)}
    small = thresholds(header, small_guess, conditions, "trim_small", DAC_HALF_WIDTH, side_by_side=True)
    large_guess = {}
    for c in names:
        weight_4 = centre[c][(0, 0)] - small[c][(4, 0)]
        large_guess[c] = {(8, 0): (centre[c][(0, 0)] - 2 * weight_4, narrow),
                          (-16, 0): (centre[c][(0, 0)] + 4 * weight_4, narrow)}
    large = thresholds(header, large_guess, conditions, "trim_large", DAC_HALF_WIDTH, side_by_side=True)
    result = {}
    for c in names:
        by_code = {0: centre[c][(0, 0)], -1: centre[c][(-1, 0)], 1: small[c][(1, 0)], 2: small[c][(2, 0)],
                   4: small[c][(4, 0)], 8: large[c][(8, 0)], -16: large[c][(-16, 0)]}
        result[c] = dac_law(by_code, small[c][(0, 1)] - centre[c][(0, 0)])
    return result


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


# raw offset spread of the whole receiver

def seed_offsets(header, conditions, dac):
    """Raw offset at the pins of each mismatch seed at each condition, pins to DEC, clocked.

    The raw offset is midway between the thresholds of codes 0 and -1, as the trim bench takes
    it, so the comparator's own offset and the DAC's at mid-scale are in it. Each seed's header
    is the corner's with the kit's mismatch sections and the seed. Its first run reads code 0
    alone at every condition, wide (+-WIDE_HALF_WIDTH) around the nominal threshold (dac, no
    mismatch); both codes are then read from there, code -1 one nominal step above. Each seed
    runs in its own folder, SEED_WORKERS seeds at a time. Returns {condition: [raw offset of
    each seed]} and each seed's thresholds, in the order of SEEDS.
    """
    names = list(conditions)
    nominal = {c: (dac[c]["thresholds"]["0"], dac[c]["thresholds"]["-1"]) for c in names}

    def one_seed(seed):
        path = seed_header(header, seed)
        first = null_deck(path, [(conditions[c], [(0, 0, nominal[c][0], WIDE_HALF_WIDTH)]) for c in names],
                          seed_run(seed, "wide"))
        guesses = {}
        for c, (read,) in zip(names, first):
            state = {"centre": nominal[c][0], "width": WIDE_HALF_WIDTH, "low": -math.inf, "high": math.inf}
            if next_reading(state, read, NULL_HALF_WIDTH) is not None:
                raise BenchError("seed %d: a wide reading settled a threshold" % seed)
            guesses[c] = {(0, 0): (state["centre"], state["width"]),
                          (-1, 0): (state["centre"] + nominal[c][1] - nominal[c][0], state["width"])}
        return thresholds(path, guesses, conditions, seed_run(seed, ""))

    with ThreadPoolExecutor(max_workers=SEED_WORKERS) as pool:
        found_each = list(pool.map(one_seed, SEEDS))
    raws = {c: [(found[c][(0, 0)] + found[c][(-1, 0)]) / 2 for found in found_each] for c in names}
    found_all = [{c: {str(key[0]): value for key, value in found[c].items()} for c in names} for found in found_each]
    return raws, found_all


def seed_run(seed, kind):
    """A run's name inside the seed's run folder: seedN/seedN_KIND, or the prefix seedN/seedN
    of numbered passes (thresholds adds _0, _1, ...)."""
    return "seed%d/seed%d%s" % (seed, seed, "_" + kind if kind else "")


def seed_header(header, seed):
    """The corner's header with the mismatch sections and the seed, written into the seed's run
    folder."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "seed%d" % seed)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(mismatch_header(header, seed))
    return path


def repeat_check(header, conditions, found, seed):
    """The seed's raw offset at COLD and then ROOM once more, in one run: the largest change.

    The mismatch must be the run's one draw, kept across alterparam, reset and `option temp`,
    and the same in every run of the seed; a new draw moves the raw offset by about its sigma.
    """
    order = [COLD, ROOM]
    runs = [(conditions[c], [(code, 0, found[c][str(code)], NULL_HALF_WIDTH) for code in (0, -1)]) for c in order]
    results = null_deck(seed_header(header, seed), runs, seed_run(seed, "repeat"))
    changes = []
    for c, readings in zip(order, results):
        if not all(read["below"] and read["above"] for read in readings):
            raise BenchError("seed %d at %s: a threshold moved out of its bracket when read again" % (seed, c))
        again = (readings[0]["late"] + readings[1]["late"]) / 2
        changes.append(abs(again - (found[c]["0"] + found[c]["-1"]) / 2))
    return worst_change(changes)


def worst_change(changes):
    """The largest of the repeat changes; beyond REPEAT_LIMIT the mismatch draw was not kept."""
    changes = [float(change) for change in changes]
    if not changes or not all(math.isfinite(change) for change in changes):
        raise BenchError("no repeat reading to compare")
    worst = max(abs(change) for change in changes)
    if worst > REPEAT_LIMIT:
        raise BenchError("a raw offset read again moved %.3g mV: the mismatch draw was not kept" % (1e3 * worst))
    return worst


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

def corner_conditions():
    """The three conditions and, where the corner's own differ from them all, the corner's; and
    the name of the corner's."""
    try:
        own = tuple(float(os.environ[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDH"))
    except (KeyError, ValueError) as error:
        raise BenchError("the corner's temperature and supplies are not set (%s)" % error)
    conditions = dict(CONDITIONS)
    for name, values in CONDITIONS.items():
        if all(abs(a - b) <= 1e-9 * max(1.0, abs(b)) for a, b in zip(values, own)):
            return conditions, name
    conditions[CORNER] = own
    return conditions, CORNER


def condition_fit(values, dac, seed_raws):
    """One condition's DAC and raw offsets in the fit record."""
    step_0 = dac["thresholds"]["-1"] - dac["thresholds"]["0"]
    return {"temp": values[0], "vdd": values[1], "vddh": values[2], "raw": dac["raw"],
            "bit_weights": dac["bit_weights"], "half_step": dac["half_step"], "step_0": step_0,
            "search_shift": dac["half_step"] * step_0, "step": model.lsb_step(dac["bit_weights"]),
            "range": model.trim_range(dac["bit_weights"]), "thresholds": dac["thresholds"],
            "seed_raw": seed_raws, "sigma_raw": float(np.std(seed_raws, ddof=1))}


def figures(front, dac, points, seeds, flop_timing, conditions, own):
    """The fit and the printed figures. front, dac, seeds: by condition; own: the corner's."""
    dac_own = dac[own]
    weights = dac_own["bit_weights"]
    threshold_0 = dac_own["thresholds"]["0"]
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
    by_condition = {name: condition_fit(values, dac[name], seeds[name]) for name, values in conditions.items()}
    sigma_raw = by_condition[own]["sigma_raw"]
    fit = dict(law)
    fit.update({
        "step": model.lsb_step(weights), "step_0": by_condition[own]["step_0"],
        "range": model.trim_range(weights), "half_step": dac_own["half_step"], "raw": dac_own["raw"],
        "search_shift": by_condition[own]["search_shift"],
        "bit_weights": weights, "noise": front[own]["noise"], "gain": front[own]["gain"],
        "bandwidth": front[own]["bandwidth"], "sigma_raw": sigma_raw, "mean_raw_seeds": float(np.mean(seeds[own])),
        "own_condition": own, "conditions": by_condition, "noise_room": front[ROOM]["noise"],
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
    # the trim search replayed at the corner's conditions on parts drawn from the seeds' spread
    rng = np.random.default_rng(REPLAY_SEED)
    replay = model.replay(fit, REPLAY_PARTS, rng, TRIMMED_LIMIT)
    # the production trim: at room, read at both ends
    held = model.held_replay(fit, HELD_PARTS, np.random.default_rng(REPLAY_SEED), TRIMMED_LIMIT)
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
    for name in (ROOM,) + model.HELD_ENDS:
        printed["sigma_raw_%s_mv" % name] = 1e3 * by_condition[name]["sigma_raw"]
        printed["step_%s_mv" % name] = 1e3 * by_condition[name]["step"]
    for name in model.HELD_ENDS:
        drift = np.subtract(seeds[name], seeds[ROOM])
        printed["sigma_drift_%s_mv" % name] = 1e3 * float(np.std(drift, ddof=1))
    printed["noise_room_uv"] = 1e6 * fit["noise_room"]
    printed["held_room_pct"] = 100 * held["within_room"]
    for name, share in zip(model.HELD_ENDS, held["within_each"]):
        printed["held_%s_pct" % name] = 100 * share
    printed["held_yield_pct"] = 100 * held["within"]
    printed["held_worst_mv"] = 1e3 * held["worst"]
    return fit, printed


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError("%s is not set: run this bench through signoff" % name)
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    conditions, own = corner_conditions()
    front = front_end(header, {name: conditions[name] for name in dict.fromkeys([own, ROOM])})
    dac = trim_dac(header, conditions)
    points = delay_deck(header, vdd)
    seeds, seed_thresholds = seed_offsets(header, conditions, dac)
    repeat = repeat_check(header, conditions, seed_thresholds[0], SEEDS[0])
    flop_timing = flop_setup(header, vdd)
    fit, printed = figures(front, dac, points, seeds, flop_timing, conditions, own)
    printed["mismatch_repeat_uv"] = 1e6 * repeat
    record = {
        "run": os.path.relpath(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
        "model": fit, "front_end": front, "trim": dac[own], "trim_by_condition": dac, "delay_points": points,
        "seed_offsets": seeds[own], "seed_offsets_by_condition": seeds, "seed_thresholds": seed_thresholds,
        "seeds": list(SEEDS), "flop": flop_timing, "figures": printed, "deck_cpu_s": DECK_CPU,
    }
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_fit.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in printed.items():
        print("%s = %.6g" % (name, value))
    print("model bench: %.0f s of ngspice CPU, %.0f s of it on the seeds"
          % (sum(DECK_CPU.values()), sum(v for k, v in DECK_CPU.items() if k.startswith("seed"))), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
