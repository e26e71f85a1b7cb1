#!/usr/bin/env python3
"""tools/crossing.py: the gain bench at slow silicon with best-case passives (bcs: low R, low C), in CI

use:     signoff's command bench at the corners its row names (ss_cold), from the project's root, with
         SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; make crossings runs it with every block's bench
row:     conversion_gain_ss_bcs (project; design notes, corners)
why:     no locked corner holds this crossing; on it VBQ follows the passives while the switches' threshold
         follows the silicon, which can stop the mixer
does:    copies the header with res_wcs, cap_wcs and hbt_wcs turned to bcs (silicon, supply and temperature
         kept), writes the gain deck on it and the blocks' netlist (model.bench_deck), runs ngspice in
         $SIGNOFF_DIR/gain
prints:  every figure of the gain bench (the deck's and post.py gain's) as 'name = number'
exits:   non-zero on a header that is not slow silicon with wcs passives, on any ngspice error or a missing output
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402  (the deck writer and the ngspice checks of the model bench)
import post   # noqa: E402

SWAPS = (("res_wcs", "res_bcs"), ("cap_wcs", "cap_bcs"), ("hbt_wcs", "hbt_bcs"))


def crossed_header(text):
    """The header with slow silicon kept and the passives' wcs libraries turned to bcs."""
    if not re.search(r"^\.lib\s+\S+cornerMOSlv\.lib\s+mos_ss\s*$", text, re.M):
        raise model.BenchError("the header is not a slow-silicon corner (no '.lib ... cornerMOSlv.lib mos_ss')")
    for old, new in SWAPS:
        pat = re.compile(rf"^(\.lib\s+\S+\s+){old}\s*$", re.M)
        if len(pat.findall(text)) != 1:
            raise model.BenchError(f"the header has no single '.lib ... {old}' line to cross")
        text = pat.sub(rf"\g<1>{new}", text)
    return "* crossed by tools/crossing.py: slow silicon, bcs passives\n" + text


def main():
    header, netlist, sdir = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    model.check_netlist(netlist)
    folder = os.path.join(sdir, "gain")
    os.makedirs(folder, exist_ok=True)
    with open(header) as fh:
        crossed = crossed_header(fh.read())
    hpath = os.path.join(folder, "header_ss_bcs.spice")
    with open(hpath, "w") as fh:
        fh.write(crossed)
    with open(os.path.join(folder, "gain.sp"), "w") as fh:
        fh.write(model.bench_deck("gain", hpath, netlist, "ss_bcs"))
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(model.spiceinit())
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "gain.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, "ngspice.log")) as fh:
        text = fh.read()
    if rc != 0:
        raise model.BenchError(f"ngspice exited {rc}: see {folder}/ngspice.log")
    bad = model.ng_errors(text)
    if bad:
        raise model.BenchError(f"ngspice: {bad[0].strip()!r} (see {folder}/ngspice.log)")
    figs = {"pcg_db": post.gain(folder)["pcg_db"]}
    for name in ("vg_v", "m7_margin_v", "rout_ohm", "if_dc_ma", "underlap_pct", "vcas_v", "m2_margin_v",
                 "m2c_margin_v"):
        figs[name] = model.one(model.figures(text), name, "gain bench")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, post.PostError, KeyError, OSError) as exc:
        sys.exit(f"crossing.py: {exc}")
