"""tests/test_nf_transient.py: known-answer tests of tools/nf_transient.py's measurement code

inputs:  made here: seeded Gaussian noise of known density, PWL noise as the bench writes it, small ngspice-like
         logs and netlists in the extracted core's form
use:     python3 -m unittest discover -s tests
"""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import nf_transient as nt  # noqa: E402
import post  # noqa: E402

# a flat core in the form of the merged extraction (one device a line: d g s b model), the four switches with
# INP/INN on either terminal
CORE = """* test core
.subckt fusmir_core VDD VSS INP INN IFP IFN LOA LOB VBP VCAS ENB
XM0 IFP VCAS xp VSS sg13_lv_nmos w=5u l=0.13u m=40
XM1 INN VBP VDD VDD sg13_lv_pmos w=10u l=0.5u m=26
XM2 INP LOA gp VSS sg13_lv_nmos w=5u l=0.2u m=6
XM3 INP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u m=26
XM4 VSS gn xn VSS sg13_lv_nmos w=5u l=0.13u m=40
XM5 IFN VCAS xn VSS sg13_lv_nmos w=5u l=0.13u m=40
XM6 IFP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u m=86
XM7 VSS gp xp VSS sg13_lv_nmos w=5u l=0.13u m=40
XM8 INN INN VSS VSS sg13_lv_nmos w=5u l=0.13u m=10
XM9 VSS ENB gn VSS sg13_lv_nmos w=1u l=0.13u m=1
XM10 IFN VBP VDD VDD sg13_lv_pmos w=10u l=0.5u m=86
XM11 gn LOB INP VSS sg13_lv_nmos w=5u l=0.2u m=6
XM12 INN LOB gp VSS sg13_lv_nmos w=5u l=0.2u m=6
XM13 INP INP VSS VSS sg13_lv_nmos w=5u l=0.13u m=10
XM15 INN LOA gn VSS sg13_lv_nmos w=5u l=0.2u m=6
X171 gn INN VSS rppd l=96u w=0.5u
C1 gp VSS 1f
.ends fusmir_core
"""


def white(n, dt, density, seed):
    """Gaussian samples of one-sided density `density` (unit^2/Hz) at step dt."""
    return np.random.default_rng(seed).standard_normal(n) * math.sqrt(density / (2 * dt))


class Density(unittest.TestCase):
    def test_white_noise_under_drift_and_lo_tones(self):
        dt, t0, t1, s = 5e-12, 80e-9, 1080e-9, 1e-18
        t = np.arange(int(round(1100e-9 / dt))) * dt
        v = white(len(t), dt, s, 1)
        v += 0.6 + 0.01 * (t / t[-1]) ** 2 + 5e-3 * np.exp(-t / 20e-9)     # settling and drift
        for k in (1, 2, 3):                                                 # LO feed-through, 2 mV and harmonics
            v += 2e-3 / k * np.sin(2 * np.pi * k * 2.4e9 * t + 0.3 * k)
        est, rel = nt.band_density(t, v, t0, t1)
        self.assertAlmostEqual(rel, math.sqrt(nt.tukey(200000).__pow__(4).sum() * 200000
                                              / nt.tukey(200000).__pow__(2).sum() ** 2 / 40), places=6)
        self.assertLess(rel, 0.2)
        self.assertLess(abs(est / s - 1), 3 * rel)

    def test_relative_error_is_what_it_says(self):
        dt, s, ratios = 5e-12, 1.0, []
        t = np.arange(40000) * dt
        for seed in range(40):
            est, rel = nt.band_density(t, white(len(t), dt, s, 100 + seed), 0, 200e-9, band=(1e9, 3e9))
            ratios.append(est / s)
        spread = float(np.std(ratios))
        self.assertLess(abs(float(np.mean(ratios)) - 1), 3 * rel / math.sqrt(40))
        self.assertLess(abs(spread / rel - 1), 0.35)

    def test_window_outside_the_waveform_fails(self):
        t = np.arange(1000) * 5e-12
        with self.assertRaises(nt.BenchError):
            nt.band_density(t, np.zeros(1000), 0, 10e-9)

    def test_non_uniform_grid_fails(self):
        t = np.cumsum(np.r_[0, np.full(999, 5e-12)])
        t[500:] += 1e-12
        with self.assertRaises(nt.BenchError):
            nt.band_density(t, np.zeros(1000), 0, 4e-9, band=(1e9, 50e9))

    def test_nan_fails(self):
        t = np.arange(4000) * 5e-12
        v = np.zeros(4000)
        v[100] = np.nan
        with self.assertRaises(nt.BenchError):
            nt.band_density(t, v, 0, 20e-9, band=(1e9, 50e9))


class Pwl(unittest.TestCase):
    def pwl_density(self, band, seed=3):
        """The band density of the bench's PWL (samples every TS, linear between), sampled 10 times finer."""
        ts, s1 = nt.TS, 1e-20
        n = 40000
        x = np.random.default_rng(seed).standard_normal(n) * nt.pwl_sigma(s1, ts)
        tf = np.arange((n - 1) * 10) * ts / 10
        v = np.interp(tf, np.arange(n) * ts, x)
        est, rel = nt.band_density(tf, v, 0, tf[-1] - tf[-1] % (ts / 10 * 1000), band=band)
        return est / s1, rel

    def test_low_frequency_density_is_the_target(self):
        r, rel = self.pwl_density((1e9, 13e9))
        self.assertLess(abs(r - 1), 3 * rel + 0.01)

    def test_roll_off_is_sinc_to_the_fourth(self):
        # at 60 GHz f TS = 0.3: sinc^4 is -2.66 dB, sinc^2 (a zero-order hold) would be -1.33 dB
        r, rel = self.pwl_density((55e9, 65e9))
        expect = float(np.mean(np.sinc(np.linspace(55e9, 65e9, 101) * nt.TS) ** 4))
        self.assertLess(abs(r / expect - 1), 3 * rel)
        self.assertAlmostEqual(nt.pwl_rolloff_db(60e9), 40 * math.log10(math.sin(0.3 * math.pi) / (0.3 * math.pi)))

    def test_roll_off_at_the_folding_frequencies(self):
        self.assertAlmostEqual(nt.pwl_rolloff_db(2.5e9), -0.00446, places=4)
        self.assertAlmostEqual(nt.pwl_rolloff_db(7.3e9), -0.0381, places=3)
        self.assertAlmostEqual(nt.pwl_rolloff_db(12.1e9), -0.1044, places=3)

    def test_sigma(self):
        self.assertAlmostEqual(nt.pwl_sigma(2e-20, 5e-12), 4.4721359e-05, places=10)


class NoiseFigure(unittest.TestCase):
    def test_at_290_kelvin_a_doubled_density_is_3_db(self):
        self.assertAlmostEqual(nt.nf_from_ratio(2.0, 290 - 273.15), 10 * math.log10(2), places=9)
        self.assertAlmostEqual(nt.nf_from_ratio(1.0, 27.0), 0.0, places=12)

    def test_agrees_with_post_nf_db(self):
        # the noise bench's inoise holds the source's 4 k Tc R; a density ratio r is inoise^2 = r 4 k Tc R
        for temp_c in (-40.0, 27.0, 85.0):
            for r in (1.5, 20.0, 30.0):
                inoise = math.sqrt(r * 4 * post.K_B * (273.15 + temp_c) * post.RS_DIFF)
                self.assertAlmostEqual(nt.nf_from_ratio(r, temp_c), post.nf_db(inoise, temp_c), places=9)

    def test_impossible_ratio_fails(self):
        with self.assertRaises(nt.BenchError):
            nt.nf_from_ratio(-5.0, 27.0)

    def test_sigma(self):
        # at 290 K and a ratio of 20, F = 20: 10/ln10 * hypot(0.1, 0.1)
        s = nt.nf_sigma_db(20.0, 0.1, 0.1, 290 - 273.15)
        self.assertAlmostEqual(s, 10 / math.log(10) * math.hypot(0.1, 0.1), places=9)


class Logs(unittest.TestCase):
    LOG = """Doing analysis at TEMP = 27.000000
nf_begin phase_a
frequency = 2.500000e+09
inoise_spectrum = 6.0e-09
onoise_n.xdut.xcore.xm3.nsg13_lv_pmos = 2.0e-10
onoise_n.xdut.xcore.xm3.nsg13_lv_pmos_flicker = 0.000000e+00
onoise_n.xdut.xcore.xm3.nsg13_lv_pmos_flicker = 1.0e-17
onoise_r.xdut.xlo.xrba.nr1_body 1/f noise = 1.772907e-16
onoise_rrfp = 1.4e-10
onoise_rrfp = 1.4e-10
onoise_spectrum = 9.5e-10
nf_end phase_a
z_m7_p_xm3 = 7.5
"""

    def test_section(self):
        sec = nt.noise_section(self.LOG, "phase_a")
        self.assertEqual(sec["onoise_spectrum"], 9.5e-10)
        self.assertEqual(sec["onoise_n.xdut.xcore.xm3.nsg13_lv_pmos"], 2.0e-10)
        self.assertEqual(sec["onoise_rrfp"], 1.4e-10)
        self.assertIsNone(sec["onoise_n.xdut.xcore.xm3.nsg13_lv_pmos_flicker"])
        self.assertIn("onoise_r.xdut.xlo.xrba.nr1_body 1/f noise", sec)

    def test_missing_section_or_total_or_garbled_line_fails(self):
        with self.assertRaises(nt.BenchError):
            nt.noise_section(self.LOG, "phase_b")
        with self.assertRaises(nt.BenchError):
            nt.noise_section(self.LOG.replace("onoise_spectrum = 9.5e-10\n", ""), "phase_a")
        with self.assertRaises(nt.BenchError):
            nt.noise_section(self.LOG.replace("onoise_rrfp = 1.4e-10\nonoise_rrfp", "onoise_rrfp = 1.4e-\nonoise_rrfp"),
                             "phase_a")

    def test_printed(self):
        self.assertEqual(nt.printed(self.LOG, "z_m7_p_xm3"), 7.5)
        with self.assertRaises(nt.BenchError):
            nt.printed(self.LOG, "z_m7_n_xm1")
        with self.assertRaises(nt.BenchError):
            nt.printed(self.LOG + "z_m7_p_xm3 = 7.6\n", "z_m7_p_xm3")

    def test_missing_or_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(nt.BenchError):
                nt.if_density(d, 0, 1e-9, nt.BAND)
            with open(os.path.join(d, "tran_if.txt"), "w") as fh:
                fh.write("0 1\n5e-12 x\n")
            with self.assertRaises(nt.BenchError):
                nt.if_density(d, 0, 1e-9, nt.BAND)


class Core(unittest.TestCase):
    def test_roles(self):
        taps = nt.core_taps(CORE)
        roles = {t["name"]: (t["role"], t["side"], t.get("phase")) for t in taps}
        self.assertEqual(roles, {
            "xm0": ("m2c", "p", None), "xm5": ("m2c", "n", None), "xm1": ("m7", "n", None),
            "xm3": ("m7", "p", None), "xm6": ("m8", "p", None), "xm10": ("m8", "n", None),
            "xm8": ("m1", "n", None), "xm13": ("m1", "p", None), "xm7": ("m2", "p", None),
            "xm4": ("m2", "n", None), "xm2": ("sw", "p", "a"), "xm15": ("sw", "n", "a"),
            "xm11": ("sw", "p", "b"), "xm12": ("sw", "n", "b")})
        m2 = {t["name"]: (t["n1"], t["n2"]) for t in taps if t["role"] == "m2"}
        self.assertEqual(m2, {"xm7": ("XP", "VSS"), "xm4": ("XN", "VSS")})

    def test_switch_gets_a_series_source_at_its_inp_end(self):
        taps = nt.core_taps(CORE)
        text = nt.core_with(CORE, taps, "probe")
        lines = text.splitlines()
        self.assertIn("XM11 gn LOB ns_xm11 VSS sg13_lv_nmos w=5u l=0.2u m=6", lines)
        self.assertIn("XM2 ns_xm2 LOA gp VSS sg13_lv_nmos w=5u l=0.2u m=6", lines)
        self.assertIn("Vns_sw_bp_xm11 INP ns_xm11 dc 0 ac 0", lines)
        self.assertIn("Ins_m7_p_xm3 INP VDD dc 0 ac 0", lines)
        tran = nt.core_with(CORE, taps, "tran").splitlines()
        self.assertIn("Ans_sw_ap_xm2 [%vd(INP ns_xm2)] fs_sw_ap_xm2", tran)
        self.assertIn("Ans_m2_p_xm7 [%id(XP VSS)] fs_m2_p_xm7", tran)
        gains = {t["src"]: 2.0 for t in taps}
        rep = nt.core_with(CORE, taps, "replay", values=gains).splitlines()
        self.assertIn("Ens_sw_an_xm15 INN ns_xm15 nz_sw_an_xm15 0 2", rep)
        self.assertIn("Gns_m8_n_xm10 IFN VDD nz_m8_n_xm10 0 2", rep)
        # every device and capacitor kept
        for mode_text in (text, "\n".join(tran)):
            self.assertEqual(sum(ln.startswith(("XM", "X171", "C1")) for ln in mode_text.splitlines()), 17)

    def test_missing_device_or_hierarchical_core_fails(self):
        with self.assertRaises(nt.BenchError):
            nt.core_taps(CORE.replace("XM10 IFN VBP VDD VDD sg13_lv_pmos w=10u l=0.5u m=86\n", ""))
        hier = (".subckt fusmir_core VDD VSS INP INN IFP IFN LOA LOB VBP VCAS ENB\n"
                "xin VDD VSS INP INN VBP ENB fusmir_input\n.ends\n")
        with self.assertRaises(nt.BenchError):
            nt.core_taps(hier)
        with self.assertRaises(nt.BenchError):
            nt.core_taps("* nothing\n")

    def test_sizing(self):
        taps = nt.core_taps(CORE)
        sec_a, sec_b, z = {}, {}, {}
        for i, t in enumerate(taps + nt.RESISTORS):
            c = 1e-10 * (i + 1)
            (sec_b if t.get("phase") == "b" else sec_a)[nt.contribution_name(t)] = c
            z[t["src"]] = 2.0 + i
        total = math.sqrt(sum(v ** 2 for v in sec_a.values()) * 1.25)       # 80 % covered
        sec_a["onoise_spectrum"] = total
        dens, cover = nt.size_sources(taps, sec_a, sec_b, z, 27.0)
        for i, t in enumerate(taps + nt.RESISTORS):
            if t["role"] in ("rs", "rl"):
                self.assertAlmostEqual(dens[t["src"]] / (4 * post.K_B * 300.15 / 50), 1.0, places=12)
            else:
                self.assertAlmostEqual(dens[t["src"]] / ((1e-10 * (i + 1)) ** 2 / (2.0 + i) ** 2), 1.0, places=12)
        self.assertAlmostEqual(cover, 0.8, places=12)
        del sec_a[nt.contribution_name(taps[0])]
        with self.assertRaises(nt.BenchError):
            nt.size_sources(taps, sec_a, sec_b, z, 27.0)

    def test_shares(self):
        res = {"onoise_v2hz": 10.0, "contribution": {
            "rrfp": 1.0, "rrfn": 1.0, "m7_p_xm3": 1.0, "m1_n_xm8": 1.0, "sw_ap_xm2": 2.0, "sw_bp_xm11": 2.0,
            "m2_p_xm7": 1.0, "m2c_n_xm5": 0.0, "m8_p_xm6": 1.0, "rifp": 1.0}}
        sh = nt.shares(res)
        for g, v in {"rs": 0.2, "pre": 0.2, "sw": 0.4, "post": 0.3}.items():
            self.assertAlmostEqual(sh[g], v, places=12)
        self.assertEqual(set(sh), {"rs", "pre", "sw", "post"})


if __name__ == "__main__":
    unittest.main()
