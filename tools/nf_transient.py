#!/usr/bin/env python3
"""tools/nf_transient.py: transient-noise cross-check of the noise figure (outside CI, make nf-check)

why:  the stretch row noise_figure is an estimate from .noise with the quad held in phase A (benches/noise.sp);
      held in one phase, .noise cannot see noise that the LO's harmonics fold to the IF, nor the sampling while
      both switch pairs are off (underlap). Here the mixer runs with the LO and no RF tone, driven by seeded
      noise sources sized from .noise at the corner; the DSB noise factor is the ratio of two IF noise densities.

use:
    python3 tools/nf_transient.py [--window-ns N] [--floor-ns N] [--jobs N] [--seed N]
        signoff's command bench, one corner a run (build/nftran/try.toml, written by --config)
    python3 tools/nf_transient.py --config FILE
        writes the scratch configuration: include = "signoff/fusmir.toml" plus this bench
    python3 tools/nf_transient.py --record OUT RUN_FOLDER..
        writes doc/records/nf_transient.csv from the runs' result.json (one folder a corner)

needs: the project's root as working folder; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
       SIGNOFF_TEMP. Every deck is header + netlist + the fixture, written into $SIGNOFF_DIR and run there with
       its own .spiceinit (the kit's plus one thread); at most --jobs ngspice runs at once, default 2.

steps:
 1. noise/: the noise_figure row's own bench (benches/noise.sp through model.bench_deck): its hold levels and
    nf_noise_db = post.nf_db of its inoise.
 2. size/: the same held circuit at those levels, with probes at the taps of the noise sources (below): .noise with
    each generator's contribution to v(IFP,IFN) at 2.5 GHz, in phase A (held as noise.sp holds it) and in phase B
    (for the phase-B switches only), and one AC run a probe for its transfer |Z| to v(IFP,IFN). A device's source
    density is its contribution (every noise generator of the device: channel, induced gate, gate resistance, ...)
    over |Z|^2; the four 50 ohm resistors take 4 k Tc / 50 ohm.
 3. replay/: the same .noise with the devices' generators still in and each sized source added as a noiseless
    controlled source driven by its own 1 kohm resistor's thermal noise (gain sqrt(S / (4 k Tc 1 kohm))).
    ngspice's contributions of those resistors, summed, must give the .noise total of step 1 within 0.5 dB.
 4. floor/, a/, b/: transients, LO running (2.4 GHz as the fixture), no RF tone, EN high from the start, every
    source an XSPICE filesource (a PWL: linear between samples) of unit Gaussian samples from numpy's Generator
    (seed [SEED, index of the source]) every TS, scaled by the model's amplscale: floor all 0, (a) the two source
    resistors alone, (b) every source. The same files, so the same draws, in every run and corner. IF density of
    v(IFP,IFN) over BAND after SETTLE (Tukey window on a quadratic detrend, the band's bins averaged). The DSB
    noise factor normalised to 290 K as post.nf_db: F = 1 + (Sb/Sa - 1) Tc / 290 K. The transients keep the noise
    bench's options (method=gear reltol=1e-4) and take steps of TS at most; a filesource is linear between the
    simulator's own time points, which can cut a PWL corner that falls between two of them: a little more
    smoothing than the PWL's own sinc^4, not measured.

sources (the extracted core's devices, found by their connections, not their names):
 M7 (PMOS, gate VBP, INP/INN to VDD) and M1 (NMOS diode at INP/INN): drain-source current, before the quad.
 The four switches (gate LOA/LOB): a series voltage at the INP/INN end of each. In series, a switch's noise
 appears when it conducts and not when it is off, as its channel's noise does; a current across an off switch
 would not. The on switches are the source resistance of M2's gates.
 M2 (gate GP/GN), M2C (gate VCAS), M8 (PMOS, gate VBP, at IFP/IFN): drain-source current, after the quad.
 rrfp, rrfn (the 50 ohm RF source resistors) and rifp, rifn (the filter's 50 ohm input, which .noise counts as
 well): a Norton current across each, 4 k Tc / 50 ohm.

prints: nf_noise_db, nf_tran_db, diff_db (tran less noise), nf_tran_sigma_db (1 sigma of nf_tran_db from the two
        densities' estimates), nf_tran_wide_db (40 to 160 MHz: a check of the band), replay_db (replay less
        .noise total), coverage_pct (share of the .noise total in the listed devices and resistors), sa/sb/s0
        (V^2/Hz), floor_db (floor less (a)), hold levels; result.json holds every number
exits:  non-zero on any ngspice error, a missing or unparsed line, a replay off by more than 0.5 dB or a floor
        less than 10 dB below (a)
"""
import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402  bench_deck, spiceinit, ng_errors
import post   # noqa: E402  nf_db, K_B, T0

K_B = post.K_B
T0 = post.T0
F_RF = 2.5e9            # the noise row's frequency
F_LO = 2.4e9            # the fixture's LO in the noise bench
TS = 5e-12              # PWL sample step of the noise sources, and the transient's largest step
SETTLE = 80e-9          # from the start (EN high, LO running) to the window: 192 LO periods
WINDOW = 900e-9         # default window after SETTLE: 2160 LO periods (bins of 1.11 MHz)
FLOOR_WINDOW = 120e-9   # the floor run's window: 288 LO periods, 5 bins in BAND
BAND = (80e6, 120e6)    # the IF band of the densities
WIDE = (40e6, 160e6)    # a wider band, for a check of the first
TAPER = 0.2             # Tukey window's tapered share
SEED = 2024             # numpy Generator seed [SEED, source index]
R_PROBE = 1e3           # the replay's noise resistor, ohm
R_SRC = 50.0            # fixture: source and load per side, ohm
REPLAY_TOL_DB = 0.5
FLOOR_MIN_DB = 10.0
CELLS = model.CELLS
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*" + NUMBER + r"\s*$")
# a line of ngspice's print of a noise plot: generator names hold dots and, for some models, spaces
NOISE_LINE = re.compile(r"^\s*(\S.*?)\s*=\s*" + NUMBER + r"\s*$")


class BenchError(Exception):
    """Something that must stop the bench with a non-zero exit."""


def say(msg):
    print(f"nf_transient.py: {msg}", file=sys.stderr, flush=True)


# measurement code
def pwl_sigma(s1, ts=TS):
    """Standard deviation of the samples of a PWL (linear between independent samples ts apart) whose one-sided
    density at low frequency is s1: the PWL's two-sided density is sigma^2 ts sinc^4(f ts), so sigma^2 = s1 / (2 ts)."""
    return math.sqrt(s1 / (2 * ts))


def pwl_rolloff_db(f, ts=TS):
    """The PWL's own density at f against its low-frequency density, dB: sinc^4(f ts)."""
    return 40 * math.log10(abs(np.sinc(f * ts)))


def tukey(n, alpha=TAPER):
    """Tukey window of n points, tapered share alpha (cosine tapers of alpha n / 2 points each end)."""
    if n < 2:
        raise BenchError("a window needs two points at least")
    x = np.arange(n) / (n - 1)
    w = np.ones(n)
    if alpha <= 0:
        return w
    a2 = alpha / 2
    lo, hi = x < a2, x > 1 - a2
    w[lo] = 0.5 * (1 - np.cos(np.pi * x[lo] / a2))
    w[hi] = 0.5 * (1 - np.cos(np.pi * (1 - x[hi]) / a2))
    return w


def uniform(t, name="waveform"):
    """The step of a uniform time grid; BenchError if it is not one."""
    if len(t) < 16:
        raise BenchError(f"{name}: too few points ({len(t)})")
    d = np.diff(t)
    dt = float(np.mean(d))
    if not dt > 0 or np.max(np.abs(d - dt)) > 1e-3 * dt:
        raise BenchError(f"{name}: not on a uniform time grid")
    return dt


def band_density(t, v, t0, t1, band=BAND, alpha=TAPER):
    """One-sided density (unit^2/Hz) of v over [t0, t1) averaged over the bins in band, and its relative 1-sigma
    error for a Gaussian noise of smooth density: sqrt(n sum w^4 / (sum w^2)^2 / (B T)).
    A quadratic fit is taken off first and the window is Tukey's, so that settling and drift do not leak into the
    band; tones of the LO fall on bins (t1 - t0 whole LO periods) far from it."""
    dt = uniform(t)
    sel = (t >= t0 - dt / 2) & (t < t1 - dt / 2)
    n = int(sel.sum())
    if abs(n * dt - (t1 - t0)) > 1.5 * dt:
        raise BenchError(f"window {t0:g}..{t1:g} s is not inside the waveform ({t[0]:g}..{t[-1]:g} s)")
    x = np.asarray(v[sel], dtype=float)
    if not np.all(np.isfinite(x)):
        raise BenchError("the waveform holds a value that is not a number")
    tt = (np.arange(n) - n / 2) / n
    x = x - np.polyval(np.polyfit(tt, x, 2), tt)
    w = tukey(n, alpha)
    spec = np.fft.rfft(x * w)
    f = np.fft.rfftfreq(n, dt)
    s = 2 * dt * np.abs(spec) ** 2 / np.sum(w ** 2)
    inb = (f >= band[0]) & (f <= band[1])
    if inb.sum() < 4:
        raise BenchError(f"band {band[0]:g}..{band[1]:g} Hz holds {int(inb.sum())} bins of {1 / (n * dt):g} Hz")
    factor = n * np.sum(w ** 4) / np.sum(w ** 2) ** 2
    rel = math.sqrt(factor / ((band[1] - band[0]) * n * dt))
    return float(np.mean(s[inb])), rel


def nf_from_ratio(ratio, temp_c):
    """DSB noise figure, dB, normalised to 290 K as post.nf_db: ratio is the total IF noise density over that of
    the source resistors alone at the corner's temperature Tc; F = 1 + (ratio - 1) Tc / T0."""
    tc = 273.15 + temp_c
    f = 1 + (ratio - 1) * tc / T0
    if not f > 0:
        raise BenchError(f"noise factor {f:g} from a density ratio {ratio:g}")
    return 10 * math.log10(f)


def nf_sigma_db(ratio, rel_a, rel_b, temp_c):
    """1 sigma of nf_from_ratio from the relative errors of the two densities (taken as independent)."""
    tc = 273.15 + temp_c
    f = 1 + (ratio - 1) * tc / T0
    return 10 / math.log(10) * ratio * tc / T0 / f * math.hypot(rel_a, rel_b)


def noise_section(log_text, tag):
    """The 'name = value' lines that a deck prints between 'nf_begin TAG' and 'nf_end TAG' (ngspice's print of a
    noise analysis's spectra): {name: value}. PSP names two of its generators alike (flicker); a name printed with
    two values maps to None, so that using it fails. BenchError if the section or onoise_spectrum is missing or a
    line in it cannot be read."""
    m = re.search(rf"^nf_begin {tag}\s*$(.*?)^nf_end {tag}\s*$", log_text, re.M | re.S)
    if not m:
        raise BenchError(f"the log holds no section {tag}")
    out = {}
    for ln in m.group(1).splitlines():
        if not ln.strip() or ln.lstrip().startswith(("Note", "Warning", "Doing", "Using", "No. of")):
            continue
        fm = NOISE_LINE.match(ln)
        if not fm:
            raise BenchError(f"section {tag}: cannot read {ln.strip()!r}")
        name, val = fm.group(1).lower(), float(fm.group(2))
        out[name] = None if name in out and out[name] != val else val
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if out.get(name) is None:
            raise BenchError(f"section {tag} holds no single {name}")
    return out


def printed(log_text, name):
    """The one value printed as 'name = number' in a log; BenchError if it is not there once or not finite."""
    vals = [float(m.group(2)) for m in map(FIGURE.match, log_text.splitlines()) if m and m.group(1) == name]
    if len(vals) != 1 or not math.isfinite(vals[0]):
        raise BenchError(f"'{name} = number' printed {len(vals)} times, one expected")
    return vals[0]


# the core
def check_netlist(path, text):
    """$SIGNOFF_NETLIST must define each listed block, in itself or in a file it includes (signoff includes the
    control's routed netlist)."""
    texts = [text]
    for m in re.finditer(r"^\s*\.include\s+\"?([^\"\s]+)\"?", text, re.I | re.M):
        inc = m.group(1) if os.path.isabs(m.group(1)) else os.path.join(os.path.dirname(path), m.group(1))
        if not os.path.exists(inc):
            raise BenchError(f"{path} includes {inc}, which is missing")
        with open(inc) as fh:
            texts.append(fh.read())
    for cell in CELLS:
        if not any(re.search(rf"^\s*\.subckt\s+{cell}\b", t, re.I | re.M) for t in texts):
            raise BenchError(f"{path} defines no .subckt {cell}")


def subckt(text, name):
    """(start, end) line indices of .subckt NAME .. .ends in the lines of text (continuation lines joined)."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{name}\b", ln, re.I)), None)
    if start is None:
        raise BenchError(f"the netlist holds no .subckt {name}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f".subckt {name} has no .ends")
    if any(lines[i].startswith("+") for i in range(start, end)):
        raise BenchError(f".subckt {name} has continuation lines: expected one device a line")
    return lines, start, end


def core_taps(text):
    """The noise sources' taps in the flat (extracted) fusmir_core: a list of dicts with name (the device's
    instance, lower case), role, kind ('i': drain-source current between n1 and n2; 'v': series voltage at the
    switch's INP/INN end, n1 that end) and side (p or n). BenchError unless every role is found where expected."""
    lines, start, end = subckt(text, "fusmir_core")
    ports = lines[start].split()[2:]
    if [p.upper() for p in ports] != ["VDD", "VSS", "INP", "INN", "IFP", "IFN", "LOA", "LOB", "VBP", "VCAS", "ENB"]:
        raise BenchError(f"fusmir_core's ports are {ports}")
    taps, gates = [], {}
    for ln in lines[start + 1:end]:
        tok = ln.split()
        if not tok or tok[0][0] in "*.":
            continue
        if tok[0][0].upper() == "X" and len(tok) > 5 and tok[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b = (x.upper() for x in tok[1:5])
            pmos = tok[5].lower().endswith("pmos")
            ds = {d, s}
            nm = tok[0].lower()
            if g == "VBP" and pmos and "VDD" in ds and ds & {"INP", "INN"}:
                node = (ds - {"VDD"}).pop()
                taps.append(dict(name=nm, role="m7", kind="i", n1=node, n2="VDD", side=node[-1].lower()))
            elif g == "VBP" and pmos and "VDD" in ds and ds & {"IFP", "IFN"}:
                node = (ds - {"VDD"}).pop()
                taps.append(dict(name=nm, role="m8", kind="i", n1=node, n2="VDD", side=node[-1].lower()))
            elif not pmos and d == g and d in ("INP", "INN") and s == "VSS":
                taps.append(dict(name=nm, role="m1", kind="i", n1=d, n2="VSS", side=d[-1].lower()))
            elif not pmos and g in ("LOA", "LOB") and len(ds & {"INP", "INN"}) == 1:
                end_node = (ds & {"INP", "INN"}).pop()
                other = (ds - {end_node}).pop()
                taps.append(dict(name=nm, role="sw", kind="v", n1=end_node, n2=other, side=end_node[-1].lower(),
                                 phase=g[-1].lower(), drain=(d == end_node)))
            elif not pmos and g == "VCAS" and ds & {"IFP", "IFN"}:
                node = (ds & {"IFP", "IFN"}).pop()
                taps.append(dict(name=nm, role="m2c", kind="i", n1=node, n2=(ds - {node}).pop(), side=node[-1].lower()))
            elif not pmos and g == "ENB":
                continue           # pull-downs of GP/GN: off while EN is high
            elif not pmos and "VSS" in ds and g not in ("VSS",):
                gates.setdefault(g, []).append((nm, ds))
            elif g == "VSS" and ds == {"VSS"}:
                continue           # dummies, if any were kept
    # M2: gate GP or GN (internal nets, the switches' far ends), source VSS, drain the cascode's source
    sw_far = {t["n2"] for t in taps if t["role"] == "sw"}
    for g, devs in gates.items():
        for nm, ds in devs:
            if g not in sw_far:
                raise BenchError(f"fusmir_core: {nm} (gate {g}) is none of the known devices")
            drain = (ds - {"VSS"}).pop()
            casc = [t for t in taps if t["role"] == "m2c" and t["n2"] == drain]
            if len(casc) != 1:
                raise BenchError(f"fusmir_core: {nm}'s drain {drain} meets no cascode")
            taps.append(dict(name=nm, role="m2", kind="i", n1=drain, n2="VSS", side=casc[0]["side"]))
    want = {"m7": 2, "m1": 2, "sw": 4, "m2": 2, "m2c": 2, "m8": 2}
    for role, count in want.items():
        got = [t for t in taps if t["role"] == role]
        if len(got) != count or (role != "sw" and {t["side"] for t in got} != {"p", "n"}):
            raise BenchError(f"fusmir_core: {len(got)} device(s) of role {role} found, {count} expected "
                             "(this bench takes the flat extracted core)")
    for t in taps:
        t["src"] = f"{t['role']}_{t.get('phase', '')}{t['side']}_{t['name']}"
    return taps


# the fixture's four resistors (top level): Norton currents across each, from the first node to the second
RESISTORS = [dict(src="rrfp", n1="rfp_s", n2="RFP", role="rs", kind="i"),
             dict(src="rrfn", n1="rfn_s", n2="RFN", role="rs", kind="i"),
             dict(src="rifp", n1="ifp_l", n2="IFP", role="rl", kind="i"),
             dict(src="rifn", n1="ifn_l", n2="IFN", role="rl", kind="i")]


def core_with(text, taps, mode, values=None, files=None):
    """The netlist text with fusmir_core rewritten for one mode; every device and capacitor kept as extracted.
    Switches: the INP/INN terminal moves to a new net ns_NAME, joined back through a series element.
    mode 'probe': 0 A / 0 V sources with ac 0 (Ins_SRC, Vns_SRC); 'replay': G / E of gain values[src] driven by
    Rnz_SRC (R_PROBE, to ground); 'tran': XSPICE filesource elements (model fs_SRC, defined by the deck)."""
    lines, start, end = subckt(text, "fusmir_core")
    by = {t["name"]: t for t in taps}
    body, extra = [], []
    for ln in lines[start + 1:end]:
        tok = ln.split()
        t = by.get(tok[0].lower()) if tok else None
        if t and t["kind"] == "v":
            k = 1 if t["drain"] else 3
            if tok[k].upper() != t["n1"]:
                raise BenchError(f"{tok[0]}: terminal {k} is {tok[k]}, not {t['n1']}")
            tok[k] = f"ns_{t['name']}"
            ln = " ".join(tok)
        body.append(ln)
    for t in taps:
        s, a, b = t["src"], t["n1"], t["n2"]
        if t["kind"] == "v":
            a, b = t["n1"], f"ns_{t['name']}"
        extra += element(t, s, a, b, mode, values, files)
    out = lines[:start + 1] + body + ["* nf_transient.py: noise taps"] + extra + lines[end:]
    return "\n".join(out) + "\n"


def element(t, s, a, b, mode, values=None, files=None):
    """The lines of one source between nets a and b (for 'v': V(a) - V(b) is the source's voltage)."""
    if mode == "probe":
        return [f"{'V' if t['kind'] == 'v' else 'I'}ns_{s} {a} {b} dc 0 ac 0"]
    if mode == "replay":
        el = "E" if t["kind"] == "v" else "G"
        return [f"{el}ns_{s} {a} {b} nz_{s} 0 {values[s]:.8g}", f"Rnz_{s} nz_{s} 0 {R_PROBE:g}"]
    if mode == "tran":
        port = "%vd" if t["kind"] == "v" else "%id"
        return [f"Ans_{s} [{port}({a} {b})] fs_{s}"]
    raise BenchError(f"unknown mode {mode}")


def top_elements(mode, values=None):
    return [ln for r in RESISTORS for ln in element(r, r["src"], r["n1"], r["n2"], mode, values)]


def probe_name(t, top=False):
    """ngspice's flat name of a probe source."""
    letter = "v" if t["kind"] == "v" else "i"
    return f"{letter}ns_{t['src']}" if top else f"{letter}.xdut.xcore.{letter}ns_{t['src']}"


def contribution_name(t):
    """The .noise generator that sums a device's (or resistor's) noise."""
    if t["role"] in ("rs", "rl"):
        return f"onoise_{t['src']}"
    model_name = "nsg13_lv_pmos" if t["role"] in ("m7", "m8") else "nsg13_lv_nmos"
    return f"onoise_n.xdut.xcore.{t['name']}.{model_name}"


def replay_name(t, top=False):
    return f"onoise_rnz_{t['src']}" if top else f"onoise_r.xdut.xcore.rnz_{t['src']}"


def size_sources(taps, section_a, section_b, z, temp_c):
    """Each source's one-sided density (A^2/Hz, or V^2/Hz for 'v') from the .noise contributions (V/rtHz) and the
    transfers |Z| (ohm or V/V) at 2.5 GHz; the phase-B switches from phase B. Resistors: 4 k Tc / 50 ohm.
    Returns {src: density} and the share of the .noise total that these generators make (phase A)."""
    tc = 273.15 + temp_c
    dens, covered = {}, 0.0
    for t in taps + RESISTORS:
        sec = section_b if t.get("phase") == "b" else section_a
        name = contribution_name(t)
        if sec.get(name) is None:
            raise BenchError(f".noise printed no {name}")
        if t["src"] not in z or not z[t["src"]] > 0:
            raise BenchError(f"no transfer for {t['src']}")
        if t["role"] in ("rs", "rl"):
            dens[t["src"]] = 4 * K_B * tc / R_SRC
        else:
            dens[t["src"]] = sec[name] ** 2 / z[t["src"]] ** 2
        if t.get("phase") != "b":
            covered += section_a[name] ** 2
    return dens, covered / section_a["onoise_spectrum"] ** 2


# decks
def held_text(header, netlist_path, corner):
    """The noise bench's deck up to its .save line: header, netlist, the top, fixture, hold network, options."""
    deck = model.bench_deck("noise", header, netlist_path, corner)
    i = deck.find("\n.save")
    if i < 0:
        raise BenchError("benches/noise.sp has no .save line")
    return deck[:i + 1].replace("* fusmir model,", "* fusmir nf_transient,", 1)


def noise_print(tag):
    """Print the plot that a noise analysis leaves current (its spectra: noise_section checks for onoise_spectrum)."""
    return [f"echo nf_begin {tag}", "print all", f"echo nf_end {tag}"]


def size_deck(base, taps, hold):
    hi, lo = hold
    c = [".control", "alter vca dc = 1", f"alter vfa dc = {hi:.6g}", f"alter vfb dc = {lo:.6g}",
         f"noise v(IFP,IFN) vrfp lin 2 {F_RF:g} {F_RF:g} 1"] + noise_print("phase_a")
    for t in taps + RESISTORS:
        if t.get("phase") == "b":
            continue
        c += transfer(t)
    c += [f"alter vfa dc = {lo:.6g}", f"alter vfb dc = {hi:.6g}",
          f"noise v(IFP,IFN) vrfp lin 2 {F_RF:g} {F_RF:g} 1"] + noise_print("phase_b")
    for t in taps:
        if t.get("phase") == "b":
            c += transfer(t)
    c += [".endc", ".end"]
    return base + "\n".join(top_elements("probe") + c) + "\n"


def transfer(t):
    p = probe_name(t, top=t["role"] in ("rs", "rl"))
    return [f"alter {p} acmag = 1", f"ac lin 1 {F_RF:g} {F_RF:g}", "let zz = mag(v(IFP) - v(IFN))",
            f"echo \"z_{t['src']} = $&zz\"", f"alter {p} acmag = 0"]


def replay_deck(base, hold, gains):
    hi, lo = hold
    c = [".control", "alter vca dc = 1", f"alter vfa dc = {hi:.6g}", f"alter vfb dc = {lo:.6g}",
         f"noise v(IFP,IFN) vrfp lin 2 {F_RF:g} {F_RF:g} 1"] + noise_print("replay") + [".endc", ".end"]
    return base + "\n".join(top_elements("replay", gains) + c) + "\n"


def tran_deck(base, srcs, scales, files, t_end):
    """The transient: every source's filesource at amplscale scales[src] (0 = off)."""
    lines = []
    for s in srcs:
        lines.append(f".model fs_{s} filesource(file=\"{files[s]}\" amploffset=[0] amplscale=[{scales[s]:.8g}] "
                     "timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    lines += top_elements("tran")
    c = [".save v(IFP) v(IFN)", ".control", f"tran {TS:g} {t_end:.6g} 0 {TS:g}", "linearize v(IFP) v(IFN)",
         "let vif = v(IFP) - v(IFN)", "wrdata tran_if.txt vif", ".endc", ".end"]
    return base + "\n".join(lines + c) + "\n"


def write_sources(folder, srcs, n, seed=SEED):
    """Unit Gaussian samples every TS from t = 0, one file a source (time, value), seeds [seed, index]."""
    files = {}
    t = np.arange(n) * TS
    for i, s in enumerate(srcs):
        x = np.random.default_rng([seed, i]).standard_normal(n)
        path = os.path.join(folder, f"src_{s}.txt")
        np.savetxt(path, np.column_stack([t, x]), fmt=("%.9e", "%.6e"))
        files[s] = path
    return files


# running
class Runs:
    """ngspice runs, each its own process in its own folder, at most `jobs` at once."""

    def __init__(self, sdir, jobs):
        self.sdir, self.jobs, self.running, self.done, self.init = sdir, jobs, {}, {}, model.spiceinit()
        self.env = dict(os.environ, PDK="ihp-sg13g2")

    def start(self, name, deck):
        while len(self.running) >= self.jobs:
            self.wait_any()
        folder = os.path.join(self.sdir, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, f"{name}.sp"), "w") as fh:
            fh.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w") as fh:
            fh.write(self.init)
        # stdout and stderr apart: ngspice's notes on stderr would otherwise cut printed lines in two
        log = (open(os.path.join(folder, "ngspice.log"), "w"), open(os.path.join(folder, "ngspice.err"), "w"))
        say(f"ngspice {name} in {folder}")
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=self.env, stdout=log[0],
                                stderr=log[1])
        self.running[name] = (proc, log, time.time(), folder)

    def wait_any(self):
        while True:
            for name, (proc, log, t0, folder) in list(self.running.items()):
                if proc.poll() is not None:
                    self.finish(name)
                    return name
            time.sleep(0.5)

    def finish(self, name):
        proc, log, t0, folder = self.running.pop(name)
        proc.wait()
        for fh in log:
            fh.close()
        with open(os.path.join(folder, "ngspice.log")) as fh:
            text = fh.read()
        with open(os.path.join(folder, "ngspice.err")) as fh:
            err = fh.read()
        say(f"ngspice {name} done in {time.time() - t0:.0f} s, exit {proc.returncode}")
        if proc.returncode != 0:
            raise BenchError(f"ngspice {name} exited {proc.returncode}: see {folder}/ngspice.log")
        bad = model.ng_errors(text + "\n" + err)
        if bad:
            raise BenchError(f"ngspice {name}: {bad[0].strip()!r} (see {folder}/ngspice.log and .err)")
        self.done[name] = (folder, text)

    def result(self, name):
        while name not in self.done:
            if name not in self.running:
                raise BenchError(f"run {name} was never started")
            self.wait_any()
        return self.done[name]

    def stop(self):
        for name, (proc, log, t0, folder) in list(self.running.items()):
            if proc.poll() is None:
                proc.kill()
            proc.wait()
            for fh in log:
                fh.close()
        self.running.clear()


def if_density(folder, t0, t1, band):
    path = os.path.join(folder, "tran_if.txt")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing: the transient did not finish")
    try:
        data = np.loadtxt(path)
    except ValueError as exc:
        raise BenchError(f"{path} is garbled: {exc}") from None
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{path} holds no two columns")
    return band_density(data[:, 0], data[:, 1], t0, t1, band)


def bench(args):
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                          "SIGNOFF_TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (signoff's command bench sets them)")
    header, netlist, sdir, corner = (env[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                      "SIGNOFF_CORNER"))
    temp_c = float(env["SIGNOFF_TEMP"])
    with open(netlist) as fh:
        net = fh.read()
    check_netlist(netlist, net)
    taps = core_taps(net)
    window, floor_window = args.window_ns * 1e-9, args.floor_ns * 1e-9
    for w in (window, floor_window, SETTLE):
        if abs(w * F_LO - round(w * F_LO)) > 1e-6:
            raise BenchError(f"{w:g} s is not a whole number of LO periods")
    t_end, t_end_floor = SETTLE + window, SETTLE + floor_window
    srcs = [t["src"] for t in taps] + [r["src"] for r in RESISTORS]
    for old in ("result.json", "result.failed.json"):
        if os.path.exists(os.path.join(sdir, old)):
            os.remove(os.path.join(sdir, old))
    runs = Runs(sdir, args.jobs)
    res = {"corner": corner, "temp_c": temp_c, "seed": args.seed, "ts_s": TS, "settle_s": SETTLE, "window_s": window,
           "floor_window_s": floor_window, "band_hz": BAND, "wide_hz": WIDE, "taper": TAPER, "sources": srcs,
           "devices": {t["src"]: t["name"] for t in taps}}
    try:
        # the netlists of each mode, and the noise sources' files (the same draws for every run)
        paths = {}
        for mode in ("probe", "tran"):
            paths[mode] = os.path.join(sdir, f"cells_{mode}.spice")
            with open(paths[mode], "w") as fh:
                fh.write(f"* generated by tools/nf_transient.py from {netlist}: fusmir_core with noise taps "
                         f"({mode})\n" + core_with(net, taps, mode))
        files = write_sources(sdir, srcs, int(round(t_end / TS)) + 2, args.seed)
        # 1. the row's own bench, and the floor alongside
        runs.start("noise", model.bench_deck("noise", header, netlist, corner))
        off = {s: 0.0 for s in srcs}
        runs.start("floor", tran_deck(held_text(header, paths["tran"], corner), srcs, off, files, t_end_floor))
        folder, text = runs.result("noise")
        hold = (printed(text, "hold_hi_v"), printed(text, "hold_lo_v"))
        _, v_in = post.load("noise_in.txt", rows=1, folder=folder)
        res["hold_v"] = hold
        res["nf_noise_db"] = post.nf_db(v_in[0], temp_c)
        # 2. sizing
        runs.start("size", size_deck(held_text(header, paths["probe"], corner), taps, hold))
        folder, text = runs.result("size")
        sec_a, sec_b = noise_section(text, "phase_a"), noise_section(text, "phase_b")
        z = {s: printed(text, f"z_{s}") for s in srcs}
        dens, coverage = size_sources(taps, sec_a, sec_b, z, temp_c)
        noise_total = sec_a["onoise_spectrum"] ** 2
        # the probes must leave the noise bench's figure where it was
        nf_size = post.nf_db(sec_a["inoise_spectrum"], temp_c)
        if abs(nf_size - res["nf_noise_db"]) > 0.01:
            raise BenchError(f"the probed netlist gives {nf_size:.3f} dB, the noise bench {res['nf_noise_db']:.3f}")
        res.update(density=dens, transfer=z, coverage=coverage, onoise_v2hz=noise_total,
                   contribution={s: (sec_b if t.get("phase") == "b" else sec_a)[contribution_name(t)]
                                 for t, s in zip(taps + RESISTORS, srcs)})
        # 3. replay
        tc = 273.15 + temp_c
        gains = {s: math.sqrt(dens[s] / (4 * K_B * tc * R_PROBE)) for s in srcs}
        paths["replay"] = os.path.join(sdir, "cells_replay.spice")
        with open(paths["replay"], "w") as fh:
            fh.write(f"* generated by tools/nf_transient.py from {netlist}: fusmir_core with noise taps (replay)\n"
                     + core_with(net, taps, "replay", values=gains))
        runs.start("replay", replay_deck(held_text(header, paths["replay"], corner), hold, gains))
        folder, text = runs.result("replay")
        sec_r = noise_section(text, "replay")
        replayed = 0.0
        for t in taps + RESISTORS:
            name = replay_name(t, top=t["role"] in ("rs", "rl"))
            if sec_r.get(name) is None:
                raise BenchError(f"the replay printed no {name}")
            replayed += sec_r[name] ** 2
        res["replay_db"] = 10 * math.log10(replayed / noise_total)
        if abs(res["replay_db"]) > REPLAY_TOL_DB:
            raise BenchError(f"the sized sources replay {res['replay_db']:+.2f} dB from the .noise total")
        # 4. the transients (a) and (b)
        base = held_text(header, paths["tran"], corner)
        sig = {s: pwl_sigma(dens[s]) for s in srcs}
        res["sigma"] = sig
        only_rs = {s: (sig[s] if s in ("rrfp", "rrfn") else 0.0) for s in srcs}
        runs.start("b", tran_deck(base, srcs, sig, files, t_end))
        runs.start("a", tran_deck(base, srcs, only_rs, files, t_end))
        s0, rel0 = if_density(runs.result("floor")[0], SETTLE, t_end_floor, BAND)
        sb, relb = if_density(runs.result("b")[0], SETTLE, t_end, BAND)
        sa, rela = if_density(runs.result("a")[0], SETTLE, t_end, BAND)
        sbw, relbw = if_density(runs.done["b"][0], SETTLE, t_end, WIDE)
        saw, relaw = if_density(runs.done["a"][0], SETTLE, t_end, WIDE)
    finally:
        runs.stop()
    res.update(sa_v2hz=sa, sb_v2hz=sb, s0_v2hz=s0, rel_a=rela, rel_b=relb, rel_0=rel0, sa_wide_v2hz=saw,
               sb_wide_v2hz=sbw)
    res["floor_db"] = 10 * math.log10(s0 / sa) if s0 > 0 else -math.inf
    res["nf_tran_db"] = nf_from_ratio(sb / sa, temp_c)
    res["nf_tran_sigma_db"] = nf_sigma_db(sb / sa, rela, relb, temp_c)
    res["nf_tran_wide_db"] = nf_from_ratio(sbw / saw, temp_c)
    res["nf_tran_wide_sigma_db"] = nf_sigma_db(sbw / saw, relaw, relbw, temp_c)
    res["diff_db"] = res["nf_tran_db"] - res["nf_noise_db"]
    res["rolloff_db"] = {f"{f / 1e9:.1f}": pwl_rolloff_db(f) for f in (2.5e9, 7.3e9, 12.1e9)}
    ok = res["floor_db"] < -FLOOR_MIN_DB
    # --record takes result.json only: a run whose floor is not well below (a) leaves result.failed.json
    with open(os.path.join(sdir, "result.json" if ok else "result.failed.json"), "w") as fh:
        json.dump(res, fh, indent=1)
    for k in ("nf_noise_db", "nf_tran_db", "diff_db", "nf_tran_sigma_db", "nf_tran_wide_db", "replay_db",
              "floor_db"):
        print(f"{k} = {res[k]:.4g}")
    print(f"coverage_pct = {100 * res['coverage']:.4g}")
    for k in ("sa_v2hz", "sb_v2hz", "s0_v2hz"):
        print(f"{k} = {res[k]:.4g}")
    print(f"hold_hi_v = {res['hold_v'][0]:.5g}")
    print(f"hold_lo_v = {res['hold_v'][1]:.5g}")
    if not ok:
        raise BenchError(f"the transient's own floor is only {-res['floor_db']:.1f} dB below (a)")


# outputs
CONFIG_TEXT = """# Generated by tools/nf_transient.py --config: the scratch configuration of the transient-noise cross-check
# (outside CI; `make nf-check`). signoff/fusmir.toml plus one command bench on the four leaf blocks.
include = "signoff/fusmir.toml"

[[bench]]
name = "nf_transient"
command = "python3 tools/nf_transient.py{args}"
cell = ["fusmir_core", "fusmir_lobuf", "fusmir_pre", "fusmir_bias", "fusmir_ctrl"]
minutes = 60
"""


def shares(res):
    """Shares of the held phase-A .noise total (result.json's contribution and onoise_v2hz) by group: rs (the RF
    source resistors), pre (M7, M1), sw (the phase-A switches), post (M2, M2C, M8 and the filter's resistors)."""
    group = {"rrfp": "rs", "rrfn": "rs", "rifp": "post", "rifn": "post"}
    out = dict.fromkeys(("rs", "pre", "sw", "post"), 0.0)
    for src, c in res["contribution"].items():
        role = src.split("_")[0]
        if role == "sw" and not src.startswith("sw_a"):
            continue
        g = group.get(src) or {"m7": "pre", "m1": "pre", "sw": "sw", "m2": "post", "m2c": "post", "m8": "post"}[role]
        out[g] += c ** 2 / res["onoise_v2hz"]
    return out


def record(out, folders):
    rows = []
    for f in folders:
        path = os.path.join(f, "result.json")
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing: that run did not finish")
        with open(path) as fh:
            rows.append((f, json.load(fh)))
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise BenchError(f"git: {exc}") from None
    r0 = rows[0][1]
    buf = io.StringIO()
    c = ["# Generated by tools/nf_transient.py --record (make nf-check); do not edit.",
         f"# Written {datetime.date.today().isoformat()} at commit {commit}"
         + (" (the tree had uncommitted changes)" if dirty else "") + ".",
         "# Runs: " + "; ".join(f"{r['corner']}: {os.path.relpath(f, ROOT)}" for f, r in rows) + ".",
         "# nf_noise_db: the noise_figure row's bench (benches/noise.sp, .noise held in phase A) in that run.",
         "# nf_tran_db: transient, LO 2.4 GHz running, no RF tone; IF density with every source (b) over the two RF",
         "# source resistors alone (a), same seeds, normalised to 290 K as post.nf_db.",
         f"# Sources: {len(r0['sources'])} filesource PWLs, unit Gaussian draws of numpy's Generator, seed "
         f"[{r0['seed']}, index], step {r0['ts_s'] * 1e12:g} ps; PWL roll-off at 2.5 / 7.3 / 12.1 GHz "
         + " / ".join(f"{v:.3f}" for v in r0["rolloff_db"].values()) + " dB.",
         f"# Run: {r0['settle_s'] * 1e9:g} ns settling, then a window of {r0['window_s'] * 1e9:g} ns (bins of "
         f"{1e-6 / r0['window_s']:g} MHz); band {r0['band_hz'][0] / 1e6:g} to {r0['band_hz'][1] / 1e6:g} MHz, "
         f"{math.floor(r0['band_hz'][1] * r0['window_s'] + 1e-9) - math.ceil(r0['band_hz'][0] * r0['window_s'] - 1e-9) + 1}"
         " bins averaged "
         f"(Tukey {r0['taper']:g} on a quadratic detrend).",
         "# Per corner: sigma_db 1 sigma of nf_tran_db; wide_db the same over 40 to 160 MHz; replay_db the sized "
         "sources in .noise less its total;",
         "# floor_db the run with every source off less (a)."]
    c.append("# Held phase A, shares of the .noise total at 2.5 GHz (size run): source resistors / M7 and M1 (before "
             "the quad) / on switches / IF side (M2, M2C, M8, the filter's 50 ohm)")
    for f, r in rows:
        sh = shares(r)
        c.append(f"#   {r['corner']}: " + " / ".join(f"{100 * sh[g]:.1f} %" for g in ("rs", "pre", "sw", "post")))
    for f, r in rows:
        c.append(f"# {r['corner']}: diff {r['diff_db']:+.2f} dB, sigma_db {r['nf_tran_sigma_db']:.2f}, wide_db "
                 f"{r['nf_tran_wide_db']:.2f} (sigma {r['nf_tran_wide_sigma_db']:.2f}), replay_db {r['replay_db']:+.3f}, coverage "
                 f"{100 * r['coverage']:.1f} %, floor_db {r['floor_db']:.1f}")
    buf.write("\n".join(c) + "\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["corner", "nf_noise_db", "nf_tran_db"])
    for f, r in rows:
        w.writerow([r["corner"], f"{r['nf_noise_db']:.2f}", f"{r['nf_tran_db']:.2f}"])
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write(buf.getvalue())
    print(buf.getvalue(), end="")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--window-ns", type=float, default=WINDOW * 1e9)
    ap.add_argument("--floor-ns", type=float, default=FLOOR_WINDOW * 1e9)
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    ap.add_argument("--seed", type=int, default=SEED, help="the Generator's first seed word (a check of the draws)")
    ap.add_argument("--config", metavar="FILE")
    ap.add_argument("--record", nargs="+", metavar="PATH", help="OUT then the run folders")
    args = ap.parse_args(argv[1:])
    try:
        if args.config:
            extra = ""
            if args.window_ns != WINDOW * 1e9:
                extra += f" --window-ns {args.window_ns:g}"
            if args.floor_ns != FLOOR_WINDOW * 1e9:
                extra += f" --floor-ns {args.floor_ns:g}"
            if args.seed != SEED:
                extra += f" --seed {args.seed}"
            os.makedirs(os.path.dirname(os.path.abspath(args.config)), exist_ok=True)
            with open(args.config, "w") as fh:
                fh.write(CONFIG_TEXT.format(args=extra))
        elif args.record:
            if len(args.record) < 2:
                raise BenchError("--record OUT RUN_FOLDER..")
            record(args.record[0], args.record[1:])
        else:
            bench(args)
    except (BenchError, model.BenchError, post.PostError) as exc:
        sys.exit(f"nf_transient.py: {exc}")


if __name__ == "__main__":
    main(sys.argv)
