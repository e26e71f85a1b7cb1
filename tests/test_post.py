#!/usr/bin/env python3
"""Known-answer tests of benches/post.py (`make unit`; `make test` runs them before signoff).

The inputs are in tests/cases/, written by tests/make_cases.py from tones of known amplitude; each test states
the figure that post.py must give and a tolerance tight enough to catch a factor of 2 in amplitude (6 dB),
swapped IM3 tones or a sign. The broken inputs must make post.py exit non-zero.
"""
import filecmp
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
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
    def test_known_leak(self):
        self.assertAlmostEqual(post.leak(case("leak"))["lo_if_db"], -40.0, delta=0.01)


class Noise(unittest.TestCase):
    def test_290k(self):
        # 10 dB at 85 C, where the old normalisation to the corner's temperature read 0.9 dB low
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
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), what], env=env,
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
