#!/usr/bin/env python3
"""Post-processing for the fusmir benches: single-bin DFTs over whole periods of every tone.

Each deck writes its waveforms with ngspice's wrdata (time, value pairs after linearize) into its run folder
($SIGNOFF_DIR); this script reads them and prints figures as 'name = number'. It exits non-zero when a file is
missing or too short, so a failed simulation is never a figure.

    python3 benches/post.py gain|band|iip3|wake|leak|noise
"""
import math
import os
import sys

import numpy as np

RS_DIFF = 100.0   # differential source resistance, ohm
RL_DIFF = 100.0   # differential load resistance, ohm


def load(name, rows=100):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.exists(path):
        sys.exit(f"post.py: {path} is missing: the simulation did not finish")
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] < 2 or data.shape[0] < rows:
        sys.exit(f"post.py: {path} holds too few points")
    return data[:, 0], data[:, 1]


def tone(t, v, f, t0, t1):
    """Amplitude of the tone at f over [t0, t1) (a whole number of periods), by a single-bin DFT."""
    sel = (t >= t0 - 1e-15) & (t < t1 - 1e-15)
    if sel.sum() < 50:
        sys.exit(f"post.py: window {t0:g}..{t1:g} s holds too few points")
    ts, vs = t[sel], v[sel]
    ph = np.exp(-2j * math.pi * f * ts)
    return 2.0 * abs(np.mean(vs * ph))


def pcg_db(a_if, vrf):
    """Power conversion gain: P(IF into RL_DIFF) over the available power of two antiphase 50 ohm sources."""
    p_if = a_if ** 2 / (2 * RL_DIFF)
    p_av = (2 * vrf) ** 2 / (8 * RS_DIFF)
    return 10 * math.log10(p_if / p_av)


def gain():
    t, v = load("gain_if.txt")
    a = tone(t, v, 100e6, 100e-9, 200e-9)
    print(f"pcg_db = {pcg_db(a, 14.142e-3):.4f}")


def band():
    g = []
    for f_rf, name in ((0.5e9, "g0g5_db"), (2.5e9, "g2g5_db"), (4.0e9, "g4g0_db")):
        t, v = load(f"band_{int(f_rf / 1e8):02d}.txt")
        a = tone(t, v, 100e6, 100e-9, 200e-9)
        g.append(pcg_db(a, 14.142e-3))
        print(f"{name} = {g[-1]:.4f}")
    print(f"spread_db = {max(g) - min(g):.4f}")


def iip3():
    vrf = 14.142e-3 * 10 ** (10 / 20)   # each tone -20 dBm available (iip3.sp)
    t, v = load("iip3_if.txt")
    a1 = (tone(t, v, 100e6, 100e-9, 200e-9) + tone(t, v, 110e6, 100e-9, 200e-9)) / 2
    a3 = (tone(t, v, 90e6, 100e-9, 200e-9) + tone(t, v, 120e6, 100e-9, 200e-9)) / 2
    p_in = 10 * math.log10((2 * vrf) ** 2 / (8 * RS_DIFF) / 1e-3)
    d = 20 * math.log10(a1 / a3)
    print(f"pin_dbm = {p_in:.3f}")
    print(f"im3_dbc = {-d:.3f}")
    print(f"iip3_dbm = {p_in + d / 2:.3f}")


def wake():
    t, v = load("wake_if.txt")
    t_en = 50e-9                       # EN rises here (wake.sp)
    t_end = t[-1]
    win = 10e-9                        # 1 IF, 24 LO and 25 RF periods (design review R8)
    starts = np.arange(t_en, t_end - win + 1e-12, win)
    g = np.array([pcg_db(max(tone(t, v, 100e6, s, s + win), 1e-12), 14.142e-3) for s in starts])
    last = starts >= t_end - 100e-9 - 1e-12
    final = float(np.mean(g[last]))
    drift = float(g[last].max() - g[last].min())
    bad = np.nonzero(np.abs(g - final) > 1.0)[0]
    # wake time: end of the last window that is not within 1 dB of the final gain, from EN
    t_wake = (starts[bad[-1]] + win - t_en) if len(bad) else 0.0
    print(f"window_ns = {win * 1e9:.1f}")
    print(f"final_db = {final:.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"t_wake_ns = {t_wake * 1e9:.1f}")


def leak():
    t, v = load("leak_if.txt")
    f_lo = 2.4e9
    a = tone(t, v, f_lo, 100e-9, 150e-9)
    p_if = a ** 2 / (2 * RL_DIFF)
    # available LO power: fundamental of the 0.8 V p-p open-circuit square per side, 100 ohm differential
    a_lo = 2 * (4 / math.pi) * 0.4
    p_lo = a_lo ** 2 / (8 * RS_DIFF)
    print(f"lo_if_db = {10 * math.log10(max(p_if, 1e-30) / p_lo):.3f}")


def noise():
    f, v = load("noise_in.txt", rows=1)
    t_k = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    kt4r = 4 * 1.380649e-23 * t_k * RS_DIFF
    print(f"noise_f_hz = {f[0]:.4g}")
    print(f"nf_dsb_db = {10 * math.log10(v[0] ** 2 / kt4r):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("gain", "band", "iip3", "wake", "leak", "noise"):
        sys.exit(__doc__)
    globals()[sys.argv[1]]()
