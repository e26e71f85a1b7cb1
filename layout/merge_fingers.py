#!/usr/bin/env python3
"""merge_fingers.py IN OUT: the parallel fingers of signoff's extraction of the drawn core merged into devices
of m fingers, for the benches (signoff/fusmir.toml names OUT as fusmir_core's `extracted` netlist).

Magic extracts each finger of a generated device as a device of its own, which slows a transient several times
against the schematic's multi-finger devices. Fingers with the same model, width, length, gate, bulk and pair of
diffusion nets are one device: written as one finger with m = the number of fingers (ngspice multiplies such a
device exactly) and, on each net, the mean of the fingers' junction areas and perimeters, so the totals are Magic's;
one device of ng fingers instead would change the junctions' gate-edge share. Devices with every terminal on one
net (the array's dummies) are dropped, as LVS drops them; every other line (wiring capacitors, resistors, the
subcircuit's ports) is kept as it is.
"""
import re
import sys
from collections import OrderedDict


def value(text):
    """a SPICE number with an optional scale suffix"""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale[m.group(2).lower()]


def merge(lines):
    out, groups = [], OrderedDict()
    first = None
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and words[5].startswith("sg13_"):
            d, g, s, b, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            if d == g == s == b:
                continue
            # one device a pair of diffusion nets: the drain is the first of the two in name order
            flip = s < d
            dn, sn = (s, d) if flip else (d, s)
            if params.get("ng", "1") != "1":
                raise ValueError(f"a device of several fingers in the extraction: {line.strip()}")
            key = (model, params["w"], params["l"], g, b, dn, sn)
            grp = groups.setdefault(key, {"m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                          "rest": {k: v for k, v in params.items()
                                                   if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")}})
            if params.get("m", "1") not in ("1", "1.0"):
                raise ValueError(f"a device with m != 1 cannot be merged finger by finger: {line.strip()}")
            grp["m"] += 1
            dside, sside = ("s", "d") if flip else ("d", "s")
            grp["ad"] += value(params.get("a" + dside, "0"))
            grp["as"] += value(params.get("a" + sside, "0"))
            grp["pd"] += value(params.get("p" + dside, "0"))
            grp["ps"] += value(params.get("p" + sside, "0"))
            if first is None:
                first = len(out)
            continue
        out.append(line)
    if first is None:
        raise ValueError("no MOS device found: not an extraction of the core")
    merged = []
    for i, ((model, w, l, g, b, d, s), grp) in enumerate(groups.items()):
        rest = "".join(f" {k}={v}" for k, v in grp["rest"].items())
        m = grp["m"]
        merged.append(f"XM{i} {d} {g} {s} {b} {model} w={w} l={l} m={m} ad={grp['ad'] / m:.9g}"
                      f" as={grp['as'] / m:.9g} pd={grp['pd'] / m:.9g} ps={grp['ps'] / m:.9g}{rest}\n")
    return out[:first] + merged + out[first:]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as fh:
        lines = fh.readlines()
    text = merge(lines)
    with open(argv[2], "w") as fh:
        fh.write(f"* written by layout/merge_fingers.py from {argv[1]}: parallel fingers merged\n")
        fh.writelines(text)


if __name__ == "__main__":
    main(sys.argv)
