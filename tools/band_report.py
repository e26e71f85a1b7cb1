#!/usr/bin/env python3
"""tools/band_report.py: the record of the long band sweep (make band)

use:
    python3 tools/band_report.py RUN/spec/values.csv ... [--md doc/band.md] [--png doc/band.png]
    one path a run (a corner): the values.csv that `signoff sim CONFIG band_sweep --corner C --out RUN` writes
writes:  doc/band.md (gain against RF frequency, one column a corner), doc/band.png (the same as a plot) and,
         when every run gave its figures, doc/records/band.csv
marks:   the locked rows' limits: conversion_gain (>= 3 dB, judged at 2.5 GHz) at every point, band_spread
         (<= 3 dB, judged over 0.5, 2.5 and 4.0 GHz) against the spread over all 15 points; a point or spread
         past its limit is a result, marked in the record, not a failure of the script
exits:   non-zero when a run's values.csv is missing, unreadable or short of a figure; that run is recorded as
         failed, naming its folder and logs, and the record is written all the same
needs:   matplotlib (pip), which make band checks before its runs
"""
import argparse
import csv
import glob
import math
import os
import subprocess
import sys

SWEEP_MHZ = tuple(range(500, 4001, 250))      # benches/band_sweep.sp's RF points (tools/post.py SWEEP_MHZ)
POINTS = [f"g_{mhz:04d}_db" for mhz in SWEEP_MHZ]
# the rows of signoff/band.toml that carry the figures into values.csv
ROWS = {f"sweep_gain_{mhz:04d}": p for mhz, p in zip(SWEEP_MHZ, POINTS)}
ROWS["sweep_spread"] = "spread_db"
GAIN_MIN_DB = 3.0      # locked row conversion_gain: >= 3 dB
SPREAD_MAX_DB = 3.0    # locked row band_spread: <= 3 dB
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUTS = ("doc/band.md", "doc/band.png", "doc/records/band.csv")


class Run:
    """One corner's run: its folder, its corner and netlist as values.csv gives them, its figures, or why not."""

    def __init__(self, path):
        self.path = path
        self.folder = os.path.dirname(os.path.dirname(os.path.abspath(path))) \
            if os.path.basename(os.path.dirname(os.path.abspath(path))) == "spec" else os.path.dirname(path)
        self.folder = os.path.relpath(self.folder, ROOT)
        self.corner = os.path.basename(self.folder)    # until values.csv names it
        self.netlist = ""
        self.figures = {}
        self.error = ""
        self.read()
        self.cells = self.read_cells()

    def read(self):
        if not os.path.exists(self.path):
            self.error = f"{os.path.relpath(self.path, ROOT)} is missing: the run did not finish"
            return
        corners, netlists = set(), set()
        try:
            with open(self.path, newline="") as fh:
                for row in csv.DictReader(fh):
                    name = ROWS.get((row.get("row") or "").strip())
                    if name is None:
                        continue
                    if name in self.figures:
                        raise ValueError(f"{name} is there twice")
                    value = float(row["value"])
                    if not math.isfinite(value):
                        raise ValueError(f"{name} is {row['value']}")
                    self.figures[name] = value
                    corners.add((row.get("where") or "").strip())
                    netlists.add((row.get("netlist") or "").strip())
        except (OSError, KeyError, ValueError, csv.Error) as exc:
            self.error = f"{os.path.relpath(self.path, ROOT)} is unreadable: {exc}"
            self.figures = {}
            return
        if len(corners) > 1:
            self.error = f"{os.path.relpath(self.path, ROOT)} holds more than one corner: {sorted(corners)}"
            self.figures = {}
            return
        if corners and next(iter(corners)):
            self.corner = next(iter(corners))
        self.netlist = ", ".join(sorted(n for n in netlists if n))
        missing = [n for n in POINTS + ["spread_db"] if n not in self.figures]
        if missing:
            self.error = (f"{os.path.relpath(self.path, ROOT)} lacks {len(missing)} of {len(POINTS) + 1} figures "
                          f"({', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''}): the sweep failed")
            self.figures = {}
            return
        # the spread row must be the gain rows' largest less smallest (values.csv keeps 6 digits)
        if abs(self.spread() - (max(self.gains()) - min(self.gains()))) > 2e-4:
            self.error = (f"{os.path.relpath(self.path, ROOT)}: the spread row ({self.spread():.4f} dB) is not the "
                          f"gain rows' largest less smallest ({max(self.gains()) - min(self.gains()):.4f} dB)")
            self.figures = {}

    def read_cells(self):
        """Which cells the run simulated extracted and which as schematics, from the header of the cells file
        signoff wrote for it (RUN/spec/band_sweep/CORNER/cells.spice: '* NAME, extracted by ...' or '* NAME')."""
        files = glob.glob(os.path.join(ROOT, self.folder, "spec", "band_sweep", "*", "cells.spice"))
        if len(files) != 1:
            return {}
        cells = {}
        with open(files[0]) as fh:
            for line in fh:
                words = line[1:].split() if line.startswith("*") else []
                if words and words[0].startswith("fusmir_"):
                    name = words[0].rstrip(",")
                    if "extracted" in words:
                        cells[name] = "extracted"
                    else:
                        cells.setdefault(name, "schematic")
        return cells

    def logs(self):
        """The logs that say why a run failed: signoff's own (RUN.log, as `make band` tees it), ngspice's and the
        post script's (RUN/spec/band_sweep/CORNER/run.log, post.log), those that exist."""
        found = [self.folder + ".log"] if os.path.exists(os.path.join(ROOT, self.folder + ".log")) else []
        for name in ("run.log", "post.log"):
            found += sorted(os.path.relpath(f, ROOT) for f in
                            glob.glob(os.path.join(ROOT, self.folder, "spec", "band_sweep", "*", name)))
        return found

    def core(self):
        """How the run simulated the core: 'extracted', 'schematic' or 'unknown'."""
        return self.cells.get("fusmir_core", "unknown")

    def cells_text(self):
        if not self.cells:
            return "not found (no cells.spice in the run)"
        kinds = {}
        for name, kind in self.cells.items():
            kinds.setdefault(kind, []).append(name)
        return "; ".join(f"{', '.join(names)} {kind}" for kind, names in sorted(kinds.items()))

    @property
    def ok(self):
        return not self.error

    def gains(self):
        return [self.figures[n] for n in POINTS]

    def spread(self):
        return self.figures["spread_db"]


def git(*args):
    res = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        sys.exit(f"band_report.py: git {' '.join(args)} failed: {res.stderr.strip()}")
    return res.stdout


def tree_state():
    """The commit and whether the tree differs from it (the record's own outputs left out)."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()
               if line[3:] not in OUTPUTS]
    return commit, changed


def cell(g):
    return f"**{g:.2f}** (under {GAIN_MIN_DB:g})" if g < GAIN_MIN_DB else f"{g:.2f}"


def write_md(runs, path, png, commit, changed, argv):
    ok = [r for r in runs if r.ok]
    clean = "clean" if not changed else f"not clean: {len(changed)} files differ from it"
    lines = [
        f"Generated by tools/band_report.py from the runs {', '.join(r.folder for r in runs)} "
        f"(bench band_sweep, one corner a run); do not edit.",
        "",
        "# fusmir: the long band sweep",
        "",
        f"`{' '.join(argv)}`, at commit {commit}; the tree was {clean} when this record was written "
        f"(this record's own files left out).",
        "",
        "Conversion gain (power, P(IF into 100 ohm) over the available RF power, dB) at 15 RF points from 0.50 to "
        "4.00 GHz, 0.25 GHz apart, LO = RF - 100 MHz, 100 MHz IF, -30 dBm available, 200 ns transient, the IF "
        "tone from a single-bin DFT over 100 to 200 ns (benches/band_sweep.sp, tools/post.py band_sweep): the "
        "band bench's conditions at five times as many points. Marked in bold: a gain under 3 dB (the limit of "
        "the locked row conversion_gain, which judges 2.5 GHz) and a spread over 3 dB (the limit of the locked "
        "row band_spread, which judges 0.5, 2.5 and 4.0 GHz; here over all 15 points).",
        "",
        "| RF, GHz | LO, GHz | " + " | ".join(r.corner for r in runs) + " |",
        "|---|---|" + "---|" * len(runs),
    ]
    for i, mhz in enumerate(SWEEP_MHZ):
        cells = [cell(r.gains()[i]) if r.ok else "failed" for r in runs]
        lines.append(f"| {mhz / 1e3:.2f} | {(mhz - 100) / 1e3:.2f} | " + " | ".join(cells) + " |")
    spreads = []
    for r in runs:
        if not r.ok:
            spreads.append("failed")
        elif r.spread() > SPREAD_MAX_DB:
            spreads.append(f"**{r.spread():.2f}** (over {SPREAD_MAX_DB:g})")
        else:
            spreads.append(f"{r.spread():.2f}")
    lines.append(f"| spread, dB (<= {SPREAD_MAX_DB:g}) | | " + " | ".join(spreads) + " |")
    lows = [f"{min(r.gains()):.2f} at {SWEEP_MHZ[r.gains().index(min(r.gains()))] / 1e3:.2f}" if r.ok else "failed"
            for r in runs]
    highs = [f"{max(r.gains()):.2f} at {SWEEP_MHZ[r.gains().index(max(r.gains()))] / 1e3:.2f}" if r.ok else "failed"
             for r in runs]
    lines.append("| lowest, dB at GHz | | " + " | ".join(lows) + " |")
    lines.append("| highest, dB at GHz | | " + " | ".join(highs) + " |")
    under = sum(g < GAIN_MIN_DB for r in ok for g in r.gains())
    over = sum(r.spread() > SPREAD_MAX_DB for r in ok)
    lines += [
        "",
        f"Points under {GAIN_MIN_DB:g} dB: {under} of {len(SWEEP_MHZ) * len(ok)}; spreads over {SPREAD_MAX_DB:g} dB: "
        f"{over} of {len(ok)}; runs failed: {len(runs) - len(ok)} of {len(runs)}.",
        "",
        "## Runs",
        "",
        "Netlists as each run's cells file (RUN/spec/band_sweep/CORNER/cells.spice) gives them; signoff's label in "
        "values.csv says \"schematic\" while any cell is one.",
        "",
        "| corner | run folder | cells simulated | signoff's label | result |",
        "|---|---|---|---|---|",
    ]
    for r in runs:
        result = "15 points and the spread" if r.ok else \
            f"**failed**: {r.error}; logs: {', '.join(r.logs()) or 'none found'}"
        lines.append(f"| {r.corner} | {r.folder} | {r.cells_text()} | {r.netlist or 'not given'} | {result} |")
    lines += ["", f"![gain against RF frequency, every corner]({os.path.basename(png)})", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def write_png(runs, path, commit, changed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    ghz = [mhz / 1e3 for mhz in SWEEP_MHZ]
    for r in runs:
        if r.ok:
            ax.plot(ghz, r.gains(), marker="o", markersize=3.5, linewidth=1.3,
                    label=f"{r.corner} (spread {r.spread():.2f} dB)")
        else:
            ax.plot([], [], linestyle="none", label=f"{r.corner}: run failed")
    ax.axhline(GAIN_MIN_DB, color="red", linestyle="--", linewidth=1.0, label=f"{GAIN_MIN_DB:g} dB (conversion_gain)")
    ax.set_xlim(0.4, 4.1)
    ax.set_ylim(min([GAIN_MIN_DB - 1] + [min(r.gains()) - 0.5 for r in runs if r.ok]),
                max([GAIN_MIN_DB + 4] + [max(r.gains()) + 0.5 for r in runs if r.ok]))
    ax.set_xlabel("RF, GHz (LO = RF - 100 MHz)")
    ax.set_ylabel("conversion gain, dB")
    cores = sorted({r.core() for r in runs if r.ok})
    ax.set_title("fusmir: conversion gain over the band" + (f", core {' / '.join(cores)}" if cores else ""),
                 fontsize=10)
    ax.grid(True, linewidth=0.4, alpha=0.6)
    ax.legend(fontsize=8, loc="best", title=f"band_spread limit {SPREAD_MAX_DB:g} dB", title_fontsize=8)
    state = "clean" if not changed else "not clean"
    fig.text(0.01, 0.01, f"tools/band_report.py: runs {', '.join(r.folder for r in runs)}; commit {commit} "
             f"({state})", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def write_csv(runs, path, commit, changed):
    """doc/records/band.csv: the same table for the datasheet (tools/datasheet.py); written only when every
    run gave its figures."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    state = "clean" if not changed else "not clean"
    with open(path, "w") as fh:
        fh.write(f"# generated by tools/band_report.py from the runs {', '.join(r.folder for r in runs)} "
                 f"(bench band_sweep, signoff/band.toml), commit {commit} ({state}); do not edit\n")
        fh.write("rf_ghz," + ",".join(r.corner for r in runs) + "\n")
        for i, mhz in enumerate(SWEEP_MHZ):
            fh.write(f"{mhz / 1e3:.2f}," + ",".join(f"{r.gains()[i]:.4f}" for r in runs) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", nargs="+", help="RUN/spec/values.csv of one corner's band_sweep run")
    parser.add_argument("--md", default=os.path.join(ROOT, "doc", "band.md"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc", "band.png"))
    parser.add_argument("--csv", default=os.path.join(ROOT, "doc", "records", "band.csv"))
    args = parser.parse_args(argv[1:])
    runs = [Run(p) for p in args.values]
    commit, changed = tree_state()
    write_png(runs, args.png, commit, changed)
    write_md(runs, args.md, args.png, commit, changed, ["python3", "tools/band_report.py"] + argv[1:])
    if all(r.ok for r in runs):
        write_csv(runs, args.csv, commit, changed)
    for r in runs:
        print(f"{r.corner}: {r.folder}: " + (f"spread {r.spread():.2f} dB, lowest {min(r.gains()):.2f} dB"
                                            if r.ok else f"FAILED: {r.error}"))
    print(f"wrote {os.path.relpath(args.md, ROOT)} and {os.path.relpath(args.png, ROOT)}")
    failed = [r for r in runs if not r.ok]
    if failed:
        sys.exit(f"band_report.py: {len(failed)} of {len(runs)} runs failed: "
                 + ", ".join(r.folder for r in failed))


if __name__ == "__main__":
    main(sys.argv)
