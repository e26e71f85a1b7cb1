#!/usr/bin/env python3
"""tests/test_merge.py: known-answer tests of layout/merge_fingers.py (signoff's per-finger extraction of the
drawn core merged into the netlist the benches simulate)"""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """* a per-finger extraction
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.75p ps=4.38u w=5u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X4 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
R0 D S rppd l=96u w=0.5u
Cw0 D G 1.5e-16
.ends cell
"""


class Merge(unittest.TestCase):
    def setUp(self):
        self.out = merge_fingers.merge(EXTRACTED.splitlines(True))
        self.mos = [l.split() for l in self.out if l.startswith("XM")]

    def test_groups(self):
        # X0..X2 are one device (X1 with drain and source the other way round); X4 has another length; the
        # dummy X3 (every terminal on VSS) goes
        self.assertEqual(len(self.mos), 2)
        first = dict(w.split("=") for w in self.mos[0][6:])
        self.assertEqual(self.mos[0][1:6], ["D", "G", "S", "VSS", "sg13_lv_nmos"])
        self.assertEqual((first["w"], first["l"], first["m"]), ("5u", "0.13u", "3"))
        self.assertEqual(dict(w.split("=") for w in self.mos[1][6:])["m"], "1")

    def test_junction_totals(self):
        first = dict(w.split("=") for w in self.mos[0][6:])
        # drain net D: 1.7p (X0 ad) + 0.95p (X1 as) + 0.95p (X2 ad), over m = 3
        self.assertAlmostEqual(float(first["ad"]) * 3, 3.6e-12, delta=1e-20)
        # source net S: 0.95p (X0 as) + 0.95p (X1 ad) + 0.75p (X2 as)
        self.assertAlmostEqual(float(first["as"]) * 3, 2.65e-12, delta=1e-20)
        self.assertAlmostEqual(float(first["pd"]) * 3, 21.44e-6, delta=1e-14)
        self.assertAlmostEqual(float(first["ps"]) * 3, 15.14e-6, delta=1e-14)

    def test_rest_kept(self):
        text = "".join(self.out)
        for keep in ("R0 D S rppd l=96u w=0.5u", "Cw0 D G 1.5e-16", ".subckt cell D G S VSS", ".ends cell"):
            self.assertIn(keep, text)
        self.assertNotIn("X3 ", text)

    def test_no_devices_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge([".subckt c A\n", "C0 A 0 1f\n", ".ends c\n"])


if __name__ == "__main__":
    unittest.main()
