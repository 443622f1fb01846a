#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py   parallel MOS fingers of an extracted netlist as one device
# ==============================================================================
# Magic extracts every finger as its own device, about 400 in the core, and
# each costs a PSP evaluation at every time point. Fingers that share their
# nets, model, width and length are written as one finger with m set to their
# count and the mean of their junction areas and perimeters, which is the
# same circuit. ng stays 1, because the kit's models divide the outer fringe
# capacitance by ng: a device of ng = 72 carries the fringe of one finger.
# Wiring capacitances and every other line are kept as they are.
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"merge_fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    found = OrderedDict()
    for item in text.split():
        name, equals, number = item.partition("=")
        if not equals:
            raise ValueError(f"merge_fingers: parameter {item!r} has no value")
        found[name] = number
    return found


def merge(lines):
    groups = OrderedDict()
    order = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        given = parameters(rest)
        for key in JUNCTION + ("w", "l"):
            if key not in given:
                raise ValueError(f"merge_fingers: {name} has no {key}")
        for key in ("ng", "m"):
            if key in given and value(given[key]) != 1:
                raise ValueError(f"merge_fingers: {name} is not a single finger ({key}={given[key]})")
        key = (model, gate, bulk, value(given["w"]), value(given["l"]), frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "given": given, "count": 0,
                           "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for item in JUNCTION:
            group["sums"][SWAPPED[item] if swapped else item] += value(given[item])
        group["count"] += 1

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        given = OrderedDict(group["given"])
        for item in JUNCTION:
            given[item] = f"{group['sums'][item] / group['count']:.6g}"
        given["ng"] = "1"
        given["m"] = str(group["count"])
        words = " ".join(f"{key}={number}" for key, number in given.items())
        merged.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                      f"{group['bulk']} {group['model']} {words}")
    return merged, sum(group["count"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    with open(argv[1]) as stream:
        lines = stream.read().splitlines()
    merged, fingers, devices = merge(lines)
    if fingers == 0:
        raise SystemExit(f"merge_fingers: no MOS device in {argv[1]}")
    with open(argv[2], "w") as stream:
        stream.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
