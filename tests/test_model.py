#!/usr/bin/env python3
"""Known-answer tests of the model bench's own code (tools/model.py) and of the model's chain through Icarus
(`make unit`). Each states the answer beforehand: decks built from the project's benches, the log reader, the fit's
equations, the parameter table, and the model (model/fusmir.sv) run by its bench (model/tb_fusmir.sv) on a table
whose gain, IIP3 and wake are known, so that a factor lost in the model, its table or the measurement shows.
The Icarus runs are short (under 200 ns of model time each).
"""
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402
import post  # noqa: E402

# A table row whose answers are known: Rin = 100 ohm with 2 x 50 ohm of source halves the open-circuit current,
# GI = 1 hands it to the IF whole, the cubic and the pole are far away: 0 dB of power conversion gain.
PLAIN = {"GI": 1.0, "RIN_OHM": 100.0, "IIP3_DBM": 60.0, "F_POLE_HZ": 1e13, "T_OS_NS": 1.0, "T_WAKE_NS": 3.0}


def tr_figures(**kw):
    tr = {"gain_db": 0.0, "rout_ohm": 1e12, "iip3_dbm": 60.0, "iip3_pin_dbm": -20.0, "rin_ohm": [100.0, 100.0],
          "wake_ns": 3.0, "pre_end_ns": 1.0}
    tr.update(kw)
    return tr


class Deck(unittest.TestCase):
    def test_gain_deck(self):
        text = model.bench_deck("gain", "/h/header.spice", "/n/cells.spice", "ss_hot")
        lines = text.splitlines()
        self.assertIn("ss_hot", lines[0])
        self.assertIn("gain", lines[0])
        self.assertEqual(lines[1], ".include /h/header.spice")
        self.assertEqual(lines[2], ".include /n/cells.spice")
        with open(os.path.join(ROOT, "benches", "gain.sp")) as fh:
            src = fh.read().splitlines()
        self.assertEqual(len(lines), len(src) + 2)           # the bench's title line replaced, two includes added
        self.assertNotIn(src[0], lines)
        self.assertIn(f".include {ROOT}/netlist/fusmir.spice", lines)
        self.assertIn(f".include {ROOT}/benches/fixture.spice", lines)
        self.assertIn("wrdata gain_if.txt vif", lines)

    def test_every_include_absolute(self):
        for b in model.BENCHES:
            for ln in model.bench_deck(b, "/h", "/n", "tt").splitlines():
                if ln.lower().startswith(".include"):
                    self.assertTrue(ln.split()[1].startswith("/"), msg=f"{b}: {ln}")

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            os.makedirs(os.path.join(tmp, "benches"))
            with open(os.path.join(tmp, "benches", "x.sp"), "w") as fh:
                fh.write("* title\n.include benches/nothing.spice\n.end\n")
            with self.assertRaises(model.BenchError):
                model.bench_deck("x", "/h", "/n", "tt", root=tmp)

    def test_netlist_needs_every_block(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "cells.spice")
            with open(path, "w") as fh:
                fh.write("".join(f".subckt {c} A B\n.ends\n" for c in model.CELLS))
            model.check_netlist(path)
            with open(path, "w") as fh:
                fh.write("".join(f".subckt {c} A B\n.ends\n" for c in model.CELLS[:-1]))
            with self.assertRaises(model.BenchError):
                model.check_netlist(path)


class Log(unittest.TestCase):
    LOG = ("Circuit: * fusmir\nWarning: vsrc has no value, DC 0 assumed\nrin_a               =  9.1e+01\n"
           "rin_ohm = 91.0\nrin_ohm = 9.3E+01\npre_end_ns = 40.5\nNo. of Data Rows : 36\n")

    def test_figures(self):
        figs = model.figures(self.LOG)
        self.assertEqual(figs["rin_ohm"], [91.0, 93.0])
        self.assertEqual(model.one(figs, "pre_end_ns", "x"), 40.5)
        self.assertEqual(model.one(figs, "rin_ohm", "x", count=2), [91.0, 93.0])

    def test_count_and_missing(self):
        figs = model.figures(self.LOG)
        with self.assertRaises(model.BenchError):
            model.one(figs, "rin_ohm", "x")
        with self.assertRaises(model.BenchError):
            model.one(figs, "rout_ohm", "x")

    def test_errors(self):
        self.assertEqual(model.ng_errors(self.LOG), [])
        for bad in ("Error: no such vector vif", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                    "tran simulation(s) aborted", "meas tpre_s failed!", "ERROR: singular matrix"):
            self.assertEqual(len(model.ng_errors(self.LOG + bad + "\n")), 1, msg=bad)


class Fit(unittest.TestCase):
    def test_i_ip3(self):
        # 0 dBm available from 2 x 50 ohm: 0.8944 V open circuit, differential; into 100 + 100 ohm: 4.472 mA
        self.assertAlmostEqual(model.i_ip3(0.0, 100.0), math.sqrt(0.8) / 200, places=12)
        self.assertAlmostEqual(model.i_ip3(0.0, 100.0), 4.4721e-3, delta=1e-7)

    def test_gain_known(self):
        self.assertAlmostEqual(model.model_gain_db(PLAIN), 0.0, delta=1e-4)
        # Rin = 0: the whole open-circuit current, twice the above: +6.02 dB
        self.assertAlmostEqual(model.model_gain_db(dict(PLAIN, RIN_OHM=0.0)), 6.0206, delta=1e-3)
        # GI = 2: +6.02 dB; a pole at the IF: -3.01 dB
        self.assertAlmostEqual(model.model_gain_db(dict(PLAIN, GI=2.0)), 6.0206, delta=1e-3)
        self.assertAlmostEqual(model.model_gain_db(dict(PLAIN, F_POLE_HZ=100e6)), -3.0103, delta=1e-3)

    def test_cubic_at_level(self):
        # tone at the intercept's amplitude over 10 (20 dB below): fundamental 1 - 1/100 of linear, -0.0873 dB
        p = dict(PLAIN)
        i_in = 2 * post.VRF_GAIN / 200
        p["IIP3_DBM"] = 10 * math.log10((10 * i_in * 200) ** 2 / (16 * 50) / 1e-3)   # P = (I (2 RS + Rin))^2 / 16 RS
        self.assertAlmostEqual(model.i_ip3(p["IIP3_DBM"], 100.0), 10 * i_in, places=12)
        self.assertAlmostEqual(model.model_gain_db(p), 20 * math.log10(0.99), delta=1e-6)

    def test_intercept(self):
        # intercept 0 dBm, tones at -20 dBm: IM3 at A^3/Aip^2, fundamentals at A - 3 A^3/Aip^2, Aip^2/A^2 = 100:
        # the bench reads 20 log(97) = 39.74 dB, IIP3 -20 + 19.87 = -0.1323 dBm; the fit gives the 0 dBm back
        read = -20 + 20 * math.log10(97) / 2
        self.assertAlmostEqual(read, -0.1323, delta=1e-4)
        self.assertAlmostEqual(model.intercept_dbm(read, -20.0), 0.0, places=9)
        with self.assertRaises(model.BenchError):            # two tones reaching the clip
            model.intercept_dbm(-10.0, -20.0)

    def test_tau(self):
        # within 1 dB 10 ns after PRE falls: 1 - exp(-10/tau) = 10^(-1/20)
        tau = model.tau_wake_s({"T_OS_NS": 40.0, "T_WAKE_NS": 50.0})
        self.assertAlmostEqual(1 - math.exp(-10e-9 / tau), 10 ** (-1 / 20), places=12)
        self.assertAlmostEqual(tau * 1e9, 4.507, delta=1e-3)

    def test_fit_inverts_gain(self):
        for gain in (-3.0, 0.0, 5.43):
            tr = tr_figures(gain_db=gain, rin_ohm=[90.0, 110.0], iip3_dbm=-20 + 20 * math.log10(97) / 2,
                            rout_ohm=360.0, pre_end_ns=40.0, wake_ns=80.0)
            p = model.fit(tr, "wcs")
            self.assertEqual(p["RIN_OHM"], 100.0)
            self.assertEqual((p["T_OS_NS"], p["T_WAKE_NS"]), (40.0, 80.0))
            self.assertAlmostEqual(p["IIP3_DBM"], 0.0, places=9)
            fp = 1 / (2 * math.pi * (1 / (1 / 100 + 1 / 720)) * 3.08e-12 * 1.1)
            self.assertAlmostEqual(p["F_POLE_HZ"], fp, delta=1.0)
            self.assertAlmostEqual(model.model_gain_db(p), gain, delta=1e-9)

    def test_fit_plain(self):
        p = model.fit(tr_figures(), "typ")
        fp = 1 / (2 * math.pi * 100 * 3.08e-12)
        self.assertAlmostEqual(p["GI"], math.sqrt(1 + (100e6 / fp) ** 2), delta=1e-6)

    def test_window_mean(self):
        # a step at PRE's fall would read the share of the window after it: 9 ns of 10 is -0.915 dB
        p = {"T_OS_NS": 31.0, "T_WAKE_NS": 30.0}
        tau = model.tau_wake_s(p) * 1e9
        self.assertAlmostEqual(tau, 0.5 / math.log(1 / (1 - 10 ** (-1 / 20))), places=9)
        self.assertAlmostEqual(model.window_db(p, 30.0), 20 * math.log10((9.0 - tau) / 10), places=9)
        self.assertEqual(model.window_db(p, 20.0), -math.inf)
        # 1 - exp(-t/tau) from 0, over tau..2 tau, window 10 ns: mean 1 - (tau/10)(e^-1 - e^-2)
        p = {"T_OS_NS": 0.0, "T_WAKE_NS": 10.0 * math.log(1 / (1 - 10 ** (-1 / 20)))}
        self.assertAlmostEqual(model.window_db(p, 10.0), 20 * math.log10(1 - (math.exp(-1) - math.exp(-2))),
                               places=9)

    def test_wake_windows(self):
        # ff_hot as run: wake 30 ns, one-shot 30.2 ns: read back; a one-shot 2 ns past the wake cannot be
        model.check_wake({"T_OS_NS": 30.2, "T_WAKE_NS": 30.0})
        model.check_wake({"T_OS_NS": 49.4, "T_WAKE_NS": 60.0})
        with self.assertRaises(model.BenchError):
            model.fit(tr_figures(pre_end_ns=32.0, wake_ns=30.0))


class Table(unittest.TestCase):
    ROWS = {"tt": dict(PLAIN), "ss_cold": dict(PLAIN, GI=2.5, RIN_OHM=97.25, T_WAKE_NS=80.0)}

    def test_text(self):
        text = model.table(self.ROWS, "test runs")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("// Generated by tools/model.py --table from test runs"))
        self.assertIn('localparam bit  P_KNOWN   = CORNER == "tt" || CORNER == "ss_cold";', lines)
        self.assertIn('localparam real GI        = CORNER == "tt" ? 1 : CORNER == "ss_cold" ? 2.5 : 0.0;', lines)

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "p.svh")
            with open(path, "w") as fh:
                fh.write(model.table(self.ROWS, "test runs"))
            self.assertEqual(model.read_table(path), self.ROWS)

    def fits(self, tmp, corners, miss=0.0):
        for c in corners:
            d = os.path.join(tmp, c, "spec", "model", c)
            os.makedirs(d)
            with open(os.path.join(d, "fit.json"), "w") as fh:
                json.dump({"corner": c, "params": dict(PLAIN, GI=1.0 + len(c)), "transistors": {"gain_db": 5.0},
                           "model": {"gain_db": 5.0 + miss if c == "ss_hot" else 5.0}}, fh)
        return [os.path.join(tmp, c) for c in corners]

    def test_from_runs(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "params.svh")
            model.make_table(self.fits(tmp, model.CORNERS), out)
            rows = model.read_table(out)
            self.assertEqual(sorted(rows), sorted(model.CORNERS))
            self.assertEqual(rows["ss_cold"]["GI"], 8.0)
            with open(out) as fh:
                self.assertIn("tt/spec/model/tt/fit.json", fh.readline())

    def test_missed_check_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(model.BenchError):
                model.make_table(self.fits(tmp, model.CORNERS, miss=1.01), os.path.join(tmp, "p.svh"))

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(model.BenchError):
                model.make_table(self.fits(tmp, model.CORNERS[:3]), os.path.join(tmp, "p.svh"))


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH")
class ModelRuns(unittest.TestCase):
    """The model through its bench, on tables with known answers."""

    def build(self, tmp, p, corner="tt"):
        path = os.path.join(tmp, "p.svh")
        with open(path, "w") as fh:
            fh.write(model.table({corner: p}, "a known-answer test"))
        return model.compile_model(tmp, path, corner)

    def gain(self, p, frf=2.5e9, **kw):
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, p)
            t, v, edges = model.run_model(vvp, tmp, "g", "tt", frf=frf, flo=frf - 100e6, vrf=post.VRF_GAIN,
                                          ten=10e-9, tstop=130e-9, tsave=0.0, dtout=2e-12, **kw)
            return post.pcg_db(post.tone(t, v, 100e6, 30e-9, 130e-9), post.VRF_GAIN), t, v, edges

    def test_plain_0db(self):
        g, _, _, _ = self.gain(PLAIN)
        self.assertAlmostEqual(g, 0.0, delta=0.005)

    def test_division_gi_pole(self):
        # Rin = 0 and GI = 0.5: +6.02 - 6.02 = 0 dB; a pole at 100 MHz: -3.01 dB (a slip in either shows)
        g, _, _, _ = self.gain(dict(PLAIN, RIN_OHM=0.0, GI=0.5, F_POLE_HZ=100e6))
        self.assertAlmostEqual(g, -3.0103, delta=0.01)

    def test_iref_off(self):
        # below IREF_ON_A the mixer is off: no IF at all
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, PLAIN)
            t, v, _ = model.run_model(vvp, tmp, "g", "tt", ten=10e-9, tstop=60e-9, iref=4e-6)
            self.assertEqual(max(abs(v)), 0.0)
            t, v, _ = model.run_model(vvp, tmp, "g", "tt", ten=10e-9, tstop=60e-9, iref=6e-6)
            self.assertGreater(max(abs(v)), 0.01)

    def test_iip3_and_wake(self):
        p = dict(PLAIN, IIP3_DBM=0.0, T_OS_NS=20.0, T_WAKE_NS=40.0)
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, p)
            # the intercept at 0 dBm, tones at -20 dBm: the bench's reading is -0.1323 dBm (Fit.test_intercept)
            r = model.model_iip3_run(vvp, tmp, "tt", p)
            self.assertAlmostEqual(r["pin_dbm"], -20.0, delta=0.01)
            self.assertAlmostEqual(r["iip3_dbm"], -0.1323, delta=0.01)
            # EN at 10 ns, low from 25 to 30 ns (inside the one-shot), up again: PRE 10..25, 30..50 ns; ENDLY at 50 ns
            t, v, edges = model.run_model(vvp, tmp, "w", "tt", frf=2.5e9, flo=2.4e9, vrf=post.VRF_GAIN, ten=10e-9,
                                          toff=25e-9, ten2=30e-9, tstop=200e-9, tsave=0.0, dtout=2e-12)
            pre = [(e[1], round(e[2] * 1e9, 6)) for e in edges if e[0] == "PRE"]
            self.assertEqual(pre, [("1", 10.0), ("0", 25.0), ("1", 30.0), ("0", 50.0)])
            endly = [(e[1], round(e[2] * 1e9, 6)) for e in edges if e[0] == "ENDLY"]
            self.assertEqual(endly, [("1", 50.0)])
            self.assertEqual(max(abs(v[(t > 25.5e-9) & (t < 50e-9)])), 0.0)   # no IF in power-down or precharge
            # within 1 dB 40 ns after the last rise, and not 10 ns before: the wake windows read 40 ns
            self.assertAlmostEqual(post.wake_time(t, v, t_en=30e-9)["t_wake_ns"], 40.0, delta=1e-6)


class Records(unittest.TestCase):
    def test_committed_table_reads(self):
        rows = model.read_table(os.path.join(ROOT, "model", "params.svh"))
        self.assertEqual(sorted(rows), sorted(model.CORNERS))


if __name__ == "__main__":
    unittest.main()
