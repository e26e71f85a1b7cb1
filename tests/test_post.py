#!/usr/bin/env python3
"""tests/test_post.py: known-answer tests of tools/post.py (make unit; make test runs them before signoff)

inputs:  tests/cases/, written by tests/make_cases.py from tones of known amplitude
checks:  the figure post.py must give, to a tolerance that catches a factor of 2 in amplitude (6 dB), swapped
         IM3 tones or a sign; broken inputs must make post.py exit non-zero
"""
import filecmp
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import post  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Dft(unittest.TestCase):
    def test_gain_tone(self):
        # 0.02 V of IF into 100 ohm from -30 dBm available: 3.0103 dB; DC, the LO and the image are rejected
        self.assertAlmostEqual(post.gain(case("gain"))["pcg_db"], 10 * math.log10(2), delta=0.01)

    def test_pcg_known(self):
        self.assertAlmostEqual(post.pcg_db(0.02, 14.142e-3), 3.0103, delta=0.001)
        self.assertAlmostEqual(post.pcg_db(0.01, 14.142e-3), 3.0103 - 6.0206, delta=0.001)

    def test_phasor(self):
        # 0.3 cos(2 pi 100 MHz t + 0.7) over 100 ns: 0.3 e^(0.7j); a sine is a cosine 90 degrees late
        t = np.arange(0, 200e-9, 5e-12)
        z = post.phasor(t, 0.3 * np.cos(2 * np.pi * 100e6 * t + 0.7), 100e6, 100e-9, 200e-9)
        self.assertAlmostEqual(z.real, 0.3 * np.cos(0.7), places=9)
        self.assertAlmostEqual(z.imag, 0.3 * np.sin(0.7), places=9)
        z = post.phasor(t, np.sin(2 * np.pi * 100e6 * t), 100e6, 100e-9, 200e-9)
        self.assertAlmostEqual(abs(z - (-1j)), 0.0, places=9)

    def test_window_not_whole_periods(self):
        t, v = post.load("gain_if.txt", folder=case("gain"))
        with self.assertRaises(post.PostError):
            post.tone(t, v, 100e6, 100e-9, 195e-9)


class Band(unittest.TestCase):
    def test_spread_both_orders(self):
        for name in ("band", "band_reversed"):
            figs = post.band(case(name))
            self.assertAlmostEqual(figs["spread_db"], 1.11, delta=0.01, msg=name)
        self.assertAlmostEqual(post.band(case("band"))["g0g5_db"], 4.72, delta=0.01)
        self.assertAlmostEqual(post.band(case("band_reversed"))["g0g5_db"], 5.83, delta=0.01)

    def test_spread_plain(self):
        self.assertAlmostEqual(post.spread([4.72, 5.43, 5.83]), 1.11, places=9)
        self.assertAlmostEqual(post.spread([5.83, 5.43, 4.72]), 1.11, places=9)
        self.assertAlmostEqual(post.spread([-2.0, 1.0, -0.5]), 3.0, places=9)


class BandSweep(unittest.TestCase):
    """The long sweep (benches/band_sweep.sp): 15 points, the lowest (2.5 dB) at 1.25 GHz and the highest
    (6.9 dB) at 3.25 GHz, neither at an end; a missing, garbled or cut point must fail the whole sweep."""

    GAINS = (4.6, 4.7, 4.8, 2.5, 5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 6.9, 5.8, 5.9, 6.0)

    def run_post(self, folder):
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "post.py"), "band_sweep"], env=env,
                              capture_output=True, text=True)

    def broken_copy(self, tmp, name, how):
        """The band_sweep case copied into tmp with the point name broken: removed, garbled or cut short."""
        for f in os.listdir(case("band_sweep")):
            shutil.copy(os.path.join(case("band_sweep"), f), tmp)
        path = os.path.join(tmp, name)
        with open(path) as fh:
            lines = fh.read().splitlines(True)
        if how == "missing":
            os.remove(path)
        else:
            with open(path, "w") as fh:
                fh.writelines(lines[:300] + ["Error: timestep too small\n"] + lines[300:] if how == "garbled"
                              else lines[:300])
        return tmp

    def test_known_gains(self):
        figs = post.band_sweep(case("band_sweep"))
        self.assertEqual(len(post.SWEEP_MHZ), 15)
        for mhz, g in zip(range(500, 4001, 250), self.GAINS):
            self.assertAlmostEqual(figs[f"g_{mhz:04d}_db"], g, delta=0.01, msg=mhz)
        self.assertAlmostEqual(figs["spread_db"], 4.4, delta=0.01)
        self.assertAlmostEqual(figs["f_gmin_ghz"], 1.25, places=9)
        self.assertAlmostEqual(figs["f_gmax_ghz"], 3.25, places=9)

    def test_prints_every_point(self):
        res = self.run_post(case("band_sweep"))
        self.assertEqual(res.returncode, 0, msg=res.stderr)
        names = [line.split(" = ")[0] for line in res.stdout.splitlines()]
        self.assertEqual(names, [f"g_{mhz:04d}_db" for mhz in range(500, 4001, 250)]
                         + ["spread_db", "f_gmin_ghz", "f_gmax_ghz"])
        self.assertIn("g_1250_db = 2.5", res.stdout)

    def test_broken_point_fails(self):
        for how, name in (("missing", "band_sweep_4000.txt"), ("garbled", "band_sweep_2500.txt"),
                          ("cut", "band_sweep_0500.txt")):
            with tempfile.TemporaryDirectory() as tmp:
                res = self.run_post(self.broken_copy(tmp, name, how))
                self.assertNotEqual(res.returncode, 0, msg=f"{how}: {res.stdout}")
                self.assertEqual(res.stdout, "", msg=how)
                self.assertIn(name, res.stderr, msg=how)


class Iip3(unittest.TestCase):
    def test_known_im3(self):
        figs = post.iip3(case("iip3"))
        self.assertAlmostEqual(figs["pin_dbm"], -20.0, delta=0.01)
        self.assertAlmostEqual(figs["im3_dbc"], -33.979, delta=0.01)
        self.assertAlmostEqual(figs["iip3_dbm"], -3.0103, delta=0.01)


class Wake(unittest.TestCase):
    def test_step(self):
        figs = post.wake(case("wake_step"))
        self.assertAlmostEqual(figs["t_wake_ns"], 70.0, delta=1e-6)
        self.assertAlmostEqual(figs["final_db"], 10 * math.log10(2), delta=0.01)
        self.assertAlmostEqual(figs["window_ns"], 10.0, delta=1e-9)

    def test_inside_one_db(self):
        self.assertAlmostEqual(post.wake(case("wake_inside"))["t_wake_ns"], 0.0, delta=1e-6)

    def test_outside_one_db(self):
        self.assertAlmostEqual(post.wake(case("wake_outside"))["t_wake_ns"], 100.0, delta=1e-6)


class Leak(unittest.TestCase):
    """The tone is taken at the LO frequency the deck wrote (leak_lo.txt), over 100..150 ns, beside a stronger tone
    at the other LO frequency; an LO frequency whose periods do not fit the window whole, or none, must fail."""

    def test_known_leak(self):
        self.assertAlmostEqual(post.leak(case("leak"))["lo_if_db"], -40.0, delta=0.01)

    def test_known_leak_04(self):
        self.assertEqual(post.lo_frequency(case("leak_04")), 0.4e9)
        self.assertAlmostEqual(post.leak(case("leak_04"))["lo_if_db"], -31.0, delta=0.01)

    def test_window_whole_lo_periods(self):
        for f_lo, periods in ((0.4e9, 20), (1.4e9, 70), (2.4e9, 120), (3.9e9, 195)):
            t0, t1 = post.LEAK_WINDOW
            self.assertAlmostEqual((t1 - t0) * f_lo, periods, places=6)

    def test_off_grid_fails(self):
        with self.assertRaises(post.PostError):
            post.leak(case("leak_off_grid"))

    def test_no_lo_frequency_fails(self):
        with self.assertRaises(post.PostError):
            post.leak(case("leak_no_lo"))


class LeakSweep(unittest.TestCase):
    """The record of make leak-sweep from run folders laid out as signoff sim leaves them: the worst sample is the
    highest lo_if_db (least negative) and the highest if_dc_diff_ma, each with its sample; a LO frequency without
    its nominal run, or with fewer samples than the others, must fail."""

    # (LO Hz, sample, lo_if_db, if_dc_diff_ma); sample 0 is the nominal run
    RUNS = ((0.4e9, 0, -37.5, 0.010), (0.4e9, 1, -45.0, 0.250), (0.4e9, 2, -28.0, 0.050), (0.4e9, 3, -41.0, 0.120),
            (2.4e9, 0, -55.0, 0.020), (2.4e9, 1, -47.0, 0.090), (2.4e9, 2, -39.5, 0.300), (2.4e9, 3, -60.0, 0.210))

    def lay_out(self, root, runs):
        for f, sample, db, ma in runs:
            name = f"tt_flo_{f:.1f}" + (f"_sample_{sample}" if sample else "")
            folder = os.path.join(root, "nominal" if sample == 0 else "samples", "spec", "leak", name)
            os.makedirs(folder)
            with open(os.path.join(folder, "leak_lo.txt"), "w") as fh:
                fh.write(f"flo_hz = {f:g}\n")
            with open(os.path.join(folder, "post.log"), "w") as fh:
                fh.write(f"lo_if_db = {db}\n")
            with open(os.path.join(folder, "run.log"), "w") as fh:
                fh.write(f"Note: something\nif_dc_diff_ma = {ma}\nflo_hz = {f:g}\n")
        return os.path.join(root, "nominal"), os.path.join(root, "samples")

    def test_known_record(self):
        with tempfile.TemporaryDirectory() as tmp:
            rows = post.leak_sweep(*self.lay_out(tmp, self.RUNS))
        self.assertEqual([r["flo_ghz"] for r in rows], [0.4, 2.4])
        low, high = rows
        self.assertEqual((low["lo_if_db_nominal"], low["lo_if_db_worst"], low["lo_if_db_worst_sample"]), (-37.5, -28.0, 2))
        self.assertEqual((low["if_dc_diff_ma_worst"], low["if_dc_diff_ma_worst_sample"]), (0.25, 1))
        self.assertEqual((low["lo_if_samples_over_limit"], low["if_dc_samples_over_limit"], low["samples"]), (1, 1, 3))
        self.assertEqual((high["lo_if_db_worst"], high["lo_if_db_worst_sample"], high["lo_if_db_median"]), (-39.5, 2, -47.0))
        self.assertEqual((high["if_dc_diff_ma_nominal"], high["if_dc_diff_ma_worst"], high["if_dc_samples_over_limit"]), (0.02, 0.3, 2))
        text = post.leak_sweep_csv(rows, "made by a test")
        self.assertTrue(text.startswith("# made by a test\nflo_ghz,samples,"))
        self.assertIn("\n0.4000,3,-37.5000,-28.0000,2,", text)

    def test_missing_nominal_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(post.PostError):
                post.leak_sweep(*self.lay_out(tmp, [r for r in self.RUNS if r[:2] != (2.4e9, 0)]))

    def test_uneven_samples_fail(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(post.PostError):
                post.leak_sweep(*self.lay_out(tmp, [r for r in self.RUNS if r[:2] != (2.4e9, 3)]))


class Noise(unittest.TestCase):
    def test_290k(self):
        # 10 dB at 85 C; a normalisation to the corner's temperature would read 0.9 dB low
        os.environ["SIGNOFF_TEMP"] = "85"
        try:
            figs = post.noise(case("noise"))
        finally:
            del os.environ["SIGNOFF_TEMP"]
        self.assertAlmostEqual(figs["nf_dsb_db"], 10.0, delta=0.001)

    def test_source_alone_is_0db(self):
        for temp in (-40.0, 27.0, 85.0):
            kt4r = 4 * post.K_B * (273.15 + temp) * post.RS_DIFF
            self.assertAlmostEqual(post.nf_db(math.sqrt(kt4r), temp), 0.0, places=9)

    def test_needs_temperature(self):
        os.environ.pop("SIGNOFF_TEMP", None)
        with self.assertRaises(post.PostError):
            post.noise(case("noise"))


class Broken(unittest.TestCase):
    """Each broken input must make the script exit non-zero, with no figure printed."""

    def run_post(self, name, what="gain"):
        env = dict(os.environ, SIGNOFF_DIR=case(name))
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "post.py"), what], env=env,
                              capture_output=True, text=True)

    def check_fails(self, name):
        res = self.run_post(name)
        self.assertNotEqual(res.returncode, 0, msg=f"{name}: {res.stdout}")
        self.assertNotIn("pcg_db", res.stdout)

    def test_missing(self):
        self.check_fails("missing")

    def test_garbled(self):
        self.check_fails("garbled")

    def test_short(self):
        self.check_fails("short")

    def test_nonuniform(self):
        self.check_fails("nonuniform")

    def test_cut(self):
        self.check_fails("cut")

    def test_good_passes(self):
        res = self.run_post("gain")
        self.assertEqual(res.returncode, 0, msg=res.stderr)
        self.assertIn("pcg_db = 3.01", res.stdout)


class Cases(unittest.TestCase):
    def test_committed_cases_are_current(self):
        with tempfile.TemporaryDirectory() as tmp:
            subprocess.run([sys.executable, os.path.join(HERE, "make_cases.py"), tmp], check=True)
            cmp = filecmp.dircmp(tmp, CASES)
            stack, diffs = [cmp], []
            while stack:
                d = stack.pop()
                diffs += d.left_only + d.right_only + d.diff_files
                stack += d.subdirs.values()
            self.assertEqual(diffs, [], msg="tests/cases differ from tests/make_cases.py's output")


if __name__ == "__main__":
    unittest.main()
