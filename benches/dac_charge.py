"""Figures of the dac_charge bench from its record: each bit's charge into FN and FP over the
integration from the clock rise at 100.5 ns to the decision, and its unit path's bias at the decision."""

import re
import sys

RISE = 100.5e-9
BITS = "01234ab"


def read(path):
    """wrdata's record with wr_vecnames and wr_singlescale: a header of names, then rows."""
    with open(path) as stream:
        header = stream.readline().split()
        rows = [[float(v) for v in line.split()] for line in stream if line.strip()]
    if not rows or len(header) != len(rows[0]):
        raise SystemExit("dac_charge: no record, or its header does not fit, in " + path)
    data = {name: [r[k] for r in rows] for k, name in enumerate(header)}
    data["time"] = [r[0] for r in rows]
    return data


def find(data, device, quantity):
    for name, values in data.items():
        if re.search(r"x%s\.nsg13_lv_[np]mos\[%s\]" % (re.escape(device), quantity), name):
            return values
    raise SystemExit("dac_charge: no %s of %s in the record" % (quantity, device))


def main(path):
    data = read(path)
    time = data["time"]
    op, on = data.get("xdut.op"), data.get("xdut.on")
    if op is None or on is None:
        raise SystemExit("dac_charge: no xdut.op or xdut.on in the record")
    vdd = max(max(op), max(on))
    decide = next((k for k, t in enumerate(time) if t > RISE and max(op[k], on[k]) > vdd / 2), None)
    if decide is None:
        raise SystemExit("dac_charge: no decision after the rise")
    print("t_decide_ps = %.1f" % ((time[decide] - RISE) * 1e12))
    # charge up to the decision: after it the latch has let one side back up to VDDL
    end = time[decide]
    shares = []
    for bit in BITS:
        for side in ("sn", "sp"):
            current = find(data, side + bit, "ids")
            charge = 0.0
            for k in range(1, len(time)):
                t0, t1 = max(time[k - 1], RISE), min(time[k], end)
                if t1 > t0:
                    charge += abs(current[k] + current[k - 1]) / 2 * (t1 - t0)
            print("q_%s%s_fc = %.3f" % (side, bit, charge * 1e15))
            shares.append(charge)
        sink = find(data, ("h" if bit in "ab" else "u") + bit, "ids")
        start = next(k for k, t in enumerate(time) if t >= RISE)
        # the share of the sink's charge over the same time that reached FN or FP
        print("share%s = %.3f" % (bit, max(shares[-2:]) / (abs(sink[start]) * (end - RISE))))
        for device in ("h" if bit in "ab" else "u", "ck", "sn", "sp"):
            vgs = find(data, device + bit, "vgs")[decide]
            vds = find(data, device + bit, "vds")[decide]
            vth = find(data, device + bit, "vth")[decide]
            print("%s%s_vgs = %.3f  %s%s_vds = %.3f  %s%s_vth = %.3f" % (device, bit, vgs, device, bit, vds, device, bit, vth))


if __name__ == "__main__":
    main(sys.argv[1])
