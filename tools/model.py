#!/usr/bin/env python3
"""The model bench: fits the real-number SystemVerilog model (model/fusmir.sv) to the transistors at one corner and
checks it (row model_gain_match: model.gain_error_db within +-1 dB at every corner).

    python3 tools/model.py [--jobs N]             signoff's command bench, once per corner (see below)
    python3 tools/model.py --table -o FILE RUN..   model/params.svh from the four corners' runs
    python3 tools/model.py --records FOLDER [RUN..]  records too long for CI (band, IIP3 against level, wake
                                                    against EN's timing), from model/params.svh

Bench (signoff runs it from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER
and the corner's values set):
 1. Transistor runs. For each of the project's benches gain, iip3, s11 and wake it writes a deck in its own
    subfolder of $SIGNOFF_DIR: a title line, .include $SIGNOFF_HEADER (the corner's models, seed, temperature,
    vdd, iref), .include $SIGNOFF_NETLIST (the listed blocks, the core extracted), then the bench's own text
    (benches/NAME.sp, its title line left out, its relative .include paths made absolute from the project's
    root), and runs ngspice there with its own .spiceinit (the kit's, plus set num_threads=1). --jobs N (1 to 4,
    default 1) runs up to N of them at once, each its own process. Any ngspice error, a missing output or a
    figure that was not printed stops the bench with a non-zero exit.
 2. Transistor figures, by tools/post.py's functions (gain, iip3, wake) and the decks' printed lines
    (rin_ohm twice from s11, rout_ohm from gain, pre_end_ns from wake).
 3. Fit (fit()): each model parameter for this corner, written as a one-corner parameter table
    ($SIGNOFF_DIR/model/fit_params.svh, the form of model/params.svh) and as fit.json.
 4. Check: the model in Icarus (model/tb_fusmir.sv around model/fusmir.sv and rtl/fusmir_ctrl.sv, compiled with
    that table) at 2.5 GHz RF, 2.4 GHz LO, -30 dBm available (14.142 mV open circuit per side behind 50 ohm, given
    as its Norton current, antiphase), EN rising at 50 ns as in the wake bench; the model's power conversion gain
    by post.py's single-bin DFT over the last 100 ns (whole periods of the 100 MHz IF), after wake; its wake time
    by post.py's wake windows; and its IIP3 from a second run with the iip3 bench's two tones.
    The fit and the check use the same 2.5 GHz, -30 dBm point for the gain: GI is solved there from the model's
    equations, so a right model reads about 0 dB. The check is real all the same: the model's own run goes
    through every equation (the source's division by Rin, the third-order term at the bench's level, the output
    pole, the commutation and the wake envelope after EN), so a slip in the model, in its parameter table or in
    its bench moves the figure (tests/faults/model_slip.patch is such a slip).
 Printed figures, one a line: gain_error_db (model less transistors), tr_gain_db, model_gain_db, the fitted
 parameters (gi, rin_ohm, iip3_dbm, f_pole_ghz, t_os_ns, t_wake_ns) and the checks beside them (tr_rout_ohm,
 tau_wake_ns, model_iip3_dbm, model_wake_ns). No cache: every run is made here. Fixed seeds (the header's).
"""
import argparse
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

BENCHES = ("gain", "iip3", "s11", "wake")
CELLS = ("fusmir_core", "fusmir_lobuf", "fusmir_pre", "fusmir_bias", "fusmir_ctrl")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RS = 50.0                  # source per side, ohm (fixture)
RL_DIFF = post.RL_DIFF     # filter input, differential, ohm
F_IF = 100e6               # IF of the gain bench
C_IF = 3.08e-12            # CIF across the IF pins: two 1.54 pF cap_cmim in antiparallel (top netlist)
# cap_cmim's corner deviation (kit notes, Kit: 1.5 fF/um2, 1.35 to 1.65): wcs high, bcs low
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
T_EN = 50e-9               # EN rises here in the model's gain run, as in the wake bench
ONE_DB = 10 ** (-1 / 20)   # amplitude 1 dB below final
PARAMS = ("GI", "RIN_OHM", "IIP3_DBM", "F_POLE_HZ", "T_OS_NS", "T_WAKE_NS")
SV_SOURCES = ("model/fusmir.sv", "rtl/fusmir_ctrl.sv", "model/tb_fusmir.sv")  # the model first: its timescale
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice lines that void a run (case-insensitive): errors, aborted analyses, failed measures, a singular matrix
NG_ERROR = re.compile(r"(^\s*error\b|\berror:|\baborted\b|timestep too small|singular matrix|\bfailed\b|"
                      r"no such vector|unknown subckt|could not find)", re.I)


class BenchError(Exception):
    """Something that must stop the bench with a non-zero exit."""


def say(msg):
    print(f"model.py: {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------------- decks
def bench_deck(bench, header, netlist, corner, root=ROOT):
    """Deck text of the project's bench `bench` on the given header and netlist: a title line, the two includes,
    then the bench's own lines (its title line left out), with relative .include paths made absolute."""
    path = os.path.join(root, "benches", f"{bench}.sp")
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    out = [f"* fusmir model fit, corner {corner}: the {bench} bench (benches/{bench}.sp) on the signoff netlist",
           f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.I)
        if m:
            inc = m.group(2).strip("'\"")
            if not os.path.isabs(inc):
                inc = os.path.join(root, inc)
            if not os.path.exists(inc):
                raise BenchError(f"{path}: included file {inc} is missing")
            line = f"{m.group(1)}{inc}{m.group(3)}"
        elif re.match(r"^\s*\.(lib|include)\b", line, re.I):
            raise BenchError(f"{path}: cannot read the line {line!r}")
        out.append(line)
    return "\n".join(out) + "\n"


def spiceinit():
    """The kit's .spiceinit, plus one thread."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    src = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(src) as fh:
        return fh.read() + "\nset num_threads=1\n"


def netlist_text(netlist, depth=0):
    """The text of $SIGNOFF_NETLIST with the files it .includes read in (signoff includes a block given by its
    `netlist` key, such as the control logic's routed netlist, by an .include line)."""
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
    """Read $SIGNOFF_NETLIST (and what it includes): it must hold each listed block's subcircuit."""
    text = netlist_text(netlist)
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M):
            raise BenchError(f"{netlist} holds no .subckt {cell}")


def ng_errors(log_text):
    """Lines of an ngspice log that void its run."""
    return [ln for ln in log_text.splitlines() if NG_ERROR.search(ln)]


def figures(log_text):
    """Every 'name = number' line of a log: name -> list of values in order."""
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


def run_benches(sdir, header, netlist, corner, jobs):
    """Write and run the four decks (at most `jobs` at once, the longest first); return {bench: (folder, log
    text)}. On any failure the runs still going are stopped (each by its own process) before the error goes up."""
    init = spiceinit()
    env = dict(os.environ, PDK="ihp-sg13g2")
    todo, running, done = sorted(BENCHES, key=lambda b: b != "wake"), {}, {}
    try:
        _run_loop(sdir, header, netlist, corner, jobs, init, env, todo, running, done)
    finally:
        for proc, log, _ in running.values():
            if proc.poll() is None:
                proc.kill()
            proc.wait()
            log.close()
    return done


def _run_loop(sdir, header, netlist, corner, jobs, init, env, todo, running, done):
    while todo or running:
        while todo and len(running) < jobs:
            b = todo.pop(0)
            folder = os.path.join(sdir, b)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, f"{b}.sp"), "w") as fh:
                fh.write(bench_deck(b, header, netlist, corner))
            with open(os.path.join(folder, ".spiceinit"), "w") as fh:
                fh.write(init)
            say(f"ngspice {b} in {folder}")
            log = open(os.path.join(folder, "ngspice.log"), "w")
            running[b] = (subprocess.Popen(["ngspice", "-b", f"{b}.sp"], cwd=folder, env=env, stdout=log,
                                           stderr=subprocess.STDOUT), log, time.time())
        for b, (proc, log, t0) in list(running.items()):
            if proc.poll() is None:
                continue
            log.close()
            del running[b]
            folder = os.path.join(sdir, b)
            with open(os.path.join(folder, "ngspice.log")) as fh:
                text = fh.read()
            say(f"ngspice {b} done in {time.time() - t0:.0f} s, exit {proc.returncode}")
            if proc.returncode != 0:
                raise BenchError(f"ngspice {b} exited {proc.returncode}: see {folder}/ngspice.log")
            bad = ng_errors(text)
            if bad:
                raise BenchError(f"ngspice {b}: {bad[0].strip()!r} (see {folder}/ngspice.log)")
            done[b] = (folder, text)
        time.sleep(0.5)


def transistor_figures(runs):
    """The transistors' figures from the four runs (post.py's functions and the decks' printed lines)."""
    tr = {}
    folder, text = runs["gain"]
    tr["gain_db"] = post.gain(folder)["pcg_db"]
    tr["rout_ohm"] = one(figures(text), "rout_ohm", "gain bench")
    folder, text = runs["iip3"]
    figs = post.iip3(folder)
    tr["iip3_dbm"], tr["iip3_pin_dbm"] = figs["iip3_dbm"], figs["pin_dbm"]
    folder, text = runs["s11"]
    tr["rin_ohm"] = one(figures(text), "rin_ohm", "s11 bench", count=2)
    folder, text = runs["wake"]
    tr["wake_ns"] = float(post.wake(folder)["t_wake_ns"])
    tr["pre_end_ns"] = one(figures(text), "pre_end_ns", "wake bench")
    return tr


# ----------------------------------------------------------------------------------------------- the model
def i_ip3(iip3_dbm, rin):
    """Differential input-current amplitude of a tone at the intercept (the model's equation 2): available power P
    from 2 x 50 ohm has an open-circuit differential amplitude sqrt(8 (2 RS) P)."""
    p = 1e-3 * 10 ** (iip3_dbm / 10)
    return math.sqrt(16 * RS * p) / (2 * RS + rin)


def intercept_dbm(iip3_dbm, pin_dbm):
    """The cubic's intercept (IIP3_DBM) that makes the model read iip3_dbm in the iip3 bench at pin_dbm a tone.
    For two tones of amplitude A on y = x - (4/3) x^3 / Aip^2, each fundamental is A - 3 A^3 / Aip^2 and each IM3
    A^3 / Aip^2, so the bench's ratio d = 2 (iip3 - pin) dB is 20 log(Aip^2 / A^2 - 3): Aip^2 / A^2 = 10^(d/20) + 3,
    and a power goes as the current squared through the same source division: IIP3_DBM = pin + 10 log(10^(d/20)
    + 3). Without the fundamentals' compression (the + 3) it would be the bench's own extrapolation, iip3_dbm."""
    d = 2 * (iip3_dbm - pin_dbm)
    ratio = 10 ** (d / 20) + 3
    if ratio < 16:
        raise BenchError(f"IIP3 {iip3_dbm:g} dBm at {pin_dbm:g} dBm a tone: the two tones' peak would reach the "
                         "cubic's clip")
    return pin_dbm + 10 * math.log10(ratio)


T_RISE_MIN_NS = 0.5         # the model's least time from PRE's fall to 1 dB below final (equation 5)


def tau_wake_s(p):
    """Envelope time constant (equation 5): within 1 dB of final at T_WAKE_NS after EN, or T_RISE_MIN_NS after
    PRE's fall if that is later, rising from PRE's fall."""
    t_1db = max(p["T_WAKE_NS"], p["T_OS_NS"] + T_RISE_MIN_NS)
    return (t_1db - p["T_OS_NS"]) * 1e-9 / math.log(1 / (1 - ONE_DB))


def window_db(p, start_ns, win_ns=post.WAKE_WINDOW * 1e9):
    """The model's mean envelope over a window from EN (equation 5), in dB: 0 before PRE falls at T_OS_NS, then
    1 - exp(-(t - T_OS_NS) / TAU_WAKE). The wake windows' single-bin DFT reads about this mean."""
    tau = tau_wake_s(p) * 1e9
    t_os, end = p["T_OS_NS"], start_ns + win_ns
    s = max(start_ns, t_os)
    if end <= s:
        return -math.inf
    area = (end - s) - tau * (math.exp(-(s - t_os) / tau) - math.exp(-(end - t_os) / tau))
    return 20 * math.log10(area / win_ns) if area > 0 else -math.inf


def check_wake(p, margin_db=0.1):
    """The model's windows must read T_WAKE_NS as the transistors' did: the window ending there more than 1 dB
    below final, the one starting there (and so every later one) within 1 dB, each by margin_db."""
    before, after = window_db(p, p["T_WAKE_NS"] - 10.0), window_db(p, p["T_WAKE_NS"])
    if not (before < -1.0 - margin_db and after > -1.0 + margin_db):
        raise BenchError(f"the model's wake windows cannot read {p['T_WAKE_NS']:g} ns with a one-shot of "
                         f"{p['T_OS_NS']:g} ns: {before:.2f} dB before, {after:.2f} dB after")


def model_gain_db(p, vrf=post.VRF_GAIN, f_if=F_IF):
    """The model's power conversion gain for one tone of open-circuit amplitude vrf a side, from its equations:
    division by Rin (1), the cubic's fundamental at that level (2), the commutation's 2/pi (3) and the pole (4),
    awake (g = 1)."""
    i_in = 2 * vrf / (2 * RS + p["RIN_OHM"])
    a_ip3 = i_ip3(p["IIP3_DBM"], p["RIN_OHM"])
    if i_in > a_ip3 / 2:
        raise BenchError("the gain bench's level lies beyond the cubic's clip")
    fund = i_in - i_in ** 3 / a_ip3 ** 2          # x - (4/3) x^3 / A^2 at amplitude i_in: i_in - i_in^3 / A^2
    pole = 1 / math.sqrt(1 + (f_if / p["F_POLE_HZ"]) ** 2)
    return post.pcg_db(RL_DIFF * p["GI"] * pole * fund, vrf)


def fit(tr, cap="typ"):
    """The model's parameters for one corner from the transistors' figures."""
    p = {}
    p["RIN_OHM"] = sum(tr["rin_ohm"]) / len(tr["rin_ohm"])          # mean of the two held phases, 2.5 GHz
    p["IIP3_DBM"] = intercept_dbm(tr["iip3_dbm"], tr["iip3_pin_dbm"])
    r_par = 1 / (1 / RL_DIFF + 1 / (2 * tr["rout_ohm"]))
    p["F_POLE_HZ"] = 1 / (2 * math.pi * r_par * C_IF * CAP_SCALE[cap])
    p["T_OS_NS"] = tr["pre_end_ns"]
    p["T_WAKE_NS"] = tr["wake_ns"]
    check_wake(p)
    # GI: the gain is linear in GI, so one evaluation at GI = 1 gives it
    p["GI"] = 1.0
    p["GI"] = 10 ** ((tr["gain_db"] - model_gain_db(p)) / 20)
    return p


def table(rows, source):
    """A parameter table in the form the model includes: one conditional chain a parameter over the corners.
    rows: {corner: params}."""
    names = list(rows)
    lines = [f"// Generated by tools/model.py --table from {source}: do not edit; `make model` rewrites it.",
             "// The model's fitted parameters, one row a corner (CORNER selects; model/fusmir.sv gives each one's",
             "// equation and source). Units: GI A/A, RIN_OHM ohm (differential), IIP3_DBM dBm available,",
             "// F_POLE_HZ Hz, T_OS_NS and T_WAKE_NS ns from EN rising. CORNER is an untyped string parameter (Icarus 13",
             "// cannot override a typed one from another parameter), so Verilator sees corner names of other widths.",
             "/* verilator lint_off WIDTHEXPAND */",
             "localparam bit  P_KNOWN   = " + " || ".join(f'CORNER == "{c}"' for c in names) + ";"]
    for k in PARAMS:
        chain = " : ".join(f'CORNER == "{c}" ? {rows[c][k]:.6g}' for c in names)
        lines.append(f"localparam real {k:<9} = {chain} : 0.0;")
    lines.append("/* verilator lint_on WIDTHEXPAND */")
    return "\n".join(lines) + "\n"


def compile_model(folder, params_file=None, corner=None):
    """iverilog the model's bench into folder/tb.vvp; params_file replaces model/params.svh; corner sets the bench's
    CORNER (default tt)."""
    folder = os.path.abspath(folder)
    cmd = ["iverilog", "-g2012", "-o", os.path.join(folder, "tb.vvp"), "-I", os.path.join(ROOT, "model")]
    if corner:
        cmd.append(f'-Ptb_fusmir.CORNER="{corner}"')
    if params_file:
        cmd.append(f'-DFUSMIR_PARAMS="{params_file}"')
    cmd += [os.path.join(ROOT, s) for s in SV_SOURCES]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(os.path.join(folder, "tb.vvp")):
        raise BenchError(f"iverilog failed ({res.returncode}): {res.stderr.strip()}")
    return os.path.join(folder, "tb.vvp")


def run_model(vvp, folder, name, corner, **plus):
    """One run of the model's bench; returns (t, v, edges) with edges [(name, value, time)]."""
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
        raise BenchError(f"model run {name} ({corner}) failed: see {folder}/{name}.log")
    t, v = post.load(f"{name}.txt", folder=folder)
    edges = []
    for ln in res.stdout.splitlines():
        m = re.match(r"^edge (\w+) (\S+) (\S+)$", ln)
        if m:
            edges.append((m.group(1), m.group(2), float(m.group(3))))
    return t, v, edges


def settle_s(p):
    """Time from EN until the model's output is within about 1e-4 dB of final: the one-shot, 12 envelope time
    constants and 12 of the pole's."""
    return p["T_OS_NS"] * 1e-9 + 12 * tau_wake_s(p) + 12 / (2 * math.pi * p["F_POLE_HZ"])


def ceil10ns(t):
    return math.ceil(t / 10e-9 - 1e-9) * 10e-9


def model_gain_run(vvp, folder, corner, p, frf=2.5e9, flo=2.4e9, name="gain"):
    """EN at 50 ns, run until settled and at least to 550 ns (the wake bench's length); gain over the last 100 ns,
    wake time by post.py's windows. Returns (gain_db, wake_ns, edges)."""
    tstop = max(550e-9, ceil10ns(T_EN + settle_s(p)) + 100e-9)
    t, v, edges = run_model(vvp, folder, name, corner, frf=frf, flo=flo, vrf=post.VRF_GAIN, vrf2=0.0,
                            ten=T_EN, tstop=tstop, tsave=0.0, dtout=2e-12)
    a = post.tone(t, v, F_IF, tstop - 100e-9, tstop)
    return post.pcg_db(a, post.VRF_GAIN), post.wake_time(t, v, t_en=T_EN)["t_wake_ns"], edges


def model_iip3_run(vvp, folder, corner, p, vrf=post.VRF_IIP3, name="iip3"):
    """The iip3 bench's two tones (2.50 and 2.51 GHz, LO 2.4 GHz) at vrf a side, EN at 0; the 100 ns window after
    settling is moved to 100..200 ns and measured by post.iip3 (same DFT, same figure). For other levels than the
    bench's, returns post.iip3's figures corrected for the level."""
    t0 = max(100e-9, ceil10ns(settle_s(p)))
    t, v, _ = run_model(vvp, folder, name, corner, frf=2.5e9, frf2=2.51e9, flo=2.4e9, vrf=vrf, vrf2=vrf,
                        ten=0.0, tstop=t0 + 100e-9, tsave=t0 - 20e-9, dtout=2e-12)
    shifted = os.path.join(folder, "iip3_if.txt")
    with open(shifted, "w") as fh:
        for ti, vi in zip(t, v):
            fh.write(f"{ti - t0 + 100e-9:.6e} {vi:.9e}\n")
    figs = post.iip3(folder)
    dp = 20 * math.log10(vrf / post.VRF_IIP3)       # post.iip3 takes the iip3 bench's level
    return {"pin_dbm": figs["pin_dbm"] + dp, "im3_dbc": figs["im3_dbc"],
            "iip3_dbm": figs["iip3_dbm"] + dp}


# ----------------------------------------------------------------------------------------------- the bench
def bench(jobs):
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sdir, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    cap = os.environ.get("SIGNOFF_CAP") or "typ"
    if cap not in CAP_SCALE:
        raise BenchError(f"unknown capacitor corner {cap}")
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise BenchError(f"{f} is missing")
    check_netlist(netlist)
    t0 = time.time()
    runs = run_benches(sdir, header, netlist, corner, jobs)
    tr = transistor_figures(runs)
    p = fit(tr, cap)
    mdir = os.path.join(sdir, "model")
    os.makedirs(mdir, exist_ok=True)
    pfile = os.path.join(mdir, "fit_params.svh")
    with open(pfile, "w") as fh:
        fh.write(table({corner: p}, f"the model bench's run at {corner} ({sdir})"))
    vvp = compile_model(mdir, pfile, corner)
    gain_db, wake_ns, _ = model_gain_run(vvp, mdir, corner, p)
    iip3 = model_iip3_run(vvp, mdir, corner, p)
    with open(os.path.join(sdir, "fit.json"), "w") as fh:
        json.dump({"corner": corner, "dir": sdir, "params": p, "transistors": tr,
                   "model": {"gain_db": gain_db, "wake_ns": wake_ns, "iip3_dbm": iip3["iip3_dbm"]}}, fh, indent=1)
    say(f"done in {time.time() - t0:.0f} s")
    out = [("gain_error_db", gain_db - tr["gain_db"]), ("tr_gain_db", tr["gain_db"]), ("model_gain_db", gain_db),
           ("gi", p["GI"]), ("rin_ohm", p["RIN_OHM"]), ("iip3_dbm", p["IIP3_DBM"]),
           ("f_pole_ghz", p["F_POLE_HZ"] / 1e9), ("t_os_ns", p["T_OS_NS"]), ("t_wake_ns", p["T_WAKE_NS"]),
           ("tr_rout_ohm", tr["rout_ohm"]), ("tau_wake_ns", tau_wake_s(p) * 1e9),
           ("model_iip3_dbm", iip3["iip3_dbm"]), ("model_wake_ns", wake_ns)]
    for k, v in out:
        print(f"{k} = {v:.6g}")


# ----------------------------------------------------------------------------------------------- the table
def find_fits(folders):
    """corner -> fit.json content, from the runs' folders (each searched for fit.json)."""
    fits = {}
    for d in folders:
        found = sorted(glob.glob(os.path.join(d, "**", "fit.json"), recursive=True))
        if not found:
            raise BenchError(f"{d}: no fit.json (run the model bench there first)")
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
        if set(fits[c]["params"]) != set(PARAMS):
            raise BenchError(f"{fits[c]['file']}: parameters {sorted(fits[c]['params'])}")
        err = fits[c]["model"]["gain_db"] - fits[c]["transistors"]["gain_db"]
        if not abs(err) <= 1.0:
            raise BenchError(f"{fits[c]['file']}: the model's check missed (gain error {err:.3g} dB): no table from it")
    src = ", ".join(os.path.relpath(fits[c]["file"], ROOT) for c in CORNERS)
    text = table({c: fits[c]["params"] for c in CORNERS}, src)
    with open(out, "w") as fh:
        fh.write(text)
    say(f"wrote {out}")


# ----------------------------------------------------------------------------------------------- records
BAND_GHZ = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
LEVELS_DBM = (-40, -30, -20, -15, -10, -5)
# EN rises at T_EN; then (fall, second rise) after it, in ns: 5..15, 20..30 and 40..45 (inside the one-shot of the
# slow corners; 40 is past it at tt and ff_hot), and "after": low 20 ns after the one-shot ends, for 40 ns
WAKE_CASES = ((None, None), (5, 15), (20, 30), (40, 45), ("after", 40))


def read_table(path):
    """corner -> parameters, from a parameter table written by table()."""
    rows = {}
    with open(path) as fh:
        text = fh.read()
    for k in PARAMS:
        m = re.search(rf"^localparam real {k}\s*=\s*(.*);\s*$", text, re.M)
        if not m:
            raise BenchError(f"{path}: no parameter {k}")
        pairs = re.findall(r'CORNER == "(\w+)" \? ([-+0-9.eE]+)', m.group(1))
        if not pairs:
            raise BenchError(f"{path}: cannot read {k}")
        for c, v in pairs:
            rows.setdefault(c, {})[k] = float(v)
    for c, p in rows.items():
        if set(p) != set(PARAMS):
            raise BenchError(f"{path}: corner {c} lacks {sorted(set(PARAMS) - set(p))}")
    return rows


def write_csv(path, head, rows, about):
    with open(path, "w") as fh:
        fh.write(f"# {about}\n")
        fh.write(",".join(head) + "\n")
        for r in rows:
            fh.write(",".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in r) + "\n")
    say(f"wrote {path}")


def records(outdir, folders, table_path=None):
    """Model runs over the band, the level and EN's timing at the four corners, from model/params.svh (the table
    the receiver's simulations use; table_path another), with the transistors' points of the runs named (their
    fit.json) beside them."""
    table_path = table_path or os.path.join(ROOT, "model", "params.svh")
    rows = read_table(table_path)
    fits = find_fits(folders) if folders else {}
    os.makedirs(outdir, exist_ok=True)
    with open(table_path) as fh:
        first = fh.readline()[3:].strip()
    src = f"generated by tools/model.py --records from {os.path.relpath(table_path, ROOT)} ({first})"
    if fits:
        src += "; transistor points from " + ", ".join(os.path.relpath(f["file"], ROOT) for f in fits.values())
    band, level, wake = [], [], []
    for c in CORNERS:
        p = rows[c]
        tr = fits.get(c, {}).get("transistors", {})
        work = os.path.join(ROOT, "build", "model", "records-runs", c)   # the model runs themselves stay in build/
        os.makedirs(work, exist_ok=True)
        vvp = compile_model(work, None if table_path == os.path.join(ROOT, "model", "params.svh")
                            else os.path.abspath(table_path), corner=c)
        # gain against RF frequency, LO 100 MHz below
        for f in BAND_GHZ:
            g, _, _ = model_gain_run(vvp, work, c, p, frf=f * 1e9, flo=f * 1e9 - F_IF, name="band")
            band.append((c, f, g, tr.get("gain_db", "") if abs(f - 2.5) < 1e-9 else ""))
        # IIP3 against the level of each tone
        for lv in LEVELS_DBM:
            vrf = math.sqrt(8 * 2 * RS * 1e-3 * 10 ** (lv / 10)) / 2
            r = model_iip3_run(vvp, work, c, p, vrf=vrf, name="level")
            level.append((c, lv, r["im3_dbc"], r["iip3_dbm"], tr.get("iip3_dbm", "") if lv == -20 else ""))
        # wake against EN's timing: EN rises at 50 ns; in the toggled cases it falls and rises again
        for off, on in WAKE_CASES:
            if off is None:
                toff = ten2 = -1.0
            elif off == "after":
                toff = T_EN + p["T_OS_NS"] * 1e-9 + 20e-9
                ten2 = toff + on * 1e-9
            else:
                toff, ten2 = T_EN + off * 1e-9, T_EN + on * 1e-9
            last = ten2 if ten2 > 0 else T_EN
            tstop = max(last + 500e-9, ceil10ns(last + settle_s(p)) + 100e-9)
            t, v, edges = run_model(vvp, work, "wake", c, frf=2.5e9, flo=2.4e9, vrf=post.VRF_GAIN, vrf2=0.0,
                                    ten=T_EN, toff=toff, ten2=ten2, tstop=tstop, tsave=0.0, dtout=2e-12)
            pre = [e[2] for e in edges if e[0] == "PRE"]
            endly = [e[2] for e in edges if e[0] == "ENDLY" and e[1] == "1"]
            w = post.wake_time(t, v, t_en=last)["t_wake_ns"]
            wake.append((c, (toff - T_EN) * 1e9 if toff > 0 else "", (ten2 - T_EN) * 1e9 if ten2 > 0 else "",
                         " ".join(f"{(x - T_EN) * 1e9:.3f}" for x in pre), (endly[-1] - last) * 1e9 if endly else "",
                         w, tr.get("wake_ns", "") if off is None else ""))
    write_csv(os.path.join(outdir, "band.csv"), ["corner", "f_rf_ghz", "model_gain_db", "transistor_gain_db"], band,
              src + "; LO 100 MHz below RF, -30 dBm; the transistors' 2.5 GHz point is the gain bench's")
    write_csv(os.path.join(outdir, "iip3_level.csv"),
              ["corner", "pin_dbm_per_tone", "model_im3_dbc", "model_iip3_dbm", "transistor_iip3_dbm"], level,
              src + "; two tones at 2.50/2.51 GHz, LO 2.4 GHz; the transistors' point is the iip3 bench's (-20 dBm)")
    write_csv(os.path.join(outdir, "wake_en.csv"),
              ["corner", "en_fall_ns", "en_rise2_ns", "pre_edges_ns", "endly_after_last_rise_ns",
               "model_wake_ns_from_last_rise", "transistor_wake_ns"], wake,
              src + "; EN rises at 50 ns; times from that rise, except the last three columns (from the last "
              "rise); pre_edges_ns lists PRE's rises and falls in turn; the transistors' point is the wake bench's "
              "(single edge)")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--table", action="store_true")
    ap.add_argument("--records")
    ap.add_argument("-o")
    ap.add_argument("--params", help="--records: a parameter table other than model/params.svh")
    ap.add_argument("runs", nargs="*")
    a = ap.parse_args(argv[1:])
    try:
        if a.table:
            if not a.o or not a.runs:
                raise BenchError("--table needs -o FILE and the runs' folders")
            make_table(a.runs, a.o)
        elif a.records:
            records(a.records, a.runs, a.params)
        else:
            if not 1 <= a.jobs <= 4:
                raise BenchError("--jobs is 1 to 4")
            bench(a.jobs)
    except (BenchError, post.PostError, OSError, subprocess.SubprocessError, ValueError, KeyError) as exc:
        sys.exit(f"model.py: {exc}")


if __name__ == "__main__":
    main(sys.argv)
