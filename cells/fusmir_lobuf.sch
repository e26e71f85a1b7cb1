v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_lobuf: LO buffer, per side CLI - INV1 (self-biased by RF) - INV2 - CLO - switch gates, RB to VBQ; PRE shorts RF and RB; ENB high: header MPH off, INV1 and INV2 outputs pulled to VSS (CLO at 0 V), only MPH leaks} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CLIA model=cap_cmim w=2.2e-05 l=2.2e-05 m=1 spiceprefix=X}
T {CLIA: 22x22 um, 0.73 pF, about 8 x INV1's gate capacitance: 0.71 of the 0.8 V pk-pk reaches INV1; the source sees about 80 fF (4 ps on 50 ohm)} 60 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=LOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1A l=0.13u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1A: INV1 pull-up, 36u: 2.6 x the NMOS puts the trip near VDDV/2, so RF's self-bias gives about 50 % duty} 760 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 1 {name=l3 lab=VDDV}
C {lab_pin.sym} 680 0 0 0 {name=l4 lab=XA}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=YA}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1A l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1A: INV1 pull-down, 14u: slews INV2's gate (about 130 fF) with only +-0.35 V of input overdrive} 1460 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l7 lab=YA}
C {lab_pin.sym} 1380 0 0 0 {name=l8 lab=XA}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RFA w=5e-07 l=0.00019 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RFA: 97 kohm: self-bias at the trip point; RF/(1+A) x CLI about 12 ns, well over the 2.5 ns LO period; 6 uA, no load on INV1} 2160 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=XA}
C {lab_pin.sym} 2100 30 0 1 {name=l12 lab=YA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT1NA: precharge TG across RF (INV1 in = out, about 0.6 V): a few kohm, CLI settles in ns} 60 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=XA}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=YA}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MT1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT1PA: PMOS half of the RF precharge TG (mid-rail needs both)} 760 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 1 {name=l17 lab=XA}
C {lab_pin.sym} 680 300 0 0 {name=l18 lab=PREB}
C {lab_pin.sym} 720 330 0 1 {name=l19 lab=YA}
C {lab_pin.sym} 720 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MPDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPDA: power-down pull-down of INV1's output (and its input through RF): no floating gate} 1460 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 1 {name=l21 lab=YA}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1420 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MP2A l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2A: INV2 pull-up, 40u (2.2 x the NMOS): gate duty near 50 %, LOA/LOB crossing near mid-swing} 2160 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l25 lab=VDDV}
C {lab_pin.sym} 2080 300 0 0 {name=l26 lab=YA}
C {lab_pin.sym} 2120 330 0 1 {name=l27 lab=ZA}
C {lab_pin.sym} 2120 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2A l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2A: INV2 pull-down, 18u: fast edges at the switch gates within the 3 mA budget at 3.9 GHz} 60 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=ZA}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=YA}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MZDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MZDA: power-down pull-down of INV2's output: CLO held at 0 V, so wake lifts LOA (no dip below VSS)} 760 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 570 0 1 {name=l33 lab=ZA}
C {lab_pin.sym} 680 600 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 720 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CLOA model=cap_cmim w=1.5e-05 l=1.5e-05 m=1 spiceprefix=X}
T {CLOA: 15x15 um, 0.34 pF: with the switch gates, RB, RS and the 40 fF route estimate, a gate swing near 0.8 VDD pk-pk (A = 0.4 VDD); larger lifts the wake gate peak towards the 1.6 V limit, smaller raises Ron; bottom plate on the INV2 side} 1460 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 570 0 1 {name=l37 lab=LOA}
C {lab_pin.sym} 1400 630 0 1 {name=l38 lab=ZA}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RBA w=5e-07 l=3.9e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RBA: 20 kohm: DC of LOA = VBQ; RB(CLO + Cg + route) about 12 ns = 5 x the 0.4 GHz period (about 10 % tilt): recentres the release step; low enough to keep MT2P's leak offset small} 2160 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 570 0 1 {name=l39 lab=LOA}
C {lab_pin.sym} 2100 630 0 1 {name=l40 lab=VBQ}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RSA w=5e-07 l=3e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSA: 15 kohm in series with the RB short: keeps it linear over the LOA swing (a bare PMOS rectifies); (RS + Ron)(CLO + Cg + route) about 12 ns, 3 of them in the 40 ns precharge} 60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 1 {name=l41 lab=LOA}
C {lab_pin.sym} 0 930 0 1 {name=l42 lab=QA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MT2PA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT2PA: precharge switch (a PMOS passes VBQ, about 1 V), Ron about 5 kohm; 1u/0.3u: it conducts only weakly where LOA peaks 0.4 V above VDD} 760 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 870 0 1 {name=l43 lab=QA}
C {lab_pin.sym} 680 900 0 0 {name=l44 lab=PREB}
C {lab_pin.sym} 720 930 0 1 {name=l45 lab=VBQ}
C {lab_pin.sym} 720 900 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CLIB model=cap_cmim w=2.2e-05 l=2.2e-05 m=1 spiceprefix=X}
T {CLIB: 22x22 um, 0.73 pF, about 8 x INV1's gate capacitance: 0.71 of the 0.8 V pk-pk reaches INV1; the source sees about 80 fF (4 ps on 50 ohm)} 1460 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 870 0 1 {name=l47 lab=LON}
C {lab_pin.sym} 1400 930 0 1 {name=l48 lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MP1B l=0.13u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1B: INV1 pull-up, 36u: 2.6 x the NMOS puts the trip near VDDV/2, so RF's self-bias gives about 50 % duty} 2160 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 870 0 1 {name=l49 lab=VDDV}
C {lab_pin.sym} 2080 900 0 0 {name=l50 lab=XB}
C {lab_pin.sym} 2120 930 0 1 {name=l51 lab=YB}
C {lab_pin.sym} 2120 900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN1B l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1B: INV1 pull-down, 14u: slews INV2's gate (about 130 fF) with only +-0.35 V of input overdrive} 60 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l53 lab=YB}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=XB}
C {lab_pin.sym} 20 1230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=RFB w=5e-07 l=0.00019 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RFB: 97 kohm: self-bias at the trip point; RF/(1+A) x CLI about 12 ns, well over the 2.5 ns LO period; 6 uA, no load on INV1} 760 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1170 0 1 {name=l57 lab=XB}
C {lab_pin.sym} 700 1230 0 1 {name=l58 lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MT1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT1NB: precharge TG across RF (INV1 in = out, about 0.6 V): a few kohm, CLI settles in ns} 1460 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 1380 1200 0 0 {name=l60 lab=PRE}
C {lab_pin.sym} 1420 1230 0 1 {name=l61 lab=YB}
C {lab_pin.sym} 1420 1200 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MT1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT1PB: PMOS half of the RF precharge TG (mid-rail needs both)} 2160 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l63 lab=XB}
C {lab_pin.sym} 2080 1200 0 0 {name=l64 lab=PREB}
C {lab_pin.sym} 2120 1230 0 1 {name=l65 lab=YB}
C {lab_pin.sym} 2120 1200 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPDB: power-down pull-down of INV1's output (and its input through RF): no floating gate} 60 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 1 {name=l67 lab=YB}
C {lab_pin.sym} -20 1500 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 20 1530 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MP2B l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2B: INV2 pull-up, 40u (2.2 x the NMOS): gate duty near 50 %, LOA/LOB crossing near mid-swing} 760 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1470 0 1 {name=l71 lab=VDDV}
C {lab_pin.sym} 680 1500 0 0 {name=l72 lab=YB}
C {lab_pin.sym} 720 1530 0 1 {name=l73 lab=ZB}
C {lab_pin.sym} 720 1500 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MN2B l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2B: INV2 pull-down, 18u: fast edges at the switch gates within the 3 mA budget at 3.9 GHz} 1460 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1470 0 1 {name=l75 lab=ZB}
C {lab_pin.sym} 1380 1500 0 0 {name=l76 lab=YB}
C {lab_pin.sym} 1420 1530 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MZDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MZDB: power-down pull-down of INV2's output: CLO held at 0 V, so wake lifts LOB (no dip below VSS)} 2160 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1470 0 1 {name=l79 lab=ZB}
C {lab_pin.sym} 2080 1500 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 2120 1530 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CLOB model=cap_cmim w=1.5e-05 l=1.5e-05 m=1 spiceprefix=X}
T {CLOB: 15x15 um, 0.34 pF: with the switch gates, RB, RS and the 40 fF route estimate, a gate swing near 0.8 VDD pk-pk (A = 0.4 VDD); larger lifts the wake gate peak towards the 1.6 V limit, smaller raises Ron; bottom plate on the INV2 side} 60 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1770 0 1 {name=l83 lab=LOB}
C {lab_pin.sym} 0 1830 0 1 {name=l84 lab=ZB}
C {sg13g2_pr/rppd.sym} 700 1800 0 0 {name=RBB w=5e-07 l=3.9e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RBB: 20 kohm: DC of LOB = VBQ; RB(CLO + Cg + route) about 12 ns = 5 x the 0.4 GHz period (about 10 % tilt): recentres the release step; low enough to keep MT2P's leak offset small} 760 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1770 0 1 {name=l85 lab=LOB}
C {lab_pin.sym} 700 1830 0 1 {name=l86 lab=VBQ}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RSB w=5e-07 l=3e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSB: 15 kohm in series with the RB short: keeps it linear over the LOB swing (a bare PMOS rectifies); (RS + Ron)(CLO + Cg + route) about 12 ns, 3 of them in the 40 ns precharge} 1460 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1770 0 1 {name=l87 lab=LOB}
C {lab_pin.sym} 1400 1830 0 1 {name=l88 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MT2PB l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT2PB: precharge switch (a PMOS passes VBQ, about 1 V), Ron about 5 kohm; 1u/0.3u: it conducts only weakly where LOB peaks 0.4 V above VDD} 2160 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 2080 1800 0 0 {name=l90 lab=PREB}
C {lab_pin.sym} 2120 1830 0 1 {name=l91 lab=VBQ}
C {lab_pin.sym} 2120 1800 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPH l=0.3u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPH: 300u/0.3u header of all four inverters: about 40 mV drop at 2.5 mA; off in power-down, the only leak path; L = 0.3u: the best product of leak and Ron} 60 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 20 2130 0 1 {name=l95 lab=VDDV}
C {lab_pin.sym} 20 2100 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 2100 0 0 {name=CDV model=cap_cmim w=4.5e-05 l=4.5e-05 m=1 spiceprefix=X}
T {CDV: 45x45 um, 3 pF on VDDV: supplies the edge charge (about 0.2 pC); the header carries the average} 760 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2070 0 1 {name=l97 lab=VDDV}
C {lab_pin.sym} 700 2130 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI: PRE inverter (PREB for the TGs' PMOS), near minimum size, always on} 1460 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2070 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1380 2100 0 0 {name=l100 lab=PRE}
C {lab_pin.sym} 1420 2130 0 1 {name=l101 lab=PREB}
C {lab_pin.sym} 1420 2100 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNI: PRE inverter pull-down; off in power-down (PRE low), about 1 nA of leak} 2160 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2070 0 1 {name=l103 lab=PREB}
C {lab_pin.sym} 2080 2100 0 0 {name=l104 lab=PRE}
C {lab_pin.sym} 2120 2130 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2120 2100 0 1 {name=l106 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=LOP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=LON}
C {opin.sym} -400 -520 0 0 {name=p5 lab=LOA}
C {opin.sym} -400 -500 0 0 {name=p6 lab=LOB}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=VBQ}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=ENB}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=PRE}
