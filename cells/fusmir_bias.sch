v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/gen/gen_bias.py. fusmir_bias: IREF mirror (gated), VBP cascoded diode with one-shot boost, VCAS M2C replica, VBQ = min(VDD, VR = K - 0.4 VDD), wake one-shot ENDLY; ENB high: all off, VBP=VDD, VCAS=VBQ=0} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE: ENI inverter; small, drives TG and pull-up gates} 60 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE: ENI inverter pull-down} 760 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ENI}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB1: BOOST NOR2 = not(ENB or ENDLY): series PMOS 1} 1460 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=BX}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB2: BOOST NOR2 series PMOS 2} 2160 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=BX}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ENDLY}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=BOOST}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB1: BOOST NOR2 pull-down (ENB)} 60 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=BOOST}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB2: BOOST NOR2 pull-down (ENDLY)} 760 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=BOOST}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=ENDLY}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBB: BOOSTB inverter for the PMOS boost switches} 1460 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=BOOST}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=BOOSTB}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBB: BOOSTB inverter pull-down} 2160 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l29 lab=BOOSTB}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=BOOST}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD3: BD = BOOST delayed ~0.5 ns: the VBQ clamp boost leg switches off after the VBQ boost current} 60 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=BOOSTB}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=BD}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MND3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND3: BD inverter pull-down (long L: delay)} 760 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 570 0 1 {name=l37 lab=BD}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=BOOSTB}
C {lab_pin.sym} 720 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD4: BDB = not BD} 1460 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=BD}
C {lab_pin.sym} 1420 630 0 1 {name=l43 lab=BDB}
C {lab_pin.sym} 1420 600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND4: BDB inverter pull-down} 2160 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 570 0 1 {name=l45 lab=BDB}
C {lab_pin.sym} 2080 600 0 0 {name=l46 lab=BD}
C {lab_pin.sym} 2120 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RD w=0.5e-6 l=111e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD: one-shot R ~58 kohm: RC ~58 ns, inverter trips at ~0.69 RC = 40 ns} 60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 1 {name=l49 lab=ENI}
C {lab_pin.sym} 0 930 0 1 {name=l50 lab=T}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {CD: one-shot C ~1 pF} 760 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 870 0 1 {name=l51 lab=T}
C {lab_pin.sym} 700 930 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRST: resets the RC node in ~1 ns when ENB rises} 1460 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 870 0 1 {name=l53 lab=T}
C {lab_pin.sym} 1380 900 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1420 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPT1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPT1: RC sense inverter; L=0.3u limits crowbar on the slow RC edge} 2160 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 870 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2080 900 0 0 {name=l58 lab=T}
C {lab_pin.sym} 2120 930 0 1 {name=l59 lab=TB}
C {lab_pin.sym} 2120 900 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNT1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNT1: RC sense inverter pull-down} 60 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=TB}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=T}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPT2: ENDLY driver: clean CMOS edge into ctrl and BOOST NOR} 760 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1170 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 680 1200 0 0 {name=l66 lab=TB}
C {lab_pin.sym} 720 1230 0 1 {name=l67 lab=ENDLY}
C {lab_pin.sym} 720 1200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNT2: ENDLY driver pull-down (low in power-down)} 1460 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l69 lab=ENDLY}
C {lab_pin.sym} 1380 1200 0 0 {name=l70 lab=TB}
C {lab_pin.sym} 1420 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MN0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN0: IREF diode, 50 uA (2 x 25 uA fingers); L=0.5u for mirror accuracy; IREF keeps flowing in power-down} 2160 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l73 lab=IREF}
C {lab_pin.sym} 2080 1200 0 0 {name=l74 lab=IREF}
C {lab_pin.sym} 2120 1230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTN: TG NMOS: mirror gate NG = IREF node while enabled} 60 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 1 {name=l77 lab=NG}
C {lab_pin.sym} -20 1500 0 0 {name=l78 lab=ENI}
C {lab_pin.sym} 20 1530 0 1 {name=l79 lab=IREF}
C {lab_pin.sym} 20 1500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MTP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTP: TG PMOS: long L (low |Vth|) passes ~0.6 V at ss_cold where the NMOS is weak} 760 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1470 0 1 {name=l81 lab=IREF}
C {lab_pin.sym} 680 1500 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 720 1530 0 1 {name=l83 lab=NG}
C {lab_pin.sym} 720 1500 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNGD: power-down: mirror off (NG to VSS)} 1460 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1470 0 1 {name=l85 lab=NG}
C {lab_pin.sym} 1380 1500 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1420 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNPM l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNPM: 50 uA into the PMOS mirror diode (fast PG wake)} 2160 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1470 0 1 {name=l89 lab=NPM}
C {lab_pin.sym} 2080 1500 0 0 {name=l90 lab=NG}
C {lab_pin.sym} 2120 1530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSPM l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSPM: series switch: blocks the leak from PG = VDD in power-down} 60 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l93 lab=PG}
C {lab_pin.sym} -20 1800 0 0 {name=l94 lab=ENI}
C {lab_pin.sym} 20 1830 0 1 {name=l95 lab=NPM}
C {lab_pin.sym} 20 1800 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPM l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPM: PMOS mirror diode, 50 uA, 5u fingers; L=0.5u: low DIBL error, low Vdsat} 760 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1770 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 680 1800 0 0 {name=l98 lab=PG}
C {lab_pin.sym} 720 1830 0 1 {name=l99 lab=PG}
C {lab_pin.sym} 720 1800 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MPUG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUG: power-down: PMOS mirror off (PG to VDD)} 1460 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1770 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1380 1800 0 0 {name=l102 lab=ENI}
C {lab_pin.sym} 1420 1830 0 1 {name=l103 lab=PG}
C {lab_pin.sym} 1420 1800 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNBP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBP: VBP diode current 75 uA (3 fingers of the IREF diode)} 2160 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l105 lab=NBP}
C {lab_pin.sym} 2080 1800 0 0 {name=l106 lab=NG}
C {lab_pin.sym} 2120 1830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MSBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSBP: series switch: blocks the sink leak from VBP = VDD in power-down (~25 mV drop)} 60 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 1 {name=l109 lab=VBP}
C {lab_pin.sym} -20 2100 0 0 {name=l110 lab=ENI}
C {lab_pin.sym} 20 2130 0 1 {name=l111 lab=NBP}
C {lab_pin.sym} 20 2100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MPD l=0.5u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD: VBP diode, L=0.5u as M7 and M8: M7 (260u) = 33x -> 2.5 mA at tt; M8 tracks M7} 760 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2070 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 680 2100 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 720 2130 0 1 {name=l115 lab=DD}
C {lab_pin.sym} 720 2100 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPC l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC: cascode, gate at VSS: holds MPD drain at its VSG ~0.7 V ~ VG, so MPD sees M7 VSD at every VDD} 1460 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2070 0 1 {name=l117 lab=DD}
C {lab_pin.sym} 1380 2100 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1420 2130 0 1 {name=l119 lab=VBP}
C {lab_pin.sym} 1420 2100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNBB2 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBB2: boost sink 8x (600 uA) while BOOST: slews 10 pF + decap from VDD in ~15 ns} 2160 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2070 0 1 {name=l121 lab=NBB}
C {lab_pin.sym} 2080 2100 0 0 {name=l122 lab=NGB}
C {lab_pin.sym} 2120 2130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2120 2100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MSB2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSB2: series switch: boost sink off in sync with its diode leg; blocks its leak (660 nA at ff_hot) in power-down} 60 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 1 {name=l125 lab=VBP}
C {lab_pin.sym} -20 2400 0 0 {name=l126 lab=BOOST}
C {lab_pin.sym} 20 2430 0 1 {name=l127 lab=NBB}
C {lab_pin.sym} 20 2400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTNB: TG NMOS: boost sink gate NGB = NG during the one-shot (gate switching: no kick on NG)} 760 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2370 0 1 {name=l129 lab=NGB}
C {lab_pin.sym} 680 2400 0 0 {name=l130 lab=BOOST}
C {lab_pin.sym} 720 2430 0 1 {name=l131 lab=NG}
C {lab_pin.sym} 720 2400 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MTPB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTPB: TG PMOS (long L, low |Vth|) for NG ~0.5 V} 1460 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2370 0 1 {name=l133 lab=NG}
C {lab_pin.sym} 1380 2400 0 0 {name=l134 lab=BOOSTB}
C {lab_pin.sym} 1420 2430 0 1 {name=l135 lab=NGB}
C {lab_pin.sym} 1420 2400 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MNGBD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNGBD: boost sink off after the one-shot and in power-down} 2160 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2370 0 1 {name=l137 lab=NGB}
C {lab_pin.sym} 2080 2400 0 0 {name=l138 lab=BOOSTB}
C {lab_pin.sym} 2120 2430 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2120 2400 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPDB l=0.5u w=65.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPDB: boost diode 8.4x MPD (8x plus the drop of its TG): VBP the same with and without boost} 60 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2670 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l142 lab=VBP}
C {lab_pin.sym} 20 2730 0 1 {name=l143 lab=DDB}
C {lab_pin.sym} 20 2700 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=MPCB l=0.13u w=96.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCB: boost cascode, 8x MPC} 760 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2670 0 1 {name=l145 lab=DDB}
C {lab_pin.sym} 680 2700 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 720 2730 0 1 {name=l147 lab=YB}
C {lab_pin.sym} 720 2700 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MSB1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSB1: TG NMOS: connects the boost diode only during the one-shot (else it floats off)} 1460 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2670 0 1 {name=l149 lab=VBP}
C {lab_pin.sym} 1380 2700 0 0 {name=l150 lab=BOOST}
C {lab_pin.sym} 1420 2730 0 1 {name=l151 lab=YB}
C {lab_pin.sym} 1420 2700 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2700 0 0 {name=MSB1P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSB1P: TG PMOS: low drop at ff_hot where VBP ~0.73 V} 2160 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2670 0 1 {name=l153 lab=YB}
C {lab_pin.sym} 2080 2700 0 0 {name=l154 lab=BOOSTB}
C {lab_pin.sym} 2120 2730 0 1 {name=l155 lab=VBP}
C {lab_pin.sym} 2120 2700 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPUBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUBP: power-down: VBP to VDD (M7, M8 off)} 60 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l158 lab=ENI}
C {lab_pin.sym} 20 3030 0 1 {name=l159 lab=VBP}
C {lab_pin.sym} 20 3000 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 3000 0 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {CBP: VBP decoupling ~2.4 pF to VDD (VSG held against supply noise)} 760 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2970 0 1 {name=l161 lab=VBP}
C {lab_pin.sym} 700 3030 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPVC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPVC: 100 uA; wide so it stays a source with ~0.1 V VSD at ss_cold 1.08 V} 1460 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1380 3000 0 0 {name=l164 lab=PG}
C {lab_pin.sym} 1420 3030 0 1 {name=l165 lab=VCAS}
C {lab_pin.sym} 1420 3000 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MCR l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCR: M2C replica (M2C density 50 uA/um, body effect as M2C)} 2160 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2970 0 1 {name=l167 lab=VCAS}
C {lab_pin.sym} 2080 3000 0 0 {name=l168 lab=VCAS}
C {lab_pin.sym} 2120 3030 0 1 {name=l169 lab=S}
C {lab_pin.sym} 2120 3000 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RS w=1e-6 l=11.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RS: sets replica source ~0.30 V = M2 VDS target: M2/M1 current ratio 3.3 and M2C still saturated at 1.08 V} 60 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3270 0 1 {name=l171 lab=S}
C {lab_pin.sym} 0 3330 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3300 0 0 {name=MNVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNVC: power-down: VCAS to VSS} 760 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 3270 0 1 {name=l173 lab=VCAS}
C {lab_pin.sym} 680 3300 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 720 3330 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 720 3300 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 3300 0 0 {name=CVC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {CVC: VCAS decoupling ~1 pF; settles in ~25 ns at 100 uA} 1460 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 3270 0 1 {name=l177 lab=VCAS}
C {lab_pin.sym} 1400 3330 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=MPQ l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPQ: 60 uA into VBQ: charges CQ + LO gate nodes ~2.7 pF by 1 V in ~45 ns} 2160 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3270 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2080 3300 0 0 {name=l180 lab=PG}
C {lab_pin.sym} 2120 3330 0 1 {name=l181 lab=VBQ}
C {lab_pin.sym} 2120 3300 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MCL l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCL: clamp: takes the VBQ current (60 uA) when VBQ > VR + dV; dV = its VSG at 4x the density of MG (~+90 mV)} 60 3530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 1 {name=l183 lab=VBQ}
C {lab_pin.sym} -20 3600 0 0 {name=l184 lab=G}
C {lab_pin.sym} 20 3630 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3600 0 0 {name=MG l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MG: level shift, as MCL at 1/4 the current: G = VR - VSG; VBQ stays above VR at 1.08 V where VR is pinned below VDD} 760 3530 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 3570 0 1 {name=l187 lab=VR}
C {lab_pin.sym} 680 3600 0 0 {name=l188 lab=G}
C {lab_pin.sym} 720 3630 0 1 {name=l189 lab=G}
C {lab_pin.sym} 720 3600 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MNG l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNG: MG current 15 uA (IREF mirror, 12.5 uA/um as MN0)} 1460 3530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 3570 0 1 {name=l191 lab=G}
C {lab_pin.sym} 1380 3600 0 0 {name=l192 lab=NG}
C {lab_pin.sym} 1420 3630 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1420 3600 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MNR2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNR2: 50 uA for the VR source (as MN0: 2 x 25 uA fingers)} 2160 3530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3570 0 1 {name=l195 lab=NR2}
C {lab_pin.sym} 2080 3600 0 0 {name=l196 lab=NG}
C {lab_pin.sym} 2120 3630 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2120 3600 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNCAS l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCAS: cascode: holds MNR2 VDS at MN0 VDS (VCB - VGS = Y): the VR source no longer follows VDD (was +19 % over 0.32 V, DIBL)} 60 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3870 0 1 {name=l199 lab=PG2}
C {lab_pin.sym} -20 3900 0 0 {name=l200 lab=VCB}
C {lab_pin.sym} 20 3930 0 1 {name=l201 lab=NR2}
C {lab_pin.sym} 20 3900 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3900 0 0 {name=MPCQ l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCQ: 10 uA into the cascode bias stack} 760 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 3870 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 680 3900 0 0 {name=l204 lab=PG}
C {lab_pin.sym} 720 3930 0 1 {name=l205 lab=VCB}
C {lab_pin.sym} 720 3900 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC1: cascode bias diode at MNCAS density (2.5 uA/um, L=1u: low VGS for headroom at ss_cold)} 1460 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 3870 0 1 {name=l207 lab=VCB}
C {lab_pin.sym} 1380 3900 0 0 {name=l208 lab=VCB}
C {lab_pin.sym} 1420 3930 0 1 {name=l209 lab=Y}
C {lab_pin.sym} 1420 3900 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3900 0 0 {name=MNC2 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC2: diode at MN0 density: Y = MN0 VDS} 2160 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3870 0 1 {name=l211 lab=Y}
C {lab_pin.sym} 2080 3900 0 0 {name=l212 lab=Y}
C {lab_pin.sym} 2120 3930 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2120 3900 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNCBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCBD: power-down: cascode gate driven low} 60 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4170 0 1 {name=l215 lab=VCB}
C {lab_pin.sym} -20 4200 0 0 {name=l216 lab=ENB}
C {lab_pin.sym} 20 4230 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4200 0 0 {name=MPM2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPM2: PMOS diode of the VR source, 50 uA (as MPM)} 760 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4170 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 680 4200 0 0 {name=l220 lab=PG2}
C {lab_pin.sym} 720 4230 0 1 {name=l221 lab=PG2}
C {lab_pin.sym} 720 4200 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=MPUG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUG2: power-down: PG2 to VDD} 1460 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 4170 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1380 4200 0 0 {name=l224 lab=ENI}
C {lab_pin.sym} 1420 4230 0 1 {name=l225 lab=PG2}
C {lab_pin.sym} 1420 4200 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4200 0 0 {name=MPR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR: 50 uA into VR (= MPM2): RC + MG 15 uA + the VDD leg} 2160 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4170 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2080 4200 0 0 {name=l228 lab=PG2}
C {lab_pin.sym} 2120 4230 0 1 {name=l229 lab=RC1}
C {lab_pin.sym} 2120 4200 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPRC l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPRC: cascode of MPR: its ro alone made VR rise 0.5 V/V with VDD} 60 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4470 0 1 {name=l231 lab=RC1}
C {lab_pin.sym} -20 4500 0 0 {name=l232 lab=PC}
C {lab_pin.sym} 20 4530 0 1 {name=l233 lab=VR}
C {lab_pin.sym} 20 4500 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4500 0 0 {name=MPLV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPLV: low-voltage cascode bias: 25 uA at 10x MPR density: MPR VSD ~0.1 V} 760 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4470 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 680 4500 0 0 {name=l236 lab=PC}
C {lab_pin.sym} 720 4530 0 1 {name=l237 lab=PC}
C {lab_pin.sym} 720 4500 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4500 0 0 {name=MNLV l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNLV: 25 uA for the cascode bias (IREF mirror)} 1460 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 4470 0 1 {name=l239 lab=PC}
C {lab_pin.sym} 1380 4500 0 0 {name=l240 lab=NG}
C {lab_pin.sym} 1420 4530 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1420 4500 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4500 0 0 {name=MPUC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUC: power-down: cascode gate to VDD} 2160 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4470 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2080 4500 0 0 {name=l244 lab=ENI}
C {lab_pin.sym} 2120 4530 0 1 {name=l245 lab=PC}
C {lab_pin.sym} 2120 4500 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=RC w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RC: clamp RC 36 kohm: peak K = VBQ + 0.4 VDD 1.43 V at tt, 1.59 V at ss/85 C/1.32 V (R +11 % and VGS rise together at ss): K set by that corner} 60 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4770 0 1 {name=l247 lab=VR}
C {lab_pin.sym} 0 4830 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4800 0 0 {name=MSX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSX: VDD leg switch: off in power-down (blocks ~9 uA); ~2 mV drop} 760 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4770 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 680 4800 0 0 {name=l250 lab=ENB}
C {lab_pin.sym} 720 4830 0 1 {name=l251 lab=XT}
C {lab_pin.sym} 720 4800 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 4800 0 0 {name=RX w=0.5e-6 l=172.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RX: VDD leg: (VDD - VX)/RX ~9 uA; RX = RC/0.4 (same width): VR falls 0.4 V per V of VDD} 1460 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 4770 0 1 {name=l253 lab=XT}
C {lab_pin.sym} 1400 4830 0 1 {name=l254 lab=VX}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4800 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNX: VDD-leg diode (VX ~0.4 V); L=2u: low DIBL so MNXS copies it at VDS ~1 V} 2160 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4770 0 1 {name=l255 lab=VX}
C {lab_pin.sym} 2080 4800 0 0 {name=l256 lab=VX}
C {lab_pin.sym} 2120 4830 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 2120 4800 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5100 0 0 {name=MNXS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNXS: mirrors the VDD-leg current out of VR (1:1; L=2u keeps the copy within ~3 % at VDS ~1 V)} 60 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5070 0 1 {name=l259 lab=VR}
C {lab_pin.sym} -20 5100 0 0 {name=l260 lab=VX}
C {lab_pin.sym} 20 5130 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 20 5100 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5100 0 0 {name=MNXD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNXD: power-down: VX driven low} 760 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5070 0 1 {name=l263 lab=VX}
C {lab_pin.sym} 680 5100 0 0 {name=l264 lab=ENB}
C {lab_pin.sym} 720 5130 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 720 5100 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5100 0 0 {name=MNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNQ: power-down: VBQ to VSS} 1460 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 5070 0 1 {name=l267 lab=VBQ}
C {lab_pin.sym} 1380 5100 0 0 {name=l268 lab=ENB}
C {lab_pin.sym} 1420 5130 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 1420 5100 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5100 0 0 {name=MNGG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNGG: power-down: clamp gate driven} 2160 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 5070 0 1 {name=l271 lab=G}
C {lab_pin.sym} 2080 5100 0 0 {name=l272 lab=ENB}
C {lab_pin.sym} 2120 5130 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2120 5100 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MPQB l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPQB: VBQ boost 120 uA during the one-shot: VBQ + LO nodes to 1 V in ~15 ns} 60 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5370 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} -20 5400 0 0 {name=l276 lab=PGB}
C {lab_pin.sym} 20 5430 0 1 {name=l277 lab=VBQ}
C {lab_pin.sym} 20 5400 0 1 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5400 0 0 {name=MTNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTNP: TG NMOS: boost source gate PGB = PG during the one-shot} 760 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5370 0 1 {name=l279 lab=PGB}
C {lab_pin.sym} 680 5400 0 0 {name=l280 lab=BOOST}
C {lab_pin.sym} 720 5430 0 1 {name=l281 lab=PG}
C {lab_pin.sym} 720 5400 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5400 0 0 {name=MTPP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTPP: TG PMOS} 1460 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 5370 0 1 {name=l283 lab=PG}
C {lab_pin.sym} 1380 5400 0 0 {name=l284 lab=BOOSTB}
C {lab_pin.sym} 1420 5430 0 1 {name=l285 lab=PGB}
C {lab_pin.sym} 1420 5400 0 1 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5400 0 0 {name=MPGU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPGU: boost source off after the one-shot and in power-down} 2160 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 5370 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 2080 5400 0 0 {name=l288 lab=BOOST}
C {lab_pin.sym} 2120 5430 0 1 {name=l289 lab=PGB}
C {lab_pin.sym} 2120 5400 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MCLB l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCLB: clamp boost leg 2x MCL: MCL+MCLB at 180 uA keep MG density, so the clamp level holds while boosted} 60 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5670 0 1 {name=l291 lab=VBQ}
C {lab_pin.sym} -20 5700 0 0 {name=l292 lab=G}
C {lab_pin.sym} 20 5730 0 1 {name=l293 lab=CB}
C {lab_pin.sym} 20 5700 0 1 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5700 0 0 {name=MSCB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSCB: clamp boost switch (MCLB floats off after the one-shot)} 760 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5670 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 680 5700 0 0 {name=l296 lab=BD}
C {lab_pin.sym} 720 5730 0 1 {name=l297 lab=CB}
C {lab_pin.sym} 720 5700 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 5700 0 0 {name=CK model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {CK: ~14 fF from the falling BD cancels the kick MCLB puts on G as it switches off} 1460 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 5670 0 1 {name=l299 lab=G}
C {lab_pin.sym} 1400 5730 0 1 {name=l300 lab=BD}
C {sg13g2_pr/cap_cmim.sym} 2100 5700 0 0 {name=CQ model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {CQ: VBQ decoupling ~1 pF: holds VBQ against precharge charge} 2160 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 5670 0 1 {name=l301 lab=VBQ}
C {lab_pin.sym} 2100 5730 0 1 {name=l302 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ENB}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 -480 0 0 {name=p7 lab=VBQ}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ENDLY}
