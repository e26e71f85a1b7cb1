#!/usr/bin/env python3
"""Routed fusmir_ctrl netlist (OpenROAD's 6_final.v) as a SPICE subcircuit of the kit's standard cells.

    v2spice.py FINAL_V ALL_V STDCELL_SPICE > fusmir_ctrl.spice

FINAL_V is the flow's 6_final.v. ORFS writes it without its physical-only cells, and the kit's antenna diode
(sg13g2_antennanp, LEF class ANTENNACELL) is one of them, although it loads the net it sits on. ALL_V is the
same design written from 6_final.odb with every instance (flow/run.sh writes it): instances of it that are
not in FINAL_V are added when they connect to a signal net (antenna diodes), and dropped when they connect
only to the supplies (fill; the flow places no tap or decap cells). Instances in both must agree pin for pin.

Each instance becomes an X line with its pins in the order of the kit's .subckt line, VDD and VSS tied to the
block's supplies; the kit's subcircuits of the cells used follow, copied as they are (their devices are the
kit's sg13_lv_nmos / sg13_lv_pmos subcircuits, and the antenna diode's dantenna / dpantenna, which the kit's
MOS and diode libraries define). No wire parasitics: the top netlist carries the route loads.
Anything it cannot read (a constant, an unconnected pin, an unknown cell, a name clash) is an error.
"""
import re
import sys

PORTS = ["VDD", "VSS", "EN", "ENDLY", "ENB", "PRE"]  # .subckt fusmir_ctrl VDD VSS EN ENDLY ENB PRE
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


def fail(msg):
    sys.stderr.write("v2spice: error: %s\n" % msg)
    sys.exit(1)


def read_verilog(path):
    """Return (ports, instances, assigns) of the one module fusmir_ctrl in a structural netlist."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # Escaped identifiers (\name followed by white space) become plain names.
    text = re.sub(r"\\(\S+)\s", lambda m: re.sub(r"[^A-Za-z0-9_]", "_", m.group(1)) + "__esc ", text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1 or mods[0][0] != "fusmir_ctrl":
        fail("%s: expected exactly one module fusmir_ctrl, found %s" % (path, [m[0] for m in mods]))
    _, header, body = mods[0]
    ports = [p.strip() for p in header.split(",") if p.strip()]
    insts, assigns = {}, []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        word = s.split()[0]
        if word in ("input", "output", "inout", "wire"):
            if "[" in s:
                fail("%s: buses are not expected: %s" % (path, s))
            continue
        if word == "assign":
            m = re.fullmatch(r"assign (\w+) = (\w+)", s)
            if not m:
                fail("%s: cannot read %r" % (path, s))
            assigns.append((m.group(1), m.group(2)))
            continue
        m = re.fullmatch(r"(\w+) (\w+) \((.*)\)", s)
        if not m:
            fail("%s: cannot read statement %r" % (path, s))
        master, name, conns = m.groups()
        pins = {}
        for c in [c.strip() for c in conns.split(",") if c.strip()]:
            cm = re.fullmatch(r"\.(\w+)\s*\(\s*(\w*)\s*\)", c)
            if not cm:
                fail("%s: instance %s: cannot read connection %r" % (path, name, c))
            if re.fullmatch(r"\d+'[bh]\w+|\d+", cm.group(2) or "x"):
                fail("%s: instance %s pin %s tied to a constant" % (path, name, cm.group(1)))
            pins[cm.group(1)] = cm.group(2)
        if name in insts:
            fail("%s: instance %s twice" % (path, name))
        insts[name] = (master, pins)
    return ports, insts, assigns


def read_cells(path):
    """Kit subcircuits: name -> (pin list, text from .subckt to .ends)."""
    cells, cur = {}, None
    for line in open(path):
        if line.lower().startswith(".subckt"):
            f = line.split()
            cur = f[1]
            cells[cur] = (f[2:], [line])
        elif cur:
            cells[cur][1].append(line)
            if line.lower().startswith(".ends"):
                cur = None
    return {k: (p, "".join(t)) for k, (p, t) in cells.items()}


def main():
    if len(sys.argv) != 4:
        fail("usage: v2spice.py FINAL_V ALL_V STDCELL_SPICE")
    final_v, all_v, lib = sys.argv[1:]
    ports, insts, assigns = read_verilog(final_v)
    _, all_insts, _ = read_verilog(all_v)
    cells = read_cells(lib)
    if sorted(ports) != sorted(PORTS[2:]):
        fail("%s: ports %s, expected %s" % (final_v, ports, PORTS[2:]))

    # Nets joined by assign statements take one name; a port's name wins. Two ports joined can't be SPICE.
    alias = {}

    def root(n):
        while n in alias:
            n = alias[n]
        return n
    for a, b in assigns:
        ra, rb = root(a), root(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            fail("assign joins two ports, %s and %s" % (ra, rb))
        if ra in ports:
            alias[rb] = ra
        else:
            alias[ra] = rb

    for name, inst in insts.items():
        if name not in all_insts or all_insts[name] != inst:
            fail("instance %s differs between %s and %s" % (name, final_v, all_v))
    kept, dropped, added = dict(insts), {}, []
    for name, (master, pins) in all_insts.items():
        if name in insts:
            continue
        if master not in cells:
            fail("cell %s (instance %s) is not in %s" % (master, name, lib))
        if any(p not in SUPPLIES for p in cells[master][0]):
            kept[name] = (master, pins)
            added.append(name)
        else:
            dropped[master] = dropped.get(master, 0) + 1

    lines, used = [], []
    seen = {}  # SPICE is case-insensitive: two nets differing in case would short
    for name in sorted(kept):
        master, pins = kept[name]
        if master not in cells:
            fail("cell %s (instance %s) is not in %s" % (master, name, lib))
        if not any(p not in SUPPLIES for p in cells[master][0]):
            dropped[master] = dropped.get(master, 0) + 1
            continue
        nodes = []
        for p in cells[master][0]:
            if p in SUPPLIES:
                nodes.append(SUPPLIES[p])
                continue
            net = pins.get(p, "")
            if not net:
                fail("instance %s (%s): pin %s is not connected" % (name, master, p))
            net = root(net)
            if net in SUPPLIES:
                fail("instance %s: signal pin %s on a supply net" % (name, p))
            if seen.setdefault(net.lower(), net) != net:
                fail("nets %s and %s differ only in case" % (seen[net.lower()], net))
            nodes.append(net)
        extra = set(pins) - set(cells[master][0])
        if extra:
            fail("instance %s (%s): pins %s not in the kit's subcircuit" % (name, master, sorted(extra)))
        lines.append("X%s %s %s" % (name, " ".join(nodes), master))
        if master not in used:
            used.append(master)
    for p in PORTS[2:]:
        if not any((" %s " % p) in (l + " ") for l in lines):
            fail("port %s connects to no instance" % p)

    out = sys.stdout
    out.write("* fusmir_ctrl: the routed netlist of rtl/fusmir_ctrl.sv from OpenROAD-flow-scripts (ihp-sg13g2),\n")
    out.write("* the kit's standard cells in SPICE. Generated by flow/v2spice.py from the flow's 6_final.v\n")
    out.write("* (flow/run.sh); do not edit. No wire parasitics: netlist/fusmir.spice carries the route loads.\n")
    out.write("* %d instances; added from 6_final.odb (antenna diodes): %s; dropped (no signal pin): %s\n" % (
        len(lines), " ".join(sorted(added)) or "none",
        ", ".join("%d %s" % (n, m) for m, n in sorted(dropped.items())) or "none"))
    out.write(".subckt fusmir_ctrl %s\n" % " ".join(PORTS))
    for l in lines:
        out.write(l + "\n")
    out.write(".ends fusmir_ctrl\n\n")
    out.write("* The kit's subcircuits of the cells used, copied from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
    for m in sorted(used):
        out.write(cells[m][1])
        out.write("\n")


if __name__ == "__main__":
    main()
