"""PRBS7 stimulus for the prbs benches, and the bit check of their DOUT record.

The stimulus is a unit data waveform (+1 / -1) with linear edges; the deck scales it to the
pins and derives its clock from the same parameters. Bit k of the waveform is sampled by
the k-th rising CLK edge and shows on DOUT after the next one, so DOUT is read a quarter
period before edge k + 2.
"""

import argparse
import sys

PREAMBLE = 16       # bits before the sequence: settling of the front end and the retiming flop
TRAIL = 4       # bits after it: the pipeline empties
BITS = 127      # one PRBS7 period
LATENCY = 2     # rising edges from the sampling edge of a bit to the one that DOUT is read before
START = 5e-9    # first data edge, after the flop's reset
EDGE = 125e-12  # 0 to 100 % of a data edge, 100 ps from 10 to 90 %
FRONT_END = 470e-12  # pins to latch inputs at tt (zero crossing to zero crossing): the clock waits for it


def prbs7(count=BITS, state=0x7F):
    """Bits of x^7 + x^6 + 1 from a Fibonacci register seeded with all ones."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = (state << 1 | new) & 0x7F
    return bits


def pattern():
    """The whole waveform's bits: a clock-like preamble, the 127 bits, a trail."""
    return [k % 2 for k in range(PREAMBLE)] + prbs7() + [k % 2 for k in range(TRAIL)]


def stimulus(rate):
    """Deck lines: the timing parameters and the unit data source prbs_data."""
    period = 1 / rate
    bits = pattern()
    points = [(0.0, 2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = START + k * period
            points += [(edge, 2 * bits[k - 1] - 1), (edge + EDGE, 2 * bits[k] - 1)]
    end = START + len(bits) * period
    points.append((end, 2 * bits[-1] - 1))
    lines = [
        f"* PRBS7 at {rate / 1e6:g} Mb/s: written by benches/prbs.py, do not edit",
        f".param tbit={period:.6g} tstart={START:.6g} tedge={EDGE:.6g} tfront={FRONT_END:.6g}",
        f".param nbits={len(bits)} tstop={end + period:.6g}",
        "vprbs_data prbs_data 0 pwl(",
    ]
    lines += [f"+ {time:.6g} {level}" for time, level in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


class RecordError(Exception):
    """The record cannot be checked: missing, garbled, or too short."""


def read_record(path):
    """Columns time, v(clk), time, v(dout) as written by ngspice's wrdata."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not rows:
        raise RecordError(f"{path} is empty")
    try:
        table = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise RecordError(f"{path} holds a line that is not numbers") from None
    if any(len(row) != 4 for row in table):
        raise RecordError(f"{path}: every line needs time, v(clk), time, v(dout)")
    times = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time does not rise")
    return times, [row[1] for row in table], [row[3] for row in table]


def rising_edges(times, levels, threshold):
    edges = []
    for k in range(1, len(times)):
        if levels[k - 1] < threshold <= levels[k]:
            share = (threshold - levels[k - 1]) / (levels[k] - levels[k - 1])
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return edges


def level_at(times, levels, when):
    low, high = 0, len(times) - 1
    if not times[0] <= when <= times[high]:
        raise RecordError(f"no sample at {when:.4g} s")
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= when else (low, middle)
    share = (when - times[low]) / (times[high] - times[low])
    return levels[low] + share * (levels[high] - levels[low])


def errors(path):
    """Bits of the sequence that DOUT got wrong or left between the rails."""
    times, clock, dout = read_record(path)
    low, high = min(clock), max(clock)
    if high - low < 0.5:
        raise RecordError(f"{path}: the clock swings only {high - low:.3g} V")
    edges = rising_edges(times, clock, (low + high) / 2)
    bits = pattern()
    if len(edges) < PREAMBLE + BITS + LATENCY:
        raise RecordError(f"{path}: {len(edges)} rising clock edges, fewer than the sequence needs")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    wrong = 0
    for k in range(PREAMBLE, PREAMBLE + BITS):
        level = (level_at(times, dout, edges[k + LATENCY] - period / 4) - low) / (high - low)
        wrong += not (level > 0.7 and bits[k] or level < 0.3 and not bits[k])
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    verbs = parser.add_subparsers(dest="verb", required=True)
    write = verbs.add_parser("stimulus", help="print the deck lines of the stimulus")
    write.add_argument("rate", type=float, help="bit rate, b/s")
    check = verbs.add_parser("check", help="print errors = N and bits_right = M of 127 for a DOUT record")
    check.add_argument("record")
    args = parser.parse_args(argv)
    if args.verb == "stimulus":
        sys.stdout.write(stimulus(args.rate))
        return 0
    try:
        wrong = errors(args.record)
    except RecordError as error:
        print(f"prbs check: {error}", file=sys.stderr)
        return 1
    print(f"errors = {wrong}")
    print(f"bits_right = {BITS - wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
