#!/usr/bin/env python3
"""tools/model.py: the real-number model's check, fit, table and records (model/fusmir.sv, model/params.svh)

use:
    python3 tools/model.py                            check: signoff/fusmir.toml, bench model (row model_gain_match)
    python3 tools/model.py --fit [--jobs N]           fit at one corner: signoff/model.toml, bench model_fit
    python3 tools/model.py --refit [--jobs N] RUN..   the fit again from a fit run's transistor runs (make model-refit)
    python3 tools/model.py --table -o FILE RUN..      the table from the four corners' fit runs (make model)
    python3 tools/model.py --records FOLDER RUN..     records outside CI (make model-records)

check, at signoff's corner:
    transistors   benches/gain.sp on signoff's netlist (the core extracted): 2.5 GHz RF, 2.4 GHz LO, -30 dBm
    model         the table that ships (model/params.svh, the corner's row) in Icarus at the same point; 2.4 GHz
                  lies between the table's LO nodes, so the row judges the interpolation too; EN at 50 ns, as in
                  the wake bench; gain over the last 100 ns by post.py's single-bin DFT
    prints        gain_error_db (model less transistors), tr_gain_db, model_gain_db, model_wake_ns

fit, at signoff's corner (every figure from a run: the model's own equations are only in model/fusmir.sv):
    transistors   benches/model_node.sp at each LO node (one tone -30 dBm, with the pins' voltage; two tones -20
                  dBm; output resistance), benches/wake.sp (one-shot, wake), and model_node.sp at 2.4 and 0.9 GHz
                  LO behind 500 ohm a side
    direct        GIN, CIN from the pins' admittance at each node's RF while the quad switches (the source's
                  phasor over the pins'); F_POLE_HZ from CIF (cap corner scaled) and the
                  output resistance (mean over the nodes) with the filter's 100 ohm; T_OS_NS from PRE's fall;
                  T_WAKE_NS the wake bench's figure
    by the model  VIP3 and GI at each node: the model in Icarus at the node's points, VIP3 scaled by the IM3
                  error / 40 dB, GI by the gain error / 20 dB, until both are within 0.01 dB and 0.05 dB
                  KD, the input diodes' share of GIN: by the secant on the model's IM3 behind 500 ohm a side at
                  2.4 GHz LO against the transistors', the nodes refitted at each KD
    checks        the model's wake time (the wake bench's windows) against T_WAKE_NS; the model behind 500 ohm
                  at 0.9 GHz LO (off the nodes and the fit) against the transistors: gain and IM3 (rows of
                  signoff/model.toml)
    writes        $SIGNOFF_DIR/fit.json and fit_params.svh (one row, the table's form)
"""
import argparse
import concurrent.futures
import glob
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import post  # noqa: E402

CELLS = ("fusmir_core", "fusmir_lobuf", "fusmir_pre", "fusmir_bias", "fusmir_ctrl")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NODES_HZ = (0.4e9, 1.4e9, 2.9e9, 3.9e9)     # lo nodes: the band's ends and two between, none at 2.4 GHz
F_IF = 100e6
F_TWO = 110e6                               # second tone's IF
RS = 50.0                                   # fixture's source per side, ohm
RS_HIGH = 500.0                             # high-impedance check, per side
LO_CHECK, RF_CHECK = 2.4e9, 2.5e9
LO_LOW = 0.9e9                              # the high-impedance check's own point, off the nodes and the fit
C_IF = 3.08e-12                             # cif: two 1.54 pF cap_cmim in antiparallel (top netlist)
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cap_cmim's corners (kit notes, kit: 1.35 to 1.65 fF/um2)
T_EN = post.T_EN_WAKE                       # EN's rise in the check and wake runs, as in wake.sp
NODE_PARAMS = ("GI", "VIP3", "GIN", "CIN")
CORNER_PARAMS = ("KD", "F_POLE_HZ", "T_OS_NS", "T_WAKE_NS")
SV_SOURCES = ("model/fusmir.sv", "rtl/fusmir_ctrl.sv", "model/tb_fusmir.sv")   # the model first: its timescale
GAIN_TOL_DB, IM3_TOL_DB, FIT_ROUNDS = 0.01, 0.05, 8
KD_TOL_DB, KD_ROUNDS = 0.1, 8             # the IM3 behind 500 ohm at LO_CHECK, and the secant's rounds
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice lines that void a run (case-insensitive): errors, aborted analyses, failed measures, a singular matrix
NG_ERROR = re.compile(r"(^\s*error\b|\berror:|\baborted\b|timestep too small|singular matrix|\bfailed\b|"
                      r"no such vector|unknown subckt|could not find)", re.I)


class BenchError(Exception):
    """Something that must stop the run with a non-zero exit."""


def say(msg):
    print(f"model.py: {msg}", file=sys.stderr, flush=True)


# decks

def bench_deck(bench, header, netlist, corner, extra=None, root=ROOT):
    """The text of benches/BENCH.sp on signoff's header and netlist: a title line, the two includes, the bench's
    lines (its title left out) with relative includes made absolute; `extra` goes on a line of its own after
    the fixture's include (the last .param wins)."""
    path = os.path.join(root, "benches", f"{bench}.sp")
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    out = [f"* fusmir model, corner {corner}: benches/{bench}.sp on the signoff netlist",
           f".include {header}", f".include {netlist}"]
    placed = extra is None
    for line in lines[1:]:
        m = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.I)
        if m:
            inc = m.group(2).strip("'\"")
            if not os.path.isabs(inc):
                inc = os.path.join(root, inc)
            if not os.path.exists(inc):
                raise BenchError(f"{path}: included file {inc} is missing")
            out.append(f"{m.group(1)}{inc}{m.group(3)}")
            if not placed and inc.endswith("fixture.spice"):
                out.append(extra)
                placed = True
            continue
        if re.match(r"^\s*\.(lib|include)\b", line, re.I):
            raise BenchError(f"{path}: cannot read the line {line!r}")
        out.append(line)
    if not placed:
        raise BenchError(f"{path} includes no fixture: nowhere to set {extra!r}")
    return "\n".join(out) + "\n"


def spiceinit():
    """The kit's .spiceinit, plus one thread."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    with open(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")) as fh:
        return fh.read() + "\nset num_threads=1\n"


def netlist_text(netlist, depth=0):
    """$SIGNOFF_NETLIST with the files it .includes read in (a block given by its netlist key comes in so)."""
    if depth > 3:
        raise BenchError(f"{netlist}: includes nest too deep")
    with open(netlist) as fh:
        text = fh.read()
    parts = [text]
    for m in re.finditer(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", text, re.I | re.M):
        inc = m.group(1)
        if not os.path.isabs(inc):
            inc = os.path.join(os.path.dirname(netlist), inc)
        if not os.path.exists(inc):
            raise BenchError(f"{netlist} includes {inc}, which is missing")
        parts.append(netlist_text(inc, depth + 1))
    return "\n".join(parts)


def check_netlist(netlist):
    text = netlist_text(netlist)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M):
            raise BenchError(f"{netlist} holds no .subckt {cell}")


def ng_errors(log_text):
    return [ln for ln in log_text.splitlines() if NG_ERROR.search(ln)]


def figures(log_text):
    """Every 'name = number' line of a log: name -> values in order."""
    out = {}
    for ln in log_text.splitlines():
        m = FIGURE.match(ln)
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def one(figs, name, where, count=1):
    vals = figs.get(name, [])
    if len(vals) != count:
        raise BenchError(f"{where}: {count} line(s) '{name} = number' expected, {len(vals)} found")
    if not all(math.isfinite(v) for v in vals):
        raise BenchError(f"{where}: {name} is not a number")
    return vals if count > 1 else vals[0]


def signoff_env():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise BenchError(f"{f} is missing")
    check_netlist(netlist)
    cap = os.environ.get("SIGNOFF_CAP") or "typ"
    if cap not in CAP_SCALE:
        raise BenchError(f"unknown capacitor corner {cap}")
    return header, netlist, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], cap


def run_decks(sdir, decks, jobs):
    """decks: [(name, text)], written to sdir/NAME/NAME.sp with the kit's .spiceinit and run by ngspice, at most
    `jobs` at once, in the order given (longest first); returns {name: (folder, log text)}. Any failure stops
    the runs still going before the error goes up."""
    init = spiceinit()
    env = dict(os.environ, PDK="ihp-sg13g2")
    todo, running, done = list(decks), {}, {}
    try:
        while todo or running:
            while todo and len(running) < jobs:
                name, text = todo.pop(0)
                folder = os.path.join(sdir, name)
                os.makedirs(folder, exist_ok=True)
                with open(os.path.join(folder, f"{name}.sp"), "w") as fh:
                    fh.write(text)
                with open(os.path.join(folder, ".spiceinit"), "w") as fh:
                    fh.write(init)
                say(f"ngspice {name} in {folder}")
                log = open(os.path.join(folder, "ngspice.log"), "w")
                running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                                                  stderr=subprocess.STDOUT), log, time.time())
            for name, (proc, log, t0) in list(running.items()):
                if proc.poll() is None:
                    continue
                log.close()
                del running[name]
                folder = os.path.join(sdir, name)
                with open(os.path.join(folder, "ngspice.log")) as fh:
                    text = fh.read()
                say(f"ngspice {name} done in {time.time() - t0:.0f} s, exit {proc.returncode}")
                if proc.returncode != 0:
                    raise BenchError(f"ngspice {name} exited {proc.returncode}: see {folder}/ngspice.log")
                bad = ng_errors(text)
                if bad:
                    raise BenchError(f"ngspice {name}: {bad[0].strip()!r} (see {folder}/ngspice.log)")
                done[name] = (folder, text)
            time.sleep(0.5)
    finally:
        for proc, log, _ in running.values():
            if proc.poll() is None:
                proc.kill()
            proc.wait()
            log.close()
    return done


# the table

def table(rows, source):
    """The table in the form the model includes: the LO nodes, then one conditional chain an entry over the
    corners. rows: {corner: params}, params holding NODE_HZ, each node entry as a list and each corner entry."""
    names = list(rows)
    lines = [f"// generated by tools/model.py --table from {source}; do not edit: `make model` rewrites it",
             "// the model's table, one row a corner (CORNER selects); model/fusmir.sv gives each entry's equation",
             "// units: NODE_HZ Hz (the LO nodes), GI A/V, VIP3 V, GIN S, CIN F (differential, at the node's RF),",
             "// KD the input diodes' share of GIN, F_POLE_HZ Hz, T_OS_NS and T_WAKE_NS ns from EN rising",
             "// CORNER is an untyped string parameter (Icarus 13 cannot override a typed one from another parameter),",
             "// so Verilator sees corner names of other widths",
             "/* verilator lint_off WIDTHEXPAND */",
             "localparam bit  P_KNOWN   = " + " || ".join(f'CORNER == "{c}"' for c in names) + ";"]
    nodes = rows[names[0]]["NODE_HZ"]
    for c in names:
        if list(rows[c]["NODE_HZ"]) != list(nodes):
            raise BenchError(f"corner {c} was fitted at other LO nodes than {names[0]}")
    for k, f in enumerate(nodes):
        lines.append(f"localparam real NODE_HZ_{k} = {f:.6g};")
    entries = [(f"{p}_{k}", p, k) for p in NODE_PARAMS for k in range(len(nodes))]
    entries += [(p, p, None) for p in CORNER_PARAMS]
    for name, p, k in entries:
        chain = " : ".join(f'CORNER == "{c}" ? {(rows[c][p][k] if k is not None else rows[c][p]):.6g}'
                           for c in names)
        lines.append(f"localparam real {name:<9} = {chain} : 0.0;")
    lines.append("/* verilator lint_on WIDTHEXPAND */")
    return "\n".join(lines) + "\n"


def read_table(path):
    """corner -> params, from a table written by table()."""
    with open(path) as fh:
        text = fh.read()
    nodes = []
    while True:
        m = re.search(rf"^localparam real NODE_HZ_{len(nodes)}\s*=\s*([-+0-9.eE]+);\s*$", text, re.M)
        if not m:
            break
        nodes.append(float(m.group(1)))
    if len(nodes) < 2:
        raise BenchError(f"{path}: fewer than two LO nodes")
    rows = {}

    def chain(name):
        m = re.search(rf"^localparam real {name}\s*=\s*(.*);\s*$", text, re.M)
        if not m:
            raise BenchError(f"{path}: no entry {name}")
        pairs = re.findall(r'CORNER == "(\w+)" \? ([-+0-9.eE]+)', m.group(1))
        if not pairs:
            raise BenchError(f"{path}: cannot read {name}")
        return pairs

    for p in NODE_PARAMS:
        for k in range(len(nodes)):
            for c, v in chain(f"{p}_{k}"):
                rows.setdefault(c, {"NODE_HZ": list(nodes)}).setdefault(p, [None] * len(nodes))[k] = float(v)
    for p in CORNER_PARAMS:
        for c, v in chain(p):
            rows.setdefault(c, {"NODE_HZ": list(nodes)})[p] = float(v)
    for c, r in rows.items():
        lack = [p for p in NODE_PARAMS if None in r.get(p, [None])] + [p for p in CORNER_PARAMS if p not in r]
        if lack:
            raise BenchError(f"{path}: corner {c} lacks {', '.join(lack)}")
    return rows


# the model in Icarus

def compile_model(folder, params_file=None, corner="tt", rs=RS):
    """iverilog the model's bench into folder/tb.vvp: params_file in place of model/params.svh, the bench's
    CORNER and RS."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "tb.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    cmd = ["iverilog", "-g2012", "-o", vvp, "-I", os.path.join(ROOT, "model"), f'-Ptb_fusmir.CORNER="{corner}"',
           f"-Ptb_fusmir.RS={rs:.6g}"]
    if params_file:
        cmd.append(f'-DFUSMIR_PARAMS="{os.path.abspath(params_file)}"')
    cmd += [os.path.join(ROOT, s) for s in SV_SOURCES]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(vvp):
        raise BenchError(f"iverilog failed ({res.returncode}): {res.stderr.strip()}")
    return vvp


def run_model(vvp, folder, name, **plus):
    """One run of the model's bench; returns (t, v, edges), edges [(name, value, time)]."""
    folder, vvp = os.path.abspath(folder), os.path.abspath(vvp)
    out = os.path.join(folder, f"{name}.txt")
    if os.path.exists(out):
        os.remove(out)
    args = ["vvp", "-n", vvp, f"+out={out}"] + [f"+{k}={v:.9g}" for k, v in plus.items()]
    res = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as fh:
        fh.write(" ".join(args) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0 or "$finish called" not in res.stdout + res.stderr \
            or re.search(r"\b(error|fatal)\b", res.stdout + res.stderr, re.I):
        raise BenchError(f"model run {name} failed: see {folder}/{name}.log")
    t, v = post.load(f"{name}.txt", folder=folder)
    edges = []
    for ln in res.stdout.splitlines():
        m = re.match(r"^edge (\w+) (\S+) (\S+)$", ln)
        if m:
            edges.append((m.group(1), m.group(2), float(m.group(3))))
    return t, v, edges


def run_many(jobs, work):
    """work: [(vvp, folder, name, plus)] run at most `jobs` at once; returns [(t, v, edges)] in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run_model, vvp, folder, name, **plus) for vvp, folder, name, plus in work]
        return [f.result() for f in futs]


# the model's runs at the benches' points: EN at 0 and the tones read over 300 to 400 ns (the one-shot, the wake
# envelope and the pole long settled), or EN at 50 ns for 550 ns as the wake bench
STEADY = dict(ten=0.0, tstop=400e-9, tsave=280e-9, dtout=2e-12)
WINDOW = (300e-9, 400e-9)


def one_tone_plus(flo, frf, vrf=post.VRF_GAIN):
    return dict(STEADY, flo=flo, frf=frf, vrf=vrf, vrf2=0.0)


def two_tone_plus(flo, vrf=post.VRF_IIP3):
    return dict(STEADY, flo=flo, frf=flo + F_IF, frf2=flo + F_TWO, vrf=vrf, vrf2=vrf)


def wake_plus(flo=LO_CHECK, frf=RF_CHECK):
    return dict(ten=T_EN, tstop=550e-9, tsave=0.0, dtout=2e-12, flo=flo, frf=frf, vrf=post.VRF_GAIN, vrf2=0.0)


def one_tone(t, v, t0, t1):
    """IF amplitude at 100 MHz, V across the load."""
    return post.tone(t, v, F_IF, t0, t1)


def two_tone(t, v, t0, t1):
    """(mean fundamental at 100 and 110 MHz, IM3 dBc from the mean of 90 and 120 MHz)."""
    a1 = (post.tone(t, v, F_IF, t0, t1) + post.tone(t, v, F_TWO, t0, t1)) / 2
    a3 = (post.tone(t, v, 2 * F_IF - F_TWO, t0, t1) + post.tone(t, v, 2 * F_TWO - F_IF, t0, t1)) / 2
    return a1, 20 * math.log10(max(a3, 1e-30) / a1)


def gain_and_wake(t, v):
    """The wake bench's reading of a run with EN at T_EN: gain over the last 100 ns and the wake time."""
    a = post.tone(t, v, F_IF, t[-1] - 100e-9, t[-1])
    return post.pcg_db(a, post.VRF_GAIN), float(post.wake_time(t, v, t_en=T_EN)["t_wake_ns"])


# check

def check():
    header, netlist, sdir, corner, _ = signoff_env()
    t0 = time.time()
    runs = run_decks(sdir, [("gain", bench_deck("gain", header, netlist, corner))], 1)
    tr_gain = post.gain(runs["gain"][0])["pcg_db"]
    shipped = os.path.join(ROOT, "model", "params.svh")
    with open(shipped) as fh:
        say(f"table: model/params.svh, {fh.readline().strip()}")
    mdir = os.path.join(sdir, "model")
    vvp = compile_model(mdir, None, corner)
    t, v, _ = run_model(vvp, mdir, "gain", **wake_plus())
    gain, wake_ns = gain_and_wake(t, v)
    say(f"done in {time.time() - t0:.0f} s")
    for k, x in (("gain_error_db", gain - tr_gain), ("tr_gain_db", tr_gain), ("model_gain_db", gain),
                 ("model_wake_ns", wake_ns)):
        print(f"{k} = {x:.6g}")


# fit

def pin_admittance(folder, f, rs):
    """The pins' differential admittance at f while the quad switches: the source's open-circuit phasor over the
    pins' (node_src.txt, node_pin.txt, 100 to 200 ns) through 2 rs: Y = (Vsrc / Vpin - 1) / (2 rs)."""
    t, vs = post.load("node_src.txt", folder=folder)
    t2, vp = post.load("node_pin.txt", folder=folder)
    ps, pp = post.phasor(t, vs, f, 100e-9, 200e-9), post.phasor(t2, vp, f, 100e-9, 200e-9)
    if abs(pp) == 0.0:
        raise BenchError(f"{folder}: no RF at the pins")
    return (ps / pp - 1) / (2 * rs)


def transistor_figures(runs, nodes):
    tr = {"nodes": []}
    for k, f in enumerate(nodes):
        folder, text = runs[f"node{k}"]
        t, v = post.load("node_gain.txt", folder=folder)
        a = one_tone(t, v, 100e-9, 200e-9)
        t, v = post.load("node_iip3.txt", folder=folder)
        a1, im3 = two_tone(t, v, 100e-9, 200e-9)
        y = pin_admittance(folder, f + F_IF, RS)
        tr["nodes"].append({"lo_hz": f, "gain_db": post.pcg_db(a, post.VRF_GAIN), "amp_v": a, "two_amp_v": a1,
                            "im3_dbc": im3, "rout_ohm": one(figures(text), "rout_ohm", f"node{k}"),
                            "y": [y.real, y.imag]})
    for name, lo in (("source", LO_CHECK), ("source_low", LO_LOW)):
        folder, text = runs[name]
        t, v = post.load("node_gain.txt", folder=folder)
        a = one_tone(t, v, 100e-9, 200e-9)
        t, v = post.load("node_iip3.txt", folder=folder)
        a1, im3 = two_tone(t, v, 100e-9, 200e-9)
        y = pin_admittance(folder, lo + F_IF, RS_HIGH)
        tr[name] = {"lo_hz": lo, "amp_v": a, "two_amp_v": a1, "im3_dbc": im3, "y": [y.real, y.imag]}
    folder, text = runs["wake"]
    tr["wake_ns"] = float(post.wake(folder)["t_wake_ns"])
    tr["pre_end_ns"] = one(figures(text), "pre_end_ns", "wake bench")
    return tr


def fit_nodes(tr, p, work, corner, jobs, log):
    """VIP3 and GI at each node (in p, from its present values), by running the model until its gain and IM3 at
    the node's points meet the transistors'."""
    nodes, n = p["NODE_HZ"], len(p["NODE_HZ"])
    pfile = os.path.join(work, "fit_params.svh")
    for rnd in range(FIT_ROUNDS):
        with open(pfile, "w") as fh:
            fh.write(table({corner: p}, f"the fit's round {len(log)}"))
        vvp = compile_model(work, pfile, corner)
        todo = []
        for k, f in enumerate(nodes):
            todo.append((vvp, work, f"fit_gain{k}", one_tone_plus(f, f + F_IF)))
            todo.append((vvp, work, f"fit_two{k}", two_tone_plus(f)))
        res = run_many(jobs, todo)
        err_g, err_3 = [], []
        for k in range(n):
            t, v, _ = res[2 * k]
            a = one_tone(t, v, *WINDOW)
            t, v, _ = res[2 * k + 1]
            _, im3 = two_tone(t, v, *WINDOW)
            err_g.append(20 * math.log10(a / tr["nodes"][k]["amp_v"]))
            err_3.append(im3 - tr["nodes"][k]["im3_dbc"])
        log.append({"round": len(log), "KD": p["KD"], "gain_error_db": err_g, "im3_error_db": err_3,
                    "GI": list(p["GI"]), "VIP3": list(p["VIP3"])})
        say(f"fit round {len(log) - 1} (KD {p['KD']:.3f}): gain error {max(map(abs, err_g)):.3g} dB, "
            f"im3 error {max(map(abs, err_3)):.3g} dB")
        if max(map(abs, err_g)) <= GAIN_TOL_DB and max(map(abs, err_3)) <= IM3_TOL_DB:
            return
        # IM3 in dBc goes as -40 log VIP3 and the fundamental as GI; the cubic's compression couples them a little
        p["VIP3"] = [x * 10 ** (e / 40) for x, e in zip(p["VIP3"], err_3)]
        p["GI"] = [x * 10 ** (-e / 20) for x, e in zip(p["GI"], err_g)]
    raise BenchError(f"the fit did not settle in {FIT_ROUNDS} rounds: gain error {err_g} dB, im3 error {err_3} dB")


def source_errors(p, src, lo, work, corner, jobs):
    """The model behind RS_HIGH a side at LO lo (RF lo + 100 MHz) against the transistors' figures src: (gain
    error, IM3 error, the model's IM3), dB."""
    pfile = os.path.join(work, "fit_params.svh")
    with open(pfile, "w") as fh:
        fh.write(table({corner: p}, "the fit's high-impedance run"))
    folder = os.path.join(work, f"source_{lo / 1e9:g}")
    vvp = compile_model(folder, pfile, corner, rs=RS_HIGH)
    scale = RS_HIGH / RS
    (t1, v1, _), (t2, v2, _) = run_many(min(jobs, 2), [
        (vvp, folder, "gain", one_tone_plus(lo, lo + F_IF, post.VRF_GAIN * scale)),
        (vvp, folder, "two", two_tone_plus(lo, post.VRF_IIP3 * scale))])
    a = one_tone(t1, v1, *WINDOW)
    _, im3 = two_tone(t2, v2, *WINDOW)
    return 20 * math.log10(a / src["amp_v"]), im3 - src["im3_dbc"], im3


def fit(tr, nodes, cap, work, corner, jobs):
    """The corner's parameters: the direct ones from the transistors' figures, VIP3 and GI at each node by
    running the model (fit_nodes), and, where the transistors behind 500 ohm at LO_CHECK are given
    (tr["source"]), KD by the secant on the model's IM3 error there, the nodes refitted at each KD."""
    n = len(nodes)
    rout = sum(x["rout_ohm"] for x in tr["nodes"]) / n
    r_par = 1 / (1 / post.RL_DIFF + 1 / (2 * rout))
    ys = [complex(*x["y"]) for x in tr["nodes"]]
    p = {"NODE_HZ": list(nodes),
         "GIN": [y.real for y in ys],
         "CIN": [y.imag / (2 * math.pi * (f + F_IF)) for y, f in zip(ys, nodes)],
         "F_POLE_HZ": 1 / (2 * math.pi * r_par * C_IF * CAP_SCALE[cap]),
         "T_OS_NS": tr["pre_end_ns"], "T_WAKE_NS": tr["wake_ns"], "KD": 0.0,
         "GI": [0.05] * n, "VIP3": [1.0] * n}
    if min(p["GIN"]) <= 0 or min(p["CIN"]) < 0:
        raise BenchError(f"input admittance out of the model's reach: GIN {p['GIN']}, CIN {p['CIN']}")
    log = []
    fit_nodes(tr, p, work, corner, jobs, log)
    if "source" not in tr:
        return p, log
    tries = []
    for _ in range(KD_ROUNDS):
        e = source_errors(p, tr["source"], LO_CHECK, work, corner, jobs)[1]
        tries.append((p["KD"], e))
        log[-1]["source_im3_error_db"] = e
        say(f"KD {p['KD']:.3f}: IM3 behind {RS_HIGH:g} ohm {e:+.3f} dB")
        if abs(e) <= KD_TOL_DB:
            return p, log
        if len(tries) == 1:
            kd = 0.5 if e > 0 else 0.0
        else:
            (k0, e0), (k1, e1) = tries[-2], tries[-1]
            kd = k1 - e1 * (k1 - k0) / (e1 - e0) if e1 != e0 else k1
        kd = min(max(kd, 0.0), 1.0)
        if tries and abs(kd - p["KD"]) < 1e-4:
            say(f"KD held at {kd:g}: the IM3 behind {RS_HIGH:g} ohm misses by {e:+.3f} dB there")
            return p, log
        p["KD"] = kd
        fit_nodes(tr, p, work, corner, jobs, log)
    best = min(tries, key=lambda x: abs(x[1]))
    say(f"KD did not settle in {KD_ROUNDS} rounds ({tries}): the best, {best[0]:g}")
    if best[0] != p["KD"]:
        p["KD"] = best[0]
        fit_nodes(tr, p, work, corner, jobs, log)
    return p, log


def fit_bench(jobs):
    header, netlist, sdir, corner, cap = signoff_env()
    t0 = time.time()
    nodes = NODES_HZ
    decks = [("wake", bench_deck("wake", header, netlist, corner))]
    for k, f in enumerate(nodes):
        decks.append((f"node{k}", bench_deck("model_node", header, netlist, corner,
                                             f".param flo={f:.6g} frf={f + F_IF:.6g} frf2={f + F_TWO:.6g}")))
    scale = RS_HIGH / RS      # the same Norton current as the 50 ohm benches
    for name, lo in (("source", LO_CHECK), ("source_low", LO_LOW)):
        decks.append((name, bench_deck("model_node", header, netlist, corner,
                                       f".param flo={lo:.6g} frf={lo + F_IF:.6g} frf2={lo + F_TWO:.6g} "
                                       f"rsrc={RS_HIGH:g} vrf={post.VRF_GAIN * scale:.6g} "
                                       f"vtwo={post.VRF_IIP3 * scale:.6g}")))
    runs = run_decks(sdir, decks, jobs)
    finish_fit(runs, sdir, corner, cap, jobs, t0)


FIT_DECKS = ("wake", "node0", "node1", "node2", "node3", "source", "source_low")


def refit(folders, jobs):
    """The fit again from the transistor runs that a fit run left (each folder searched for its fit.json, whose
    corner and capacitor corner it takes): after a change to the model's equations alone."""
    for d in folders:
        found = sorted(glob.glob(os.path.join(d, "**", "fit.json"), recursive=True))
        if len(found) != 1:
            raise BenchError(f"{d}: {len(found)} fit.json found, one needed")
        with open(found[0]) as fh:
            old = json.load(fh)
        sdir = os.path.dirname(found[0])
        runs = {}
        for name in FIT_DECKS:
            log = os.path.join(sdir, name, "ngspice.log")
            if not os.path.isfile(log):
                raise BenchError(f"{sdir}: no run {name} to refit from")
            with open(log) as fh:
                runs[name] = (os.path.join(sdir, name), fh.read())
        say(f"refit of {old['corner']} from the runs in {sdir}")
        finish_fit(runs, sdir, old["corner"], old["cap"], jobs, time.time())


def finish_fit(runs, sdir, corner, cap, jobs, t0):
    nodes = NODES_HZ
    tr = transistor_figures(runs, nodes)
    work = os.path.join(sdir, "model")
    os.makedirs(work, exist_ok=True)
    p, log = fit(tr, nodes, cap, work, corner, jobs)
    pfile = os.path.join(sdir, "fit_params.svh")
    with open(pfile, "w") as fh:
        fh.write(table({corner: p}, f"the fit at {corner} ({sdir})"))
    # checks on the fitted table: the wake bench's reading, then the high-impedance source
    vvp = compile_model(work, pfile, corner)
    t, v, _ = run_model(vvp, work, "wake", **wake_plus())
    _, wake_ns = gain_and_wake(t, v)
    g_fit, e_fit, _ = source_errors(p, tr["source"], LO_CHECK, work, corner, jobs)
    g_low, e_low, im3_low = source_errors(p, tr["source_low"], LO_LOW, work, corner, jobs)
    src = {"lo_hz": LO_LOW, "gain_error_db": g_low, "im3_error_db": e_low, "model_im3_dbc": im3_low,
           "fit_lo_hz": LO_CHECK, "fit_gain_error_db": g_fit, "fit_im3_error_db": e_fit}
    with open(os.path.join(sdir, "fit.json"), "w") as fh:
        json.dump({"corner": corner, "cap": cap, "dir": sdir, "params": p, "transistors": tr, "rounds": log,
                   "model": {"wake_ns": wake_ns, "source": src}}, fh, indent=1)
    say(f"done in {time.time() - t0:.0f} s")
    out = [("wake_error_ns", wake_ns - tr["wake_ns"]), ("model_wake_ns", wake_ns), ("tr_wake_ns", tr["wake_ns"]),
           ("source_gain_error_db", g_low), ("source_im3_error_db", e_low), ("kd", p["KD"]),
           ("source_fit_gain_error_db", g_fit), ("source_fit_im3_error_db", e_fit),
           ("fit_gain_error_db", max(map(abs, log[-1]["gain_error_db"]))),
           ("fit_im3_error_db", max(map(abs, log[-1]["im3_error_db"]))), ("fit_rounds", len(log)),
           ("f_pole_ghz", p["F_POLE_HZ"] / 1e9), ("t_os_ns", p["T_OS_NS"])]
    for k, f in enumerate(nodes):
        out += [(f"gi_{k}", p["GI"][k]), (f"vip3_{k}", p["VIP3"][k]), (f"gin_{k}", p["GIN"][k]),
                (f"cin_ff_{k}", p["CIN"][k] * 1e15), (f"tr_gain_db_{k}", tr["nodes"][k]["gain_db"]),
                (f"tr_im3_dbc_{k}", tr["nodes"][k]["im3_dbc"])]
    for k, x in out:
        print(f"{k} = {x:.6g}")


# the table from the fit runs

def find_fits(folders):
    """corner -> fit.json content, from the runs' folders (each searched for fit.json)."""
    fits = {}
    for d in folders:
        found = sorted(glob.glob(os.path.join(d, "**", "fit.json"), recursive=True))
        if not found:
            raise BenchError(f"{d}: no fit.json (run the fit there first)")
        for f in found:
            with open(f) as fh:
                fj = json.load(fh)
            c = fj["corner"]
            if c in fits:
                raise BenchError(f"two runs of corner {c}: {fits[c]['file']} and {f}")
            fj["file"] = f
            fits[c] = fj
    return fits


def make_table(folders, out):
    fits = find_fits(folders)
    if sorted(fits) != sorted(CORNERS):
        raise BenchError(f"runs of {', '.join(sorted(fits))}; the table needs {', '.join(CORNERS)}")
    for c in CORNERS:
        last = fits[c]["rounds"][-1]
        if max(map(abs, last["gain_error_db"])) > GAIN_TOL_DB or max(map(abs, last["im3_error_db"])) > IM3_TOL_DB:
            raise BenchError(f"{fits[c]['file']}: the fit did not settle; no table from it")
        if abs(fits[c]["model"]["wake_ns"] - fits[c]["transistors"]["wake_ns"]) > 0.5:
            raise BenchError(f"{fits[c]['file']}: the model's wake time misses the transistors'; no table from it")
    src = ", ".join(os.path.relpath(fits[c]["file"], ROOT) for c in CORNERS)
    with open(out, "w") as fh:
        fh.write(table({c: fits[c]["params"] for c in CORNERS}, src))
    say(f"wrote {out}")


# records

LEVELS_DBM = (-40, -30, -20, -15, -10)
# EN rises at T_EN; then (fall, second rise) after it, in ns: inside the one-shot of every corner (5..15, 20..30),
# past it at tt and ff_hot (40..45), and "after": low 20 ns after the one-shot ends, for 40 ns
WAKE_CASES = ((None, None), (5, 15), (20, 30), (40, 45), ("after", 40))


def read_band(path):
    """doc/records/band.csv (make band): ({corner: {rf_ghz: gain_db}}, its first line)."""
    with open(path) as fh:
        first = fh.readline().lstrip("# ").strip()
        head = fh.readline().strip().split(",")
        if head[0] != "rf_ghz":
            raise BenchError(f"{path}: header {head}")
        out = {c: {} for c in head[1:]}
        for ln in fh:
            cols = ln.strip().split(",")
            if len(cols) != len(head):
                raise BenchError(f"{path}: cannot read {ln.strip()!r}")
            for c, x in zip(head[1:], cols[1:]):
                if x:
                    out[c][float(cols[0])] = float(x)
    return out, first


def write_csv(path, head, rows, about):
    with open(path, "w") as fh:
        fh.write(f"# {about}\n")
        fh.write(",".join(head) + "\n")
        for r in rows:
            fh.write(",".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in r) + "\n")
    say(f"wrote {path}")


def records(outdir, folders, table_path=None, band_path=None, jobs=4):
    """The table that ships (or table_path) over make band's points at every corner, against level and EN's
    timing, and the fit runs' high-impedance checks."""
    table_path = os.path.abspath(table_path or os.path.join(ROOT, "model", "params.svh"))
    band_path = band_path or os.path.join(ROOT, "doc", "records", "band.csv")
    rows = read_table(table_path)
    band_tr, band_src = read_band(band_path)
    fits = find_fits(folders) if folders else {}
    os.makedirs(outdir, exist_ok=True)
    with open(table_path) as fh:
        first = fh.readline()[3:].strip()
    src = f"generated by tools/model.py --records from {os.path.relpath(table_path, ROOT)} ({first})"
    shipped = table_path == os.path.join(ROOT, "model", "params.svh")
    band, level, wake, source = [], [], [], []
    for c in CORNERS:
        if c not in rows:
            raise BenchError(f"{table_path}: no row for {c}")
        if c not in band_tr:
            raise BenchError(f"{band_path}: no column for {c}")
        work = os.path.join(ROOT, "build", "model", "records-runs", c)
        vvp = compile_model(work, None if shipped else table_path, corner=c)
        pts = sorted(band_tr[c])
        todo = [(vvp, work, f"band{i}", wake_plus(f * 1e9 - F_IF, f * 1e9)) for i, f in enumerate(pts)]
        for i, lv in enumerate(LEVELS_DBM):
            vrf = math.sqrt(8 * post.RS_DIFF * 1e-3 * 10 ** (lv / 10)) / 2
            todo.append((vvp, work, f"level{i}", two_tone_plus(LO_CHECK, vrf)))
        for i, (off, on) in enumerate(WAKE_CASES):
            if off is None:
                toff = ten2 = -1.0
            elif off == "after":
                toff = T_EN + rows[c]["T_OS_NS"] * 1e-9 + 20e-9
                ten2 = toff + on * 1e-9
            else:
                toff, ten2 = T_EN + off * 1e-9, T_EN + on * 1e-9
            last = ten2 if ten2 > 0 else T_EN
            todo.append((vvp, work, f"wake{i}", dict(wake_plus(), toff=toff, ten2=ten2,
                                                     tstop=max(550e-9, last + 500e-9))))
        res = run_many(jobs, todo)
        for i, f in enumerate(pts):
            t, v, _ = res[i]
            g, _ = gain_and_wake(t, v)
            band.append((c, f, g, band_tr[c][f], g - band_tr[c][f]))
        for i, lv in enumerate(LEVELS_DBM):
            t, v, _ = res[len(pts) + i]
            a1, im3 = two_tone(t, v, *WINDOW)
            level.append((c, float(lv), im3, lv - im3 / 2))
        for i, (off, on) in enumerate(WAKE_CASES):
            t, v, edges = res[len(pts) + len(LEVELS_DBM) + i]
            ten2 = [e[2] for e in edges if e[0] == "EN" and e[1] == "1"]
            last = ten2[-1]
            pre = [e[2] for e in edges if e[0] == "PRE"]
            endly = [e[2] for e in edges if e[0] == "ENDLY" and e[1] == "1"]
            w = post.wake_time(t, v, t_en=last)["t_wake_ns"]
            toff = [e[2] for e in edges if e[0] == "EN" and e[1] == "0"]
            wake.append((c, (toff[0] - T_EN) * 1e9 if toff else "", (last - T_EN) * 1e9 if len(ten2) > 1 else "",
                         " ".join(f"{(x - T_EN) * 1e9:.3f}" for x in pre),
                         (endly[-1] - last) * 1e9 if endly else "", float(w)))
        if c in fits:
            fj = fits[c]
            s = fj["model"]["source"]
            source.append((c, fj["params"]["KD"], s["lo_hz"] / 1e9, fj["transistors"]["source_low"]["im3_dbc"],
                           s["model_im3_dbc"], s["gain_error_db"], s["im3_error_db"], s["fit_gain_error_db"],
                           s["fit_im3_error_db"]))
        worst = max(abs(r[4]) for r in band if r[0] == c)
        say(f"{c}: model against make band's points, worst {worst:.3f} dB")
    write_csv(os.path.join(outdir, "band.csv"),
              ["corner", "rf_ghz", "model_gain_db", "transistor_gain_db", "error_db"], band,
              src + f"; LO 100 MHz below RF, -30 dBm; transistors: {os.path.relpath(band_path, ROOT)} ({band_src})")
    write_csv(os.path.join(outdir, "iip3_level.csv"),
              ["corner", "pin_dbm_per_tone", "model_im3_dbc", "model_iip3_dbm"], level,
              src + "; two tones at 2.50 and 2.51 GHz, LO 2.4 GHz")
    write_csv(os.path.join(outdir, "wake_en.csv"),
              ["corner", "en_fall_ns", "en_rise2_ns", "pre_edges_ns", "endly_after_last_rise_ns",
               "model_wake_ns_from_last_rise"], wake,
              src + "; EN rises at 50 ns; times from that rise, except the last two columns (from the last rise); "
              "pre_edges_ns lists PRE's rises and falls in turn")
    if source:
        write_csv(os.path.join(outdir, "source_500.csv"),
                  ["corner", "kd", "lo_ghz", "transistor_im3_dbc", "model_im3_dbc", "gain_error_db", "im3_error_db",
                   "fit_point_gain_error_db", "fit_point_im3_error_db"], source,
                  "generated by tools/model.py --records from the fit runs "
                  + ", ".join(os.path.relpath(f["file"], ROOT) for f in fits.values())
                  + "; 500 ohm a side, RF 100 MHz above the LO, the source's Norton current that of -30 dBm (one "
                  "tone) and -20 dBm (two tones 10 MHz apart) from 50 ohm; each fit's own table; errors model less "
                  "transistors at the check's LO; fit_point: at 2.4 GHz LO, where KD was fitted on the IM3")
    worst = max(abs(r[4]) for r in band)
    print(f"band_error_db = {worst:.4g}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--fit", action="store_true")
    ap.add_argument("--refit", action="store_true")
    ap.add_argument("--table", action="store_true")
    ap.add_argument("--records")
    ap.add_argument("-o")
    ap.add_argument("--params", help="--records: a table other than model/params.svh")
    ap.add_argument("--band", help="--records: a band record other than doc/records/band.csv")
    ap.add_argument("runs", nargs="*")
    a = ap.parse_args(argv[1:])
    try:
        if not 1 <= a.jobs <= 8:
            raise BenchError("--jobs is 1 to 8")
        if a.table:
            if not a.o or not a.runs:
                raise BenchError("--table needs -o FILE and the runs' folders")
            make_table(a.runs, a.o)
        elif a.records:
            records(a.records, a.runs, a.params, a.band, a.jobs)
        elif a.fit:
            fit_bench(a.jobs)
        elif a.refit:
            refit(a.runs, a.jobs)
        else:
            check()
    except (BenchError, post.PostError, OSError, subprocess.SubprocessError, ValueError, KeyError) as exc:
        sys.exit(f"model.py: {exc}")


if __name__ == "__main__":
    main(sys.argv)
