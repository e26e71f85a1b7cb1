v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_ctrl: ENB = not EN (3 inverters, 2 pF), PRE = EN and not ENDLY (NOR2 + 2 inverters, 0.5 pF)} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: EN input inverter: ~1 fF load on the chip pin} 60 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENX}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: EN input inverter pull-down} 760 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ENX}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: taper x3} 1460 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ENX}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=ENY}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: taper x3; off in power-down} 2160 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=ENY}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ENX}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC: ENB driver, 2 pF in ~1 ns; on in power-down} 60 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ENY}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC: ENB driver pull-down: ~1 ns fall starts the wake} 760 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=ENY}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN1: PRE NOR2 = not(ENB or ENDLY): series PMOS 1 (2x for the stack)} 1460 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=NX}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN2: NOR2 series PMOS 2} 2160 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l29 lab=NX}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=ENDLY}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=PR0}
C {lab_pin.sym} 2120 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN1: NOR2 pull-down (ENB): PRE drops at once on power-down} 60 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=PR0}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN2: NOR2 pull-down (ENDLY): ends the precharge} 760 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 570 0 1 {name=l37 lab=PR0}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=ENDLY}
C {lab_pin.sym} 720 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD1: PRE buffer stage 1} 1460 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=PR0}
C {lab_pin.sym} 1420 630 0 1 {name=l43 lab=PR1}
C {lab_pin.sym} 1420 600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND1: PRE buffer stage 1 pull-down} 2160 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 570 0 1 {name=l45 lab=PR1}
C {lab_pin.sym} 2080 600 0 0 {name=l46 lab=PR0}
C {lab_pin.sym} 2120 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD2: PRE driver, 0.5 pF in ~0.5 ns} 60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=PR1}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=PRE}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND2: PRE driver pull-down; on in power-down (PRE low)} 760 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 870 0 1 {name=l53 lab=PRE}
C {lab_pin.sym} 680 900 0 0 {name=l54 lab=PR1}
C {lab_pin.sym} 720 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 900 0 1 {name=l56 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ENDLY}
C {opin.sym} -400 -520 0 0 {name=p5 lab=ENB}
C {opin.sym} -400 -500 0 0 {name=p6 lab=PRE}
