#!/usr/bin/env python3
"""tools/datasheet.py: doc/datasheet.md and its curves (doc/ds_*.png) from signoff's figures and the recorded sweeps

use:
    python3 tools/datasheet.py [--run build/signoff/fusmir] [--core build/signoff/core]
                                 [--iref build/datasheet/iref] [--records doc/records] [--out doc]
reads, each named in the output with the run that made it:
  --run      the sign-off run of signoff/fusmir.toml (make test or make corners): spec/values.csv (every row at
             every corner), report.json (verdict, inputs' hashes), and for the curves the wake and s11 run
             folders (spec/wake/CORNER/wake_if.txt, spec/s11/CORNER/s11a_curve.txt and s11b_curve.txt)
  --core     the run of signoff/core.toml (row core_gain_lf)
  --iref     `signoff sim signoff/fusmir.toml gain idd --corner tt --at iref=45e-6,55e-6` (the IREF table)
  --records  the recorded sweeps (doc/records/*.csv, each naming its generator and run): the band sweep, the
             model's records, the transient-noise cross-check
  also       doc/datasheet.in.md (the prose, with @@NAME@@ slots this fills), signoff/pending (the open items),
             model/params.svh (the model's parameters); doc/core.png is not redrawn (make layout-png)
exits:   non-zero on any input missing: the datasheet is never written from part of its inputs
flags:   in the output's header, a run whose report.json input hashes differ from the tree's files
"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LOCKED = "signoff/fusmir.limits.toml"
PROJECT = "signoff/fusmir.toml"


class SheetError(Exception):
    pass


def short(notes):
    """A record's first comment line up to its first semicolon: what generated it, from what."""
    return notes[0].split(";")[0] if notes else "no header"


def need(path):
    full = os.path.join(ROOT, path) if not os.path.isabs(path) else path
    if not os.path.exists(full):
        raise SheetError(f"{path} is missing")
    return full


def rel(path):
    return os.path.relpath(path, ROOT)


def git(*args):
    res = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        raise SheetError(f"git {' '.join(args)} failed ({res.returncode}): {res.stderr.strip()}")
    return res.stdout.strip()


def read_values(folder):
    """{(row, where): (value, unit, netlist)} from a signoff values.csv."""
    path = need(os.path.join(folder, "spec", "values.csv"))
    out = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            try:
                out[(r["row"], r["where"])] = (float(r["value"]), r["unit"], r["netlist"])
            except (KeyError, ValueError) as exc:
                raise SheetError(f"{rel(path)}: unreadable line {r}: {exc}") from None
    if not out:
        raise SheetError(f"{rel(path)} holds no figure")
    return out


def read_records(path):
    """A record CSV: '#' lines (its header: generator and run) and a table. Returns (comments, rows)."""
    full = need(path)
    with open(full) as fh:
        lines = fh.read().splitlines()
    notes = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln and not ln.startswith("#")]
    rows = list(csv.DictReader(body))
    if not rows:
        raise SheetError(f"{path} holds no rows")
    return notes, rows


def spec_rows():
    """Every [[spec]] row of the locked limits and the project's configuration, in order, with its source."""
    rows = []
    for path, source in ((LOCKED, "specification"), (PROJECT, "project")):
        with open(need(path), "rb") as fh:
            data = tomllib.load(fh)
        for r in data.get("spec", []):
            r = dict(r)
            r["source"] = source
            rows.append(r)
    return rows


def limit_text(r):
    u = f" {r['unit']}" if r.get("unit") else ""
    if "min" in r and "max" in r:
        return f"{r['min']:g} to {r['max']:g}{u}"
    if "min" in r:
        return f">= {r['min']:g}{u}"
    return f"<= {r['max']:g}{u}"


def meets(r, v):
    return ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])


def inputs_status(report):
    """Compare report.json's input hashes with the tree's sources: the files that differ. Built files (build/) are
    left out: they are made again from the sources by each run."""
    changed = []
    for path, digest in report.get("inputs", {}).items():
        if path.startswith("build/"):
            continue
        full = os.path.join(ROOT, path)
        if not os.path.exists(full):
            changed.append(path + " (missing)")
            continue
        with open(full, "rb") as fh:
            if hashlib.sha256(fh.read()).hexdigest() != digest:
                changed.append(path)
    return changed


# plots
def plt():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise SheetError("matplotlib is missing (python3 -m pip install matplotlib): the curves need it") from None
    return pyplot


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=100)
    plt().close(fig)
    return rel(path)


def wake_curve(run, out):
    """IF gain in 10 ns windows from EN (post.py's wake windows), the four corners, from the run's wake decks."""
    p = plt()
    fig, ax = p.subplots(figsize=(7, 4.2))
    t_wake = {}
    for c in CORNERS:
        folder = os.path.join(run, "spec", "wake", c)
        t, v = post.load("wake_if.txt", folder=folder)
        starts = np.arange(post.T_EN_WAKE, t[-1] - post.WAKE_WINDOW + 1e-12, post.WAKE_WINDOW)
        g = [post.pcg_db(max(post.tone(t, v, 100e6, s, s + post.WAKE_WINDOW), 1e-12), post.VRF_GAIN) for s in starts]
        ax.plot((starts + post.WAKE_WINDOW - post.T_EN_WAKE) * 1e9, g, marker=".", label=c)
        t_wake[c] = post.wake_time(t, v)["t_wake_ns"]
    ax.axvline(300, color="k", ls="--", lw=0.8)
    ax.text(302, ax.get_ylim()[0] + 1, "300 ns limit", fontsize=8)
    ax.set_xlabel("time from EN rising, ns (end of each 10 ns window)")
    ax.set_ylabel("power conversion gain, dB")
    ax.set_title("Wake: IF gain in 10 ns windows (2.5 GHz RF, 2.4 GHz LO)")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    return save(fig, out, "ds_wake.png"), t_wake


def s11_curve(run, out):
    """S11 against frequency, worse held phase, the four corners (the s11 deck's two curve files)."""
    p = plt()
    fig, ax = p.subplots(figsize=(7, 4.2))
    for c in CORNERS:
        curves = []
        for ph in "ab":
            path = need(os.path.join(run, "spec", "s11", c, f"s11{ph}_curve.txt"))
            d = np.atleast_2d(np.loadtxt(path))
            if d.shape[0] < 10 or d.shape[1] < 2:
                raise SheetError(f"{rel(path)}: too few points or columns")
            curves.append(d)
        f = curves[0][:, 0]
        if not np.allclose(f, curves[1][:, 0]):
            raise SheetError(f"the two phases' S11 curves at {c} are on different frequencies")
        ax.plot(f / 1e9, np.maximum(curves[0][:, -1], curves[1][:, -1]), label=c)
    ax.axhline(-8, color="k", ls="--", lw=0.8)
    ax.set_xlabel("RF frequency, GHz")
    ax.set_ylabel("differential S11 (worse held phase), dB")
    ax.set_title("Input return loss, extracted core")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    return save(fig, out, "ds_s11.png")


def iip3_curve(rows, points, out):
    """The model's IIP3 against input level (record), with the transistors' IIP3 at -20 dBm a tone (row iip3)."""
    p = plt()
    fig, ax = p.subplots(figsize=(7, 4.2))
    for c in CORNERS:
        sel = [r for r in rows if r["corner"] == c]
        if not sel:
            raise SheetError(f"the model's IIP3 record has no rows for {c}")
        line, = ax.plot([float(r["pin_dbm_per_tone"]) for r in sel], [float(r["model_iip3_dbm"]) for r in sel],
                        marker=".", label=f"{c}: model")
        ax.plot([-20], [points[c]], marker="x", ms=9, color=line.get_color(), ls="none",
                label=f"{c}: transistors (iip3 row)")
    ax.axhline(-3, color="k", ls="--", lw=0.8)
    ax.set_xlabel("available RF power a tone, dBm (tones at 2.50 and 2.51 GHz, LO 2.4 GHz)")
    ax.set_ylabel("IIP3, dBm")
    ax.set_title("IIP3 against input level: model, with the transistors' point at -20 dBm")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    return save(fig, out, "ds_iip3.png")


# sections
def rows_table(spec, vals, core_vals, run_name):
    lines = ["| row | limit | level | " + " | ".join(CORNERS) + " | result |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    misses = []
    for r in spec:
        name = r["name"]
        cells, level, ok, any_v = [], None, True, False
        for c in CORNERS:
            key = next((k for k in vals if k[0] == name and (k[1] == c or k[1].startswith(c + " "))), None)
            if key is None:
                cells.append("")
                continue
            v, unit, netlist = vals[key]
            any_v = True
            level = netlist
            good = meets(r, v)
            ok = ok and good
            cells.append(f"{v:.4g}" + ("" if good else " (miss)"))
        if r.get("statistic"):
            # signoff stores a statistic's band (mean - 3 sigma, mean + 3 sigma): the row judges its far edge
            cells = [""] * len(CORNERS)
            for i, c in enumerate(CORNERS):
                ws = [v for (n, w), (v, u, nl) in vals.items() if n == name and w.startswith(c + " ")]
                if ws:
                    worst = max(ws) if "max" in r else min(ws)
                    good = meets(r, worst)
                    ok = ok and good
                    cells[i] = f"{worst:.4g} ({r['statistic']})" + ("" if good else " (miss)")
        if name in ("lo_if_leakage", "if_dc_diff"):
            cells = [""] * len(CORNERS)
            ws = [v for (n, w), (v, u, nl) in vals.items() if n == name]
            if ws:
                worst = max(ws) if "max" in r else min(ws)
                ok = all(meets(r, v) for v in ws)
                cells[0] = f"{worst:.4g} worst of {len(ws)}" + ("" if ok else " (miss)")
                any_v = True
        if not any_v:
            misses.append(name)
            result = "not in the run"
        elif r.get("stretch"):
            result = "stretch: met" if ok else "stretch: missed"
        elif r.get("out_of_reach"):
            result = "met" if ok else "missed, out of reach (three attempts)"
        else:
            result = "met" if ok else "missed"
        lvl = {"schematic": "core extracted" if name != "model_gain_match" else "model vs core extracted",
               "configured": "RTL in Icarus" if name.startswith("logic_bench") or name == "logic_reset"
               else "routed logic (flow)"}.get(level, level or "")
        if r.get("samples"):
            lvl += f", {r['samples']} mismatch samples"
        src = "" if r["source"] == "specification" else " (project)"
        lines.append(f"| {name}{src} | {limit_text(r)} | {lvl} | " + " | ".join(cells) + f" | {result} |")
    core = {w: v for (n, w), (v, u, nl) in core_vals.items() if n == "core_gain_lf"}
    if set(core) != set(CORNERS):
        raise SheetError(f"the core's run lacks core_gain_lf at some corner: {sorted(core)}")
    with open(need("signoff/core.toml"), "rb") as fh:
        lf = [r for r in tomllib.load(fh).get("spec", []) if r.get("name") == "core_gain_lf"]
    if len(lf) != 1 or "min" not in lf[0]:
        raise SheetError("signoff/core.toml holds no row core_gain_lf with a min")
    lf_min = float(lf[0]["min"])
    ok = all(core[c] >= lf_min for c in CORNERS)
    lines.append(f"| core_gain_lf (project, signoff/core.toml) | >= {lf_min:g} dB | the core alone, extracted | "
                 + " | ".join(f"{core[c]:.4g}" for c in CORNERS) + f" | {'met' if ok else 'missed'} |")
    text = "\n".join(lines)
    text += (f"\n\nFigures from {run_name}. \"core extracted\": signoff's extraction of the drawn core "
             "(capacitance only, fingers merged) with the LO buffer, bias and the control logic's routed "
             "standard cells around it; signoff labels these rows \"schematic\" because the other blocks have no "
             "layout. Rows marked (project) are the project's own, beside the specification's; a stretch row gates "
             "nothing. Where a row names fewer corners, the others are empty.")
    return text, misses


def pending_text():
    with open(need("signoff/pending")) as fh:
        rows = [ln for ln in fh.read().splitlines() if ln.strip() and not ln.startswith("#")]
    out = ["Every item not met, from signoff/pending (CI prints it), with its best figure and reason:", ""]
    for ln in rows:
        key, _, why = ln.partition(" ")
        out.append(f"- **{key}**: {why.strip()}")
    return "\n".join(out)


def params_table():
    """model/params.svh as a table: the LO nodes, then each entry at each corner."""
    path = need("model/params.svh")
    with open(path) as fh:
        text = fh.read()
    head = [ln[2:].strip() for ln in text.splitlines() if ln.startswith("//")][:1]
    lines = ["| entry | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for m in re.finditer(r"^localparam real (\w+)\s*=\s*(.*);\s*$", text, re.M):
        vals = dict(re.findall(r'CORNER == "(\w+)" \? ([-+0-9.eE]+)', m.group(2)))
        if not vals:
            try:
                vals = {c: m.group(2).strip() for c in CORNERS} if float(m.group(2)) else {}
            except ValueError:
                raise SheetError(f"model/params.svh: cannot read {m.group(1)}") from None
        if set(vals) != set(CORNERS):
            raise SheetError(f"model/params.svh: {m.group(1)} lacks a corner")
        lines.append(f"| {m.group(1)} | " + " | ".join(f"{float(vals[c]):.4g}" for c in CORNERS) + " |")
    if len(lines) == 2:
        raise SheetError("model/params.svh holds no entry")
    return "\n".join(lines), (head[0] if head else "")


MODEL_GOAL_DB = 0.5   # the model against the transistors over the band and behind 500 ohm


def model_band_text(mb):
    """The model's gain less the long band sweep's transistor gain, every point and corner (record)."""
    pts = sorted({float(r["rf_ghz"]) for r in mb})
    if not pts:
        raise SheetError("the model's band record holds no point")
    lines = ["| RF, GHz | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    worst, over = 0.0, 0
    for f in pts:
        cells = []
        for c in CORNERS:
            e = [float(r["error_db"]) for r in mb if r["corner"] == c and abs(float(r["rf_ghz"]) - f) < 1e-6]
            if len(e) != 1:
                raise SheetError(f"the model's band record has {len(e)} points at {f} GHz for {c}")
            worst = max(worst, abs(e[0]))
            over += abs(e[0]) > MODEL_GOAL_DB
            cells.append(f"{e[0]:+.2f}")
        lines.append(f"| {f:.2f} | " + " | ".join(cells) + " |")
    lines += ["", f"Largest error {worst:.2f} dB; {over} of {len(pts) * len(CORNERS)} points over the "
              f"{MODEL_GOAL_DB:g} dB goal."]
    return "\n".join(lines) + "\n\n"


def model_source_text(ms):
    """The 500 ohm a side check, model less transistors (record)."""
    lines = ["| corner | gain error, dB | IM3 error, dB |", "|---|---|---|"]
    for c in CORNERS:
        r = [x for x in ms if x["corner"] == c]
        if len(r) != 1:
            raise SheetError(f"the model's 500 ohm record has {len(r)} rows for {c}")
        lines.append(f"| {c} | {float(r[0]['gain_error_db']):+.2f} | {float(r[0]['im3_error_db']):+.2f} |")
    return "\n".join(lines) + "\n\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/signoff/fusmir")
    ap.add_argument("--core", default="build/signoff/core")
    ap.add_argument("--iref", default="build/datasheet/iref")
    ap.add_argument("--records", default="doc/records")
    ap.add_argument("--out", default="doc")
    a = ap.parse_args()
    run, out = os.path.join(ROOT, a.run), os.path.join(ROOT, a.out)

    with open(need(os.path.join(a.run, "report.json"))) as fh:
        report = json.load(fh)
    vals = read_values(a.run)
    core_vals = read_values(a.core)
    iref_vals = read_values(a.iref)
    changed = inputs_status(report)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    run_name = (f"the sign-off run in {a.run} (signoff/fusmir.toml, verdict SIGNOFF {report.get('verdict')}, "
                f"source inputs {'as in this tree' if not changed else 'differing from this tree in ' + ', '.join(changed)})")

    slots = {}
    slots["GENERATED"] = (
        f"Generated by tools/datasheet.py (`make datasheet`) on {datetime.date.today()} from commit {commit}"
        f"{' with uncommitted changes' if dirty else ''}: do not edit; the prose is doc/datasheet.in.md. "
        f"Figures: {run_name}; the core's run in {a.core}; the IREF runs in {a.iref}; the recorded sweeps in "
        f"{a.records} (each names its own run).")
    if changed:
        slots["GENERATED"] += " **The sign-off run's inputs differ from this tree: rerun `make test`.**"

    def at(row, corner):
        # a row with its own supply or parameters is stored as "CORNER vdd=... iref=..."
        key = (row, corner) if (row, corner) in vals else next(
            (k for k in vals if k[0] == row and k[1].startswith(corner + " ")), None)
        if key is None:
            raise SheetError(f"{row} at {corner} is not in {a.run}/spec/values.csv")
        return vals[key][0]

    slots["IDD"] = f"{at('supply_current', 'tt'):.2f}"
    slots["IPD"] = f"{at('powerdown_current', 'ff_hot'):.2f}"
    slots["IREF_ABSENT"] = f"{at('gate_peak_iref_absent', 'ss_cold'):.3f}"
    slots["IF_EDGE"] = f"{max(at('if_edge_current', c) for c in CORNERS):.2f}"
    # ron_ohm from the gate bench's log of the same run
    rons = []
    for c in CORNERS:
        log = need(os.path.join(a.run, "spec", "gate_peak", c, "run.log"))
        with open(log) as fh:
            m = re.findall(r"^\s*ron_ohm\s*=\s*([-+0-9.eE]+)", fh.read(), re.M)
        if not m:
            raise SheetError(f"{rel(log)} prints no ron_ohm")
        rons.append(f"{float(m[-1]):.0f}")
    slots["RON"] = " / ".join(rons)

    with open(need("README.md")) as fh:
        readme = fh.read()
    m = re.search(r"```\n(.*?)```", readme, re.S)
    if not m:
        raise SheetError("README.md holds no block diagram")
    slots["DIAGRAM"] = m.group(1).rstrip("\n")

    with open(need(LOCKED), "rb") as fh:
        locked = tomllib.load(fh)
    cl = ["| corner | process | supply, V | temperature, C | resistors, capacitors, bipolars |", "|---|---|---|---|---|"]
    for c in locked["corner"]:
        cl.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} |")
    slots["CORNERS"] = "\n".join(cl)

    spec = spec_rows()
    slots["ROWS"], missing = rows_table(spec, vals, core_vals, run_name)

    # curves
    curves = []
    band_notes, band = read_records(os.path.join(a.records, "band.csv"))
    spreads = {c: max(float(r[c]) for r in band) - min(float(r[c]) for r in band) for c in CORNERS}
    lows = {c: min(float(r[c]) for r in band) for c in CORNERS}
    curves.append("**Gain against RF frequency** (0.5 to 4.0 GHz, 15 points, every corner, extracted core; the table "
                  "is doc/band.md; record: " + "; ".join(band_notes) + "): lowest "
                  + ", ".join(f"{c} {lows[c]:.2f} dB" for c in CORNERS) + "; spread over the 15 points "
                  + ", ".join(f"{c} {spreads[c]:.2f} dB" for c in CORNERS)
                  + ".\n\n![gain against RF frequency](band.png)")
    iip3_notes, iip3_rows = read_records(os.path.join(a.records, "model", "iip3_level.csv"))
    points = {c: at("iip3", c) for c in CORNERS}
    png = iip3_curve(iip3_rows, points, out)
    curves.append("**IIP3**: the transistors' IIP3 at -20 dBm a tone (row iip3): "
                  + ", ".join(f"{c} {points[c]:.2f} dBm" for c in CORNERS)
                  + f"; the lines are the model's IIP3 against level (record: {short(iip3_notes)})."
                  f"\n\n![IIP3]({os.path.relpath(png, a.out)})")
    png = s11_curve(run, out)
    curves.append(f"**S11 against frequency** (AC analysis, the quad held in each LO phase, worse phase; from the "
                  f"s11 runs of {a.run}):\n\n![S11]({os.path.relpath(png, a.out)})")
    png, t_wake = wake_curve(run, out)
    curves.append(f"**Wake envelope** (EN rising with LO and RF running; from the wake runs of {a.run}; wake time "
                  + ", ".join(f"{c} {t_wake[c]:.0f} ns" for c in CORNERS)
                  + f"):\n\n![wake]({os.path.relpath(png, a.out)})")
    curves.append("**The drawn core** (layout/core.tcl; doc/core.png by `make layout-png`):\n\n![core](core.png)")
    slots["CURVES"] = "\n\n".join(curves)

    # iref
    il = ["| IREF, uA | conversion gain at tt, dB | supply current at tt, mA |", "|---|---|---|"]
    for ua in (45, 50, 55):
        if ua == 50:
            g, i = at("conversion_gain", "tt"), at("supply_current", "tt")
        else:
            tag = f"tt iref={ua * 1e-6:g}"
            keyg = ("conversion_gain", tag) if ("conversion_gain", tag) in iref_vals else None
            keyi = ("supply_current", tag) if ("supply_current", tag) in iref_vals else None
            if keyg is None or keyi is None:
                raise SheetError(f"{a.iref}: no gain or supply figure at IREF {ua} uA ({sorted(iref_vals)})")
            g, i = iref_vals[keyg][0], iref_vals[keyi][0]
        il.append(f"| {ua} | {g:.2f} | {i:.2f} |")
    slots["IREF"] = "\n".join(il) + (f"\n\nRuns: {a.iref} (`signoff sim signoff/fusmir.toml gain idd --corner tt "
                                     f"--at iref=45e-6,55e-6`, extracted core) and, at 50 uA, {a.run}.")

    # noise
    nf = {c: at("noise_figure", c) for c in CORNERS}
    tn_notes, tn = read_records(os.path.join(a.records, "nf_transient.csv"))
    nl = [("The DSB noise figure at 2.5 GHz (stretch row noise_figure, limit 12 dB) is an **estimate** from an AC "
           "noise analysis (.noise) with the quad held in one LO phase at its running levels, normalised to 290 K: "
           + ", ".join(f"{c} {nf[c]:.1f} dB" for c in CORNERS) + f" ({a.run}). Held in one phase, the analysis "
           "cannot see noise from the LO's harmonics folding to the IF; at the slow corners the quad also "
           "underlaps and the mixer partly samples. A transient run with seeded noise sources sized from the "
           f".noise run cross-checks it once, outside CI (record {a.records}/nf_transient.csv: {'; '.join(tn_notes)}):"), "",
          "| corner | .noise estimate, dB | transient cross-check, dB | difference, dB |", "|---|---|---|---|"]
    for r in tn:
        nl.append(f"| {r['corner']} | {float(r['nf_noise_db']):.2f} | {float(r['nf_tran_db']):.2f} | "
                  f"{float(r['nf_tran_db']) - float(r['nf_noise_db']):+.2f} |")
    slots["NOISE"] = "\n".join(nl)

    # model
    ptab, phead = params_table()
    mb_notes, mb = read_records(os.path.join(a.records, "model", "band.csv"))
    mw_notes, mw = read_records(os.path.join(a.records, "model", "wake_en.csv"))
    ms_notes, ms = read_records(os.path.join(a.records, "model", "source_500.csv"))
    gm = {c: at("model_gain_match", c) for c in CORNERS}
    slots["MODEL"] = (
        "model/fusmir.sv is a real-number SystemVerilog mixer: at four LO nodes across the band, the conversion "
        "gain, a third-order term and the input admittance while the quad switches, interpolated at the model's "
        "own LO frequency; the input diodes' share of that admittance (KD), which sets the third-order term behind "
        "a high-impedance source; the output pole; the wake delay, with the control logic's RTL inside. `make model` fits the table at each corner (tools/model.py --fit: the extracted transistors "
        "at each node, then the model itself in Icarus until it reads their gain and IM3). Row model_gain_match "
        "runs the table that ships at 2.5 GHz RF and 2.4 GHz LO, between two nodes, against the gain deck, model "
        "less transistors: " + ", ".join(f"{c} {gm[c]:+.2f} dB" for c in CORNERS) + f" ({a.run}).\n\n"
        f"Table ({phead}):\n\n{ptab}\n\n"
        f"Against the long band sweep (doc/band.md), model less transistors ({a.records}/model/band.csv: "
        f"{short(mb_notes)}):\n\n" + model_band_text(mb)
        + f"Behind 500 ohm a side at 0.9 GHz LO (KD is fitted on the IM3 at 2.4 GHz LO), model less transistors "
          f"({a.records}/model/source_500.csv: {short(ms_notes)}):\n\n" + model_source_text(ms)
        + "Other records, outside CI:\n\n"
        + f"- wake against EN timing (EN falling and rising again during the one-shot): {a.records}/model/wake_en.csv "
          f"({short(mw_notes)})\n"
        + f"- IIP3 against input level: {a.records}/model/iip3_level.csv ({short(iip3_notes)}); the transistors' "
          "point is the iip3 bench's, at -20 dBm a tone")

    # logic
    slots["LOGIC"] = (
        "rtl/fusmir_ctrl.sv: ENB = not EN (power-down, the reset state), PRE = EN and not ENDLY (the precharge pulse "
        "until the bias block's one-shot ends). Rows: logic_bench (failures of the self-checking bench around the "
        f"model) {at('logic_bench', 'tt'):g}, logic_reset (unknown outputs after reset) {at('logic_reset', 'tt'):g}, "
        f"logic_slack (worst setup or hold slack at the slow and fast corners, 5 % derate) "
        f"{at('logic_slack', 'tt'):.3f} ns, logic_violations {at('logic_violations', 'tt'):g} ({a.run}). The flow is "
        "the kit's stock OpenROAD flow (flow/); its routed netlist, as the kit's standard cells in SPICE, is the "
        "fusmir_ctrl that every transistor bench simulates.")
    slots["PENDING"] = pending_text()
    if missing:
        slots["PENDING"] += "\n\nRows with no figure in the run: " + ", ".join(missing) + "."

    with open(need("doc/datasheet.in.md")) as fh:
        text = fh.read()
    for k, v in slots.items():
        text = text.replace(f"@@{k}@@", v)
    left = re.findall(r"@@\w+@@", text)
    if left:
        raise SheetError(f"slots not filled: {left}")
    with open(os.path.join(out, "datasheet.md"), "w") as fh:
        fh.write(text)
    print(f"datasheet.py: wrote {rel(os.path.join(out, 'datasheet.md'))} from {a.run}, {a.core}, {a.iref}, "
          f"{a.records}")


if __name__ == "__main__":
    try:
        main()
    except (SheetError, post.PostError, OSError, KeyError, ValueError) as exc:
        sys.exit(f"datasheet.py: {exc}")
