#!/usr/bin/env python3
"""tools/post.py: figures of the benches' waveforms, by single-bin DFTs over whole periods of every tone

use:
    python3 tools/post.py gain|band|iip3|wake|leak|noise|band_sweep
    python3 tools/post.py leak_sweep RECORD NOMINAL_OUT SAMPLES_OUT COMMENT   (make leak-sweep)
reads:   the deck's wrdata files (time, value after linearize) in its run folder, $SIGNOFF_DIR
prints:  'name = number', one line a figure
exits:   non-zero on a file missing, garbled, too short for its window or off a uniform time grid: a failed
         simulation is never a figure
tests:   tests/test_post.py (make unit)
"""
import math
import os
import sys

import numpy as np

RS_DIFF = 100.0      # differential source resistance, ohm
RL_DIFF = 100.0      # differential load resistance, ohm
K_B = 1.380649e-23   # Boltzmann's constant, J/K
T0 = 290.0           # the noise factor's reference temperature, K
VRF_GAIN = 14.142e-3  # open-circuit RF amplitude per side of the gain decks: -30 dBm available
VRF_IIP3 = 14.142e-3 * 10 ** (10 / 20)   # each tone of iip3.sp: -20 dBm available
T_EN_WAKE = 50e-9    # EN rises here in wake.sp
WAKE_WINDOW = 10e-9  # 1 IF, 24 LO and 25 RF periods


class PostError(Exception):
    """A waveform that cannot give a figure."""


def load(name, rows=100, folder=None):
    """Time and value columns of a wrdata file in the run folder; PostError if it cannot be a figure's source."""
    path = os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.exists(path):
        raise PostError(f"{path} is missing: the simulation did not finish")
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except ValueError as exc:
        raise PostError(f"{path} is garbled: {exc}") from None
    if data.size == 0 or data.shape[1] < 2 or data.shape[0] < rows:
        raise PostError(f"{path} holds too few points ({data.shape[0] if data.size else 0} rows, {rows} needed)")
    if not np.all(np.isfinite(data[:, :2])):
        raise PostError(f"{path} holds a value that is not a number")
    return data[:, 0], data[:, 1]


def tone(t, v, f, t0, t1):
    """Amplitude of the tone at f over [t0, t1), by a single-bin DFT on a uniform grid (phasor below)."""
    return abs(phasor(t, v, f, t0, t1))


def phasor(t, v, f, t0, t1):
    """Complex amplitude of the tone at f over [t0, t1), single-bin DFT: A cos(2 pi f t + p) gives A e^(jp).

    The window must hold a whole number of periods of f and lie inside the data, so that every other tone of
    the deck (whole periods too) falls on a zero of the DFT and no part of the window is missing.
    """
    periods = (t1 - t0) * f
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise PostError(f"window {t0:g}..{t1:g} s holds {periods:g} periods of {f:g} Hz, not a whole number")
    sel = (t >= t0 - 1e-15) & (t < t1 - 1e-15)
    n = int(sel.sum())
    if n < 50:
        raise PostError(f"window {t0:g}..{t1:g} s holds too few points ({n})")
    ts, vs = t[sel], v[sel]
    dt = np.diff(ts)
    if dt.max() - dt.min() > 1e-3 * dt.mean():
        raise PostError(f"window {t0:g}..{t1:g} s is not on a uniform time grid (linearize first)")
    if ts[0] - t0 > 1.5 * dt.mean() or t1 - ts[-1] > 1.5 * dt.mean():
        raise PostError(f"window {t0:g}..{t1:g} s is not covered by the data ({ts[0]:g}..{ts[-1]:g} s)")
    ph = np.exp(-2j * math.pi * f * ts)
    return complex(2.0 * np.mean(vs * ph))


def pcg_db(a_if, vrf):
    """Power conversion gain: P(IF into RL_DIFF) over the available power of two antiphase 50 ohm sources."""
    p_if = a_if ** 2 / (2 * RL_DIFF)
    p_av = (2 * vrf) ** 2 / (8 * RS_DIFF)
    return 10 * math.log10(p_if / p_av)


def spread(values):
    """Band spread: largest less smallest, in whatever order the points come."""
    return max(values) - min(values)


def gain(folder=None):
    t, v = load("gain_if.txt", folder=folder)
    a = tone(t, v, 100e6, 100e-9, 200e-9)
    return {"pcg_db": pcg_db(a, VRF_GAIN)}


def band(folder=None):
    out = {}
    for f_rf, name in ((0.5e9, "g0g5_db"), (2.5e9, "g2g5_db"), (4.0e9, "g4g0_db")):
        t, v = load(f"band_{int(f_rf / 1e8):02d}.txt", folder=folder)
        out[name] = pcg_db(tone(t, v, 100e6, 100e-9, 200e-9), VRF_GAIN)
    out["spread_db"] = spread([out["g0g5_db"], out["g2g5_db"], out["g4g0_db"]])
    return out


def iip3(folder=None):
    """Two tones at 2.50 and 2.51 GHz, LO 2.4 GHz: IF tones at 100 and 110 MHz, IM3 at 90 and 120 MHz."""
    t, v = load("iip3_if.txt", folder=folder)
    a1 = (tone(t, v, 100e6, 100e-9, 200e-9) + tone(t, v, 110e6, 100e-9, 200e-9)) / 2
    a3 = (tone(t, v, 90e6, 100e-9, 200e-9) + tone(t, v, 120e6, 100e-9, 200e-9)) / 2
    p_in = 10 * math.log10((2 * VRF_IIP3) ** 2 / (8 * RS_DIFF) / 1e-3)
    d = 20 * math.log10(a1 / max(a3, 1e-30))
    return {"pin_dbm": p_in, "im3_dbc": -d, "iip3_dbm": p_in + d / 2}


def wake_time(t, v, t_en=T_EN_WAKE, win=WAKE_WINDOW, vrf=VRF_GAIN):
    """IF gain in windows of win from t_en; final = mean of the windows in the last 100 ns; the wake time is
    from EN to the end of the last window more than 1 dB from final."""
    t_end = t[-1]
    starts = np.arange(t_en, t_end - win + 1e-12, win)
    if len(starts) < 11:
        raise PostError(f"run too short for the wake windows ({t_end:g} s)")
    g = np.array([pcg_db(max(tone(t, v, 100e6, s, s + win), 1e-12), vrf) for s in starts])
    last = starts >= t_end - 100e-9 - 1e-12
    final = float(np.mean(g[last]))
    bad = np.nonzero(np.abs(g - final) > 1.0)[0]
    t_wake = (starts[bad[-1]] + win - t_en) if len(bad) else 0.0
    return {"window_ns": win * 1e9, "final_db": final, "drift_db": float(g[last].max() - g[last].min()),
            "t_wake_ns": t_wake * 1e9}


def wake(folder=None):
    t, v = load("wake_if.txt", folder=folder)
    return wake_time(t, v)


LEAK_WINDOW = (100e-9, 150e-9)   # leak.sp's window: whole LO periods for any flo that is a multiple of 20 MHz


def lo_frequency(folder=None, name="leak_lo.txt"):
    """The LO frequency that the deck ran at, from the line 'flo_hz = F' that leak.sp writes beside its waveform."""
    path = os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.exists(path):
        raise PostError(f"{path} is missing: the deck did not say its LO frequency")
    with open(path) as fh:
        lines = fh.readlines()
    for line in lines:
        key, sep, value = line.partition("=")
        if sep and key.strip() == "flo_hz":
            try:
                f = float(value)
            except ValueError:
                break
            if math.isfinite(f) and f > 0:
                return f
            break
    raise PostError(f"{path} holds no positive 'flo_hz = F' line")


def leak(folder=None):
    """LO tone at the IF pins, at the deck's own LO frequency, over the LO's available power (fundamental of the
    0.8 V p-p open-circuit square per side, 4/pi x 0.4 V, 100 ohm differential). tone() refuses an LO frequency
    whose periods do not fit the window whole."""
    f_lo = lo_frequency(folder)
    t, v = load("leak_if.txt", folder=folder)
    a = tone(t, v, f_lo, *LEAK_WINDOW)
    p_if = a ** 2 / (2 * RL_DIFF)
    a_lo = 2 * (4 / math.pi) * 0.4
    p_lo = a_lo ** 2 / (8 * RS_DIFF)
    return {"lo_if_db": 10 * math.log10(max(p_if, 1e-30) / p_lo)}


LEAK_LIMIT_DB = -40.0   # the stretch row lo_if_leakage
IF_DC_LIMIT_MA = 0.2    # the project row if_dc_diff


def _figure(path, name):
    """The last 'name = number' line of a run's log."""
    found = None
    if os.path.exists(path):
        with open(path) as fh:
            for line in fh:
                key, sep, value = line.partition("=")
                if sep and key.strip() == name:
                    try:
                        found = float(value)
                    except ValueError:
                        pass
    if found is None or not math.isfinite(found):
        raise PostError(f"{path} holds no '{name} = number' line")
    return found


def leak_runs(out):
    """Every run of the leak bench under a signoff sim --out folder: (LO frequency from the deck's own leak_lo.txt,
    sample number or 0 for the nominal run, lo_if_db, if_dc_diff_ma)."""
    top = os.path.join(out, "spec", "leak")
    if not os.path.isdir(top):
        raise PostError(f"{top} is missing: no leak runs in {out}")
    runs = []
    for name in sorted(os.listdir(top)):
        folder = os.path.join(top, name)
        head, sep, tail = name.rpartition("_sample_")
        sample = int(tail) if sep and tail.isdigit() else 0
        runs.append((lo_frequency(folder), sample, _figure(os.path.join(folder, "post.log"), "lo_if_db"),
                     _figure(os.path.join(folder, "run.log"), "if_dc_diff_ma")))
    if not runs:
        raise PostError(f"{top} holds no runs")
    return runs


def leak_sweep(nominal, sampled):
    """One row a LO frequency from the nominal runs (signoff sim --samples 0) and the fixed-seed samples: the
    nominal and the worst sample (highest lo_if_db, highest if_dc_diff_ma), which sample, and how many samples miss
    each row's limit. Every LO frequency needs its nominal run and the same number of samples (at least 2)."""
    nom = {f: (db, ma) for f, s, db, ma in leak_runs(nominal) if s == 0}
    per = {}
    for f, s, db, ma in leak_runs(sampled):
        if s:
            per.setdefault(f, []).append((s, db, ma))
    if not per or set(nom) != set(per):
        raise PostError(f"nominal runs at {sorted(nom)} Hz, samples at {sorted(per)} Hz: they must match")
    counts = {len(v) for v in per.values()}
    if len(counts) != 1 or counts.pop() < 2:
        raise PostError("every LO frequency needs the same number of samples, 2 or more")
    rows = []
    for f in sorted(per):
        runs = per[f]
        s_db, w_db, _ = max(runs, key=lambda r: r[1])
        s_ma, _, w_ma = max(runs, key=lambda r: r[2])
        rows.append({"flo_ghz": f / 1e9, "samples": len(runs),
                     "lo_if_db_nominal": nom[f][0], "lo_if_db_worst": w_db, "lo_if_db_worst_sample": s_db,
                     "lo_if_db_median": float(np.median([r[1] for r in runs])),
                     "lo_if_samples_over_limit": sum(r[1] > LEAK_LIMIT_DB for r in runs),
                     "if_dc_diff_ma_nominal": nom[f][1], "if_dc_diff_ma_worst": w_ma, "if_dc_diff_ma_worst_sample": s_ma,
                     "if_dc_samples_over_limit": sum(r[2] > IF_DC_LIMIT_MA for r in runs)})
    return rows


def leak_sweep_csv(rows, comment):
    """The record's text: one comment line, then a header and one line a LO frequency."""
    keys = list(rows[0])
    lines = ["# " + comment, ",".join(keys)]
    for row in rows:
        lines.append(",".join(f"{row[k]:.4f}" if isinstance(row[k], float) else str(row[k]) for k in keys))
    return "\n".join(lines) + "\n"


def nf_db(inoise, temp_c):
    """DSB noise figure from the input-referred noise density inoise (V/rtHz, across the 100 ohm source) at the
    corner's temperature: F = 1 + (inoise^2 - 4 k Tc R) / (4 k T0 R), T0 = 290 K."""
    tc = 273.15 + temp_c
    added = inoise ** 2 - 4 * K_B * tc * RS_DIFF
    return 10 * math.log10(1 + added / (4 * K_B * T0 * RS_DIFF))


def noise(folder=None):
    f, v = load("noise_in.txt", rows=1, folder=folder)
    if "SIGNOFF_TEMP" not in os.environ:
        raise PostError("SIGNOFF_TEMP is not set: the source's own noise depends on the corner's temperature")
    return {"noise_f_hz": f[0], "nf_dsb_db": nf_db(v[0], float(os.environ["SIGNOFF_TEMP"]))}


SWEEP_MHZ = tuple(range(500, 4001, 250))   # band_sweep.sp's RF points: 0.50 to 4.00 GHz, 0.25 GHz apart


def band_sweep(folder=None):
    """The long sweep (make band): gain at each RF point of band_sweep.sp (LO = RF - 100 MHz), the spread
    (largest less smallest) and the RF frequencies of the lowest and highest gain. Every point must be there."""
    out, gains = {}, []
    for mhz in SWEEP_MHZ:
        name = f"band_sweep_{mhz:04d}.txt"
        t, v = load(name, folder=folder)
        try:
            a = tone(t, v, 100e6, 100e-9, 200e-9)
        except PostError as exc:
            raise PostError(f"{name}: {exc}") from None
        if not a > 0:
            raise PostError(f"{name} holds no IF tone at 100 MHz")
        g = pcg_db(a, VRF_GAIN)
        out[f"g_{mhz:04d}_db"] = g
        gains.append(g)
    out["spread_db"] = spread(gains)
    out["f_gmin_ghz"] = SWEEP_MHZ[int(np.argmin(gains))] / 1e3
    out["f_gmax_ghz"] = SWEEP_MHZ[int(np.argmax(gains))] / 1e3
    return out


FIGURES = {"gain": gain, "band": band, "iip3": iip3, "wake": wake, "leak": leak, "noise": noise}
FIGURES["band_sweep"] = band_sweep


def main(argv):
    if len(argv) == 6 and argv[1] == "leak_sweep":
        # post.py leak_sweep RECORD NOMINAL_OUT SAMPLES_OUT COMMENT (make leak-sweep)
        try:
            text = leak_sweep_csv(leak_sweep(argv[3], argv[4]), argv[5])
        except PostError as exc:
            sys.exit(f"post.py leak_sweep: {exc}")
        with open(argv[2], "w") as fh:
            fh.write(text)
        print(text, end="")
        return
    if len(argv) != 2 or argv[1] not in FIGURES:
        sys.exit(__doc__)
    try:
        figures = FIGURES[argv[1]]()
    except PostError as exc:
        sys.exit(f"post.py {argv[1]}: {exc}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
