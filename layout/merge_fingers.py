"""Merges the parallel fingers of an extracted netlist into one device each, keeping every capacitor.

    python3 layout/merge_fingers.py build/extracted/slicer_core.spice build/extracted/slicer_core_merged.spice xdac_

Magic lists each finger of a multi-finger transistor as a device of its own (426 in slicer_core,
against 114 in the schematic), and the benches then spend most of their time in the device
models. Fingers with the same model, length and terminals, drain and source the same way round,
become one device of ng fingers: w and the junction areas and perimeters add up, so each finger
keeps its drawn size. Fingers that share a diffusion alternate drain and source and stay apart:
merged as well, they made t_cq 7 % faster than Magic's netlist (361 against 389 ps in the delay
bench at slow_cold, 105 C, 0.2 V), and so did the comparator's fingers merged alone (370 ps).
So only devices on a net whose name starts with the given prefix are merged (the trim DAC's,
xdac_): 198 devices, and 387.7 against 389.3 ps. Capacitors and every other line pass through
unchanged.
"""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
ADDED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines, prefix=""):
    """Returns the lines with each group of parallel MOS fingers on a net named prefix... as one device."""
    out, groups, order = [], {}, []
    for line in lines:
        match = DEVICE.match(line.strip())
        if (not match or not match.group(6).startswith("sg13_")
                or not any(net.startswith(prefix) for net in match.group(2, 3, 4, 5))):
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if "w" not in params or "l" not in params:
            raise ValueError(f"device without w or l: {line.strip()}")
        key = (model, params["l"], gate, bulk, drain, source)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                           "sums": {k: 0.0 for k in ADDED}, "fingers": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        for k in ADDED:
            if k in params:
                group["sums"][k] += number(params[k])
        group["fingers"] += int(params.get("ng", "1"))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, length, gate, bulk, _, _ = item
        params = dict(group["params"])
        for k in ADDED:
            if k in params:
                params[k] = f"{group['sums'][k]:.6g}"
        params["ng"] = str(group["fingers"])
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {fields}")
    return text


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED [NET_PREFIX]")
    with open(argv[1]) as stream:
        lines = stream.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no .subckt in {argv[1]}")
    merged = merge(lines, argv[3] if len(argv) == 4 else "")
    with open(argv[2], "w") as stream:
        stream.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
