v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_output: output mirror M2 (gates GP/GN from the quad), cascodes M2C, PMOS loads M8
IF current out of IFP/IFN into the filter's 100 ohm differential input, whose common mode (VDD/2) sets the node} -400 -520 0 0 0.3 0.3 {}
T {M2: mirror output, 200u/0.13u, 40 fingers of 5u, 4 x M1 by width: its VDS (about 0.3 V under the cascode)
is below M1's, and with DIBL at minimum L the current ratio is about 3.3, inside the gain budget's N = 3 to 3.5} -400 -430 0 0 0.2 0.2 {}
T {M2C: cascode, 200u/0.13u, gate VCAS (about VG + 0.33 V): lifts the output resistance from M2's ro to M8's
(R2) and keeps C2 free of Miller multiplication; M2's fingers, so the two share the array's unit} -400 -360 0 0 0.2 0.2 {}
T {M8: load, 860u/0.5u, 86 fingers of 10u, gate VBP (as M7, same L so the two track); 3.3 x M7 by width, as
M2 is about 3.3 x M1: it supplies M2's DC, the filter carries the rest; L = 0.5u for ro about 0.6 kohm
at 8 mA (R2 asks 2 kohm: a longer L needs a longer M7 too)} -400 -290 0 0 0.2 0.2 {}
T {MPD: power-down pull-downs, 1u/0.13u, gate ENB: GP/GN to VSS, M2 off, no gate floating} -400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M8P l=0.5u w=860u ng=86 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=IFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2CP l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=VCAS}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=IFP}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2P l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M8N l=0.5u w=860u ng=86 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=IFN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M2CN l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l17 lab=VCAS}
C {lab_pin.sym} 320 20 0 1 {name=l18 lab=IFN}
C {lab_pin.sym} 320 80 0 1 {name=l19 lab=XN}
C {lab_pin.sym} 320 50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2N l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 320 170 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 620 170 0 1 {name=l26 lab=GP}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 820 170 0 1 {name=l30 lab=GN}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=VSS}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=GP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=GN}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=IFP}
C {iopin.sym} -600 0 0 0 {name=p6 lab=IFN}
C {ipin.sym} -600 20 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 40 0 0 {name=p8 lab=VCAS}
C {ipin.sym} -600 60 0 0 {name=p9 lab=ENB}
