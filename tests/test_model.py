#!/usr/bin/env python3
"""known-answer tests of tools/model.py and of the model (model/fusmir.sv) through Icarus (`make unit`)

each answer is stated beforehand: decks from the project's benches, the log reader, the table and its reader,
the fit runs' folders, and the model run by its bench (model/tb_fusmir.sv) on tables whose gain, interpolation,
intercept, source division and wake are known; the fit run on a model-made "transistor" must give its table back
"""
import json
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402
import post  # noqa: E402

NODES = [0.4e9, 1.4e9, 2.9e9, 3.9e9]
# matched (GIN = 1 / 100 ohm against the 2 x 50 ohm source): the pins take half the open-circuit voltage, vrf;
# GI = 0.01 A/V puts vrf / 100 into the 100 ohm load: 0 dB of power conversion gain; cubic, pole and wake far away
PLAIN = {"NODE_HZ": NODES, "GI": [0.01] * 4, "VIP3": [1e3] * 4, "GIN": [0.01] * 4, "CIN": [0.0] * 4,
         "KD": 0.0, "F_POLE_HZ": 1e13, "T_OS_NS": 1.0, "T_WAKE_NS": 3.0}


def plain(**kw):
    p = json.loads(json.dumps(PLAIN))
    p.update(kw)
    return p


class Deck(unittest.TestCase):
    def test_gain_deck(self):
        text = model.bench_deck("gain", "/h/header.spice", "/n/cells.spice", "ss_hot")
        lines = text.splitlines()
        self.assertIn("ss_hot", lines[0])
        self.assertEqual(lines[1:3], [".include /h/header.spice", ".include /n/cells.spice"])
        with open(os.path.join(ROOT, "benches", "gain.sp")) as fh:
            src = fh.read().splitlines()
        self.assertEqual(len(lines), len(src) + 2)           # the title replaced, two includes added
        self.assertIn(f".include {ROOT}/benches/fixture.spice", lines)
        self.assertIn("wrdata gain_if.txt vif", lines)

    def test_extra_after_fixture(self):
        lines = model.bench_deck("model_node", "/h", "/n", "tt", ".param flo=1.4e9").splitlines()
        i = lines.index(f".include {ROOT}/benches/fixture.spice")
        self.assertEqual(lines[i + 1], ".param flo=1.4e9")
        with self.assertRaises(model.BenchError):              # no fixture: nowhere to put it
            with tempfile.TemporaryDirectory() as tmp:
                os.makedirs(os.path.join(tmp, "benches"))
                with open(os.path.join(tmp, "benches", "x.sp"), "w") as fh:
                    fh.write("* title\n.end\n")
                model.bench_deck("x", "/h", "/n", "tt", ".param a=1", root=tmp)

    def test_every_include_absolute(self):
        for b in ("gain", "model_node", "s11", "wake"):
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
    LOG = ("Circuit: * fusmir\nWarning: vsrc has no value, DC 0 assumed\nrout_a              =  9.1e+01\n"
           "rout_ohm = 91.0\nrout_ohm = 9.3E+01\npre_end_ns = 40.5\nNo. of Data Rows : 36\n")

    def test_figures(self):
        figs = model.figures(self.LOG)
        self.assertEqual(figs["rout_ohm"], [91.0, 93.0])
        self.assertEqual(model.one(figs, "pre_end_ns", "x"), 40.5)
        self.assertEqual(model.one(figs, "rout_ohm", "x", count=2), [91.0, 93.0])

    def test_count_and_missing(self):
        figs = model.figures(self.LOG)
        with self.assertRaises(model.BenchError):
            model.one(figs, "rout_ohm", "x")
        with self.assertRaises(model.BenchError):
            model.one(figs, "rin_ohm", "x")

    def test_errors(self):
        self.assertEqual(model.ng_errors(self.LOG), [])
        for bad in ("Error: no such vector vif", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                    "tran simulation(s) aborted", "meas tpre_s failed!", "ERROR: singular matrix"):
            self.assertEqual(len(model.ng_errors(self.LOG + bad + "\n")), 1, msg=bad)

    def test_pin_admittance(self):
        # source 2 x 50 ohm, open-circuit 1.0 cos(wt), pins 0.4 - 0.2j (as phasors): Y = (1 / (0.4 - 0.2j) - 1) / 100
        import numpy as np
        t = np.arange(0, 200e-9, 2e-12)
        w = 2 * math.pi * 1.5e9
        with tempfile.TemporaryDirectory() as tmp:
            np.savetxt(os.path.join(tmp, "node_src.txt"), np.c_[t, np.cos(w * t)])
            np.savetxt(os.path.join(tmp, "node_pin.txt"), np.c_[t, 0.4 * np.cos(w * t) + 0.2 * np.sin(w * t)])
            y = model.pin_admittance(tmp, 1.5e9, 50.0)
            want = (1 / complex(0.4, -0.2) - 1) / 100
            self.assertAlmostEqual(abs(y - want), 0.0, places=9)
            self.assertGreater(y.imag, 0.0)                      # the pins lag: capacitive

    def test_band_record(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "band.csv")
            with open(path, "w") as fh:
                fh.write("# generated by a test\nrf_ghz,tt,ss_cold\n0.50,4.5,4.0\n0.75,4.25,\n")
            rows, first = model.read_band(path)
            self.assertEqual(rows, {"tt": {0.5: 4.5, 0.75: 4.25}, "ss_cold": {0.5: 4.0}})
            self.assertEqual(first, "generated by a test")


class Table(unittest.TestCase):
    ROWS = {"tt": plain(), "ss_cold": plain(GI=[0.01, 0.02, 0.03, 0.025], T_WAKE_NS=80.0)}

    def test_text(self):
        lines = model.table(self.ROWS, "test runs").splitlines()
        self.assertTrue(lines[0].startswith("// generated by tools/model.py --table from test runs"))
        self.assertIn('localparam bit  P_KNOWN   = CORNER == "tt" || CORNER == "ss_cold";', lines)
        self.assertIn("localparam real NODE_HZ_2 = 2.9e+09;", lines)
        self.assertIn('localparam real GI_1      = CORNER == "tt" ? 0.01 : CORNER == "ss_cold" ? 0.02 : 0.0;', lines)

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "p.svh")
            with open(path, "w") as fh:
                fh.write(model.table(self.ROWS, "test runs"))
            self.assertEqual(model.read_table(path), self.ROWS)

    def test_other_nodes_refused(self):
        with self.assertRaises(model.BenchError):
            model.table({"tt": plain(), "ss_hot": plain(NODE_HZ=[0.5e9, 1.4e9, 2.9e9, 3.9e9])}, "x")

    def fits(self, tmp, corners, gain_miss=0.0, wake_miss=0.0):
        for c in corners:
            d = os.path.join(tmp, c, "spec", "model_fit", c)
            os.makedirs(d)
            with open(os.path.join(d, "fit.json"), "w") as fh:
                json.dump({"corner": c, "params": plain(GI=[0.01 * len(c)] * 4),
                           "rounds": [{"gain_error_db": [0.0, gain_miss if c == "ss_hot" else 0.0, 0.0, 0.0],
                                       "im3_error_db": [0.0] * 4}],
                           "transistors": {"wake_ns": 40.0},
                           "model": {"wake_ns": 40.0 + (wake_miss if c == "tt" else 0.0)}}, fh)
        return [os.path.join(tmp, c) for c in corners]

    def test_from_runs(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "params.svh")
            model.make_table(self.fits(tmp, model.CORNERS), out)
            rows = model.read_table(out)
            self.assertEqual(sorted(rows), sorted(model.CORNERS))
            self.assertEqual(rows["ss_cold"]["GI"], [0.07] * 4)
            with open(out) as fh:
                self.assertIn("tt/spec/model_fit/tt/fit.json", fh.readline())

    def test_unsettled_or_missed_fails(self):
        for kw in ({"gain_miss": 0.02}, {"wake_miss": 10.0}):
            with tempfile.TemporaryDirectory() as tmp:
                with self.assertRaises(model.BenchError, msg=kw):
                    model.make_table(self.fits(tmp, model.CORNERS, **kw), os.path.join(tmp, "p.svh"))

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(model.BenchError):
                model.make_table(self.fits(tmp, model.CORNERS[:3]), os.path.join(tmp, "p.svh"))


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH")
class ModelRuns(unittest.TestCase):
    """the model through its bench, on tables with known answers"""

    def build(self, tmp, p, rs=50.0):
        path = os.path.join(tmp, "p.svh")
        with open(path, "w") as fh:
            fh.write(model.table({"tt": p}, "a known-answer test"))
        return model.compile_model(tmp, path, "tt", rs=rs)

    def amp(self, p, flo=2.4e9, vrf=post.VRF_GAIN, rs=50.0):
        """IF amplitude of one tone 100 MHz above flo, EN at 10 ns, over 30 to 130 ns."""
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, p, rs)
            t, v, _ = model.run_model(vvp, tmp, "g", frf=flo + 100e6, flo=flo, vrf=vrf, vrf2=0.0, ten=10e-9,
                                      tstop=130e-9, tsave=0.0, dtout=2e-12)
            return post.tone(t, v, 100e6, 30e-9, 130e-9)

    def gain(self, p, **kw):
        return post.pcg_db(self.amp(p, **kw), post.VRF_GAIN)

    def test_plain_0db(self):
        self.assertAlmostEqual(self.gain(plain()), 0.0, delta=0.005)

    def test_division_gi_pole(self):
        # GIN = 0: the pins open, twice the voltage, +6.02 dB; GI halved, -6.02 dB; a pole at the IF, -3.01 dB
        g = self.gain(plain(GIN=[0.0] * 4, GI=[0.005] * 4, F_POLE_HZ=100e6))
        self.assertAlmostEqual(g, -3.0103, delta=0.01)

    def test_input_capacitance(self):
        # CIN's susceptance at 2.5 GHz equal to the node's 0.02 S of conductance: the pins' voltage falls by sqrt 2
        c = 0.02 / (2 * math.pi * 2.5e9)
        self.assertAlmostEqual(self.gain(plain(CIN=[c] * 4)), -3.0103, delta=0.01)

    def test_interpolation(self):
        # GI 1, 2, 3, 4 (x 0.01) at the nodes: LO 2.4 GHz is 2/3 of the way from 1.4 to 2.9 GHz, GI 2.667; below
        # the lowest node GI_0, above the highest GI_3
        p = plain(GI=[0.01, 0.02, 0.03, 0.04])
        self.assertAlmostEqual(self.gain(p, flo=2.4e9), 20 * math.log10(8 / 3), delta=0.02)
        self.assertAlmostEqual(self.gain(p, flo=0.3e9), 0.0, delta=0.02)
        self.assertAlmostEqual(self.gain(p, flo=3.95e9), 20 * math.log10(4), delta=0.02)

    def test_susceptance_interpolated(self):
        # the same susceptance, 0.02 S, at every node's RF (CIN_k = 0.02 / 2 pi (f_k + 100 MHz)) beside GIN 0.01 and
        # the source's 0.01: the pins fall by sqrt 2 at every LO, between the nodes too (a capacitance interpolated
        # straight would not hold 0.02 S there)
        cin = [0.02 / (2 * math.pi * (f + 100e6)) for f in NODES]
        for flo in (0.9e9, 2.4e9):
            self.assertAlmostEqual(self.gain(plain(CIN=cin), flo=flo), -3.0103, delta=0.02, msg=flo)

    def test_source_resistance(self):
        # 500 ohm a side with ten times the open-circuit voltage (the same Norton current): the pins see
        # 1 / (1/1000 + GIN) in place of 1 / (1/100 + GIN), 0.02 / 0.011
        a50 = self.amp(plain())
        a500 = self.amp(plain(), vrf=10 * post.VRF_GAIN, rs=500.0)
        self.assertAlmostEqual(20 * math.log10(a500 / a50), 20 * math.log10(0.02 / 0.011), delta=0.01)

    def test_iref_off(self):
        # below IREF_ON_A the mixer is off: no IF at all
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, plain())
            t, v, _ = model.run_model(vvp, tmp, "g", ten=10e-9, tstop=60e-9, iref=4e-6)
            self.assertEqual(max(abs(v)), 0.0)
            t, v, _ = model.run_model(vvp, tmp, "g", ten=10e-9, tstop=60e-9, iref=6e-6)
            self.assertGreater(max(abs(v)), 0.01)

    def test_intercept(self):
        # two tones of A = vrf at the pins, VIP3 = 10 A: IM3 A^3 / VIP3^2, fundamentals A - 3 A^3 / VIP3^2, so
        # IM3 reads 20 log(0.01 / 0.97) = -39.74 dBc
        p = plain(VIP3=[10 * post.VRF_IIP3] * 4)
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, p)
            t, v, _ = model.run_model(vvp, tmp, "two", **dict(model.two_tone_plus(2.4e9), ten=10e-9,
                                                               tstop=130e-9, tsave=0.0))
            _, im3 = model.two_tone(t, v, 30e-9, 130e-9)
            self.assertAlmostEqual(im3, 20 * math.log10(0.01 / 0.97), delta=0.02)

    def test_diode_share(self):
        # a current source (1 Mohm a side) into the node, pins at A = VIP3 / 10: with KD = 0 the cubic on the pins'
        # voltage reads -39.74 dBc as above; with KD = 1 the node's whole conductance is the diodes', whose current
        # is then the source's: y = i_s / GIN, no IM3 but for the curvature term's one-step lag (30 dB under)
        rs, a = 1e6, post.VRF_IIP3
        vrf = a * 0.01 * rs                                  # i_s = GIN A, behind rs
        for kd, want in ((0.0, 20 * math.log10(0.01 / 0.97)), (1.0, None)):
            p = plain(VIP3=[10 * a] * 4, KD=kd)
            with tempfile.TemporaryDirectory() as tmp:
                vvp = self.build(tmp, p, rs=rs)
                t, v, _ = model.run_model(vvp, tmp, "two", **dict(model.two_tone_plus(2.4e9, vrf), ten=10e-9,
                                                                   tstop=130e-9, tsave=0.0))
                a1, im3 = model.two_tone(t, v, 30e-9, 130e-9)
            if want is None:
                self.assertLess(im3, -70.0)
                self.assertAlmostEqual(a1, 100 * 0.01 * a, delta=1e-4 * a)   # GI y into the 100 ohm load
            else:
                self.assertAlmostEqual(im3, want, delta=0.02)

    def test_wake(self):
        p = plain(T_OS_NS=20.0, T_WAKE_NS=40.0)
        with tempfile.TemporaryDirectory() as tmp:
            vvp = self.build(tmp, p)
            # EN at 10 ns, low from 25 to 30 ns (inside the one-shot), up again: PRE 10..25, 30..50 ns; ENDLY at 50 ns
            t, v, edges = model.run_model(vvp, tmp, "w", frf=2.5e9, flo=2.4e9, vrf=post.VRF_GAIN, ten=10e-9,
                                          toff=25e-9, ten2=30e-9, tstop=200e-9, tsave=0.0, dtout=2e-12)
            pre = [(e[1], round(e[2] * 1e9, 6)) for e in edges if e[0] == "PRE"]
            self.assertEqual(pre, [("1", 10.0), ("0", 25.0), ("1", 30.0), ("0", 50.0)])
            endly = [(e[1], round(e[2] * 1e9, 6)) for e in edges if e[0] == "ENDLY"]
            self.assertEqual(endly, [("1", 50.0)])
            self.assertEqual(max(abs(v[(t > 25.5e-9) & (t < 50e-9)])), 0.0)   # no IF in power-down or precharge
            # within 1 dB 40 ns after the last rise, and not 10 ns before: the wake windows read 40 ns
            self.assertAlmostEqual(post.wake_time(t, v, t_en=30e-9)["t_wake_ns"], 40.0, delta=1e-6)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH")
class FitRuns(unittest.TestCase):
    """the fit's rounds on a transistor stand-in made by the model itself: its table comes back"""

    def test_fit_returns_table(self):
        truth = plain(GI=[0.03, 0.028, 0.022, 0.018], VIP3=[0.8, 0.7, 0.6, 0.5],
                      GIN=[0.009, 0.010, 0.012, 0.014], CIN=[0.8e-12, 0.6e-12, 0.4e-12, 0.35e-12],
                      F_POLE_HZ=1 / (2 * math.pi * 80.0 * 3.08e-12), T_OS_NS=40.0, T_WAKE_NS=50.0)
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "truth.svh")
            with open(path, "w") as fh:
                fh.write(model.table({"tt": truth}, "the stand-in"))
            folder = os.path.join(tmp, "truth")
            vvp = model.compile_model(folder, path, "tt")
            work = []
            for k, f in enumerate(NODES):
                work.append((vvp, folder, f"g{k}", model.one_tone_plus(f, f + 100e6)))
                work.append((vvp, folder, f"t{k}", model.two_tone_plus(f)))
            res = model.run_many(8, work)
            tr = {"nodes": [], "pre_end_ns": 40.0, "wake_ns": 50.0}
            for k, f in enumerate(NODES):
                t, v, _ = res[2 * k]
                a = model.one_tone(t, v, *model.WINDOW)
                t, v, _ = res[2 * k + 1]
                _, im3 = model.two_tone(t, v, *model.WINDOW)
                y = complex(truth["GIN"][k], truth["CIN"][k] * 2 * math.pi * (f + 100e6))
                tr["nodes"].append({"amp_v": a, "im3_dbc": im3, "rout_ohm": 200.0, "y": [y.real, y.imag]})
            os.makedirs(os.path.join(tmp, "fit"))
            p, log = model.fit(tr, NODES, "typ", os.path.join(tmp, "fit"), "tt", 8)
            self.assertEqual(p["KD"], 0.0)                       # no high-impedance figures: KD stays 0
            for k in range(4):
                self.assertAlmostEqual(p["GI"][k] / truth["GI"][k], 1.0, delta=0.003)
                self.assertAlmostEqual(p["VIP3"][k] / truth["VIP3"][k], 1.0, delta=0.01)
                self.assertAlmostEqual(p["GIN"][k], truth["GIN"][k], delta=1e-12)
                self.assertAlmostEqual(p["CIN"][k], truth["CIN"][k], delta=1e-20)
            # the pole from rout 200 ohm a side: 400 ohm across the filter's 100, with CIF
            self.assertAlmostEqual(p["F_POLE_HZ"], 1 / (2 * math.pi * 80.0 * 3.08e-12), delta=1.0)


class KdSearch(unittest.TestCase):
    """the secant on KD, with the model's runs replaced by a known IM3 error curve"""

    def search(self, err):
        calls = []
        saved = model.fit_nodes, model.source_errors

        def nodes(tr, p, work, corner, jobs, log):
            log.append({"KD": p["KD"]})

        def source(p, src, lo, work, corner, jobs):
            calls.append(p["KD"])
            return 0.0, err(p["KD"]), 0.0

        model.fit_nodes, model.source_errors = nodes, source
        try:
            tr = {"nodes": [{"rout_ohm": 200.0, "y": [0.01, 0.001]}] * 4, "pre_end_ns": 40.0, "wake_ns": 50.0,
                  "source": {}}
            p, _ = model.fit(tr, NODES, "typ", "/nonexistent", "tt", 1)
        finally:
            model.fit_nodes, model.source_errors = saved
        return p["KD"], calls

    def test_root_found(self):
        # e = 1.5 - 2.5 KD^2: root at KD = sqrt(0.6)
        kd, calls = self.search(lambda k: 1.5 - 2.5 * k * k)
        self.assertAlmostEqual(1.5 - 2.5 * kd * kd, 0.0, delta=model.KD_TOL_DB)
        self.assertLessEqual(len(calls), model.KD_ROUNDS)
        self.assertEqual(calls[:2], [0.0, 0.5])

    def test_no_root_held_at_one(self):
        # the error stays positive up to KD = 1: KD ends at 1, not beyond
        kd, calls = self.search(lambda k: 2.0 - k)
        self.assertEqual(kd, 1.0)
        self.assertLessEqual(len(calls), model.KD_ROUNDS)

    def test_floor_keeps_the_best(self):
        # the error never comes within the tolerance (a floor of 0.3 dB at KD = 0.6): KD ends at the best one tried
        err = lambda k: 0.3 + 4 * (k - 0.6) ** 2
        kd, calls = self.search(err)
        self.assertEqual(len(calls), model.KD_ROUNDS)
        self.assertEqual(kd, min(calls, key=lambda k: abs(err(k))))

    def test_met_at_zero(self):
        kd, calls = self.search(lambda k: 0.01)
        self.assertEqual((kd, calls), (0.0, [0.0]))


class Records(unittest.TestCase):
    def test_committed_table_reads(self):
        rows = model.read_table(os.path.join(ROOT, "model", "params.svh"))
        self.assertEqual(sorted(rows), sorted(model.CORNERS))


if __name__ == "__main__":
    unittest.main()
