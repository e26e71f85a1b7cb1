v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_bias: gated IREF mirror; VBP diode, held at VDD until the one-shot ends, then slewed down by its own sink; VCAS from a stacked replica of M2C over triode devices; VBQ = min(about VDD, 1.5 VG' - 0.5 VDD + RA x IREF/2), VG' a replica of the input diodes' gate; wake one-shot ENDLY; ENB high: all off, VBP = VDD, VCAS = VBQ = 0} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE: ENI inverter, small: drives the TG and pull-up gates} 60 -70 0 0 0.15 0.15 {}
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
T {MPB1: RUN = not(ENB or TB) = EN and ENDLY, high from the end of the one-shot to power-down; NOR2 series PMOS 1} 1460 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=BX}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB2: RUN NOR2 series PMOS 2 (TB)} 2160 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=BX}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=TB}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=RUN}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB1: RUN NOR2 pull-down (ENB)} 60 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=RUN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB2: RUN NOR2 pull-down (TB)} 760 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=RUN}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=TB}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPUI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUI: PUG = not ENB, MPUBP's own driver: MPUBP's wide gate stays off ENI, which feeds the one-shot and the mirror switches} 1460 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=PUG}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNUI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNUI: PUG pull-down, 4u: MPUBP on within a gate delay of ENB rising} 2160 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l29 lab=PUG}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RD w=0.5e-6 l=111e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD: one-shot R, about 58 kohm: RC about 58 ns, the inverter trips near 0.69 RC = 40 ns} 60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 1 {name=l49 lab=ENI}
C {lab_pin.sym} 0 930 0 1 {name=l50 lab=T}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {CD: one-shot C, about 1 pF} 760 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 870 0 1 {name=l51 lab=T}
C {lab_pin.sym} 700 930 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRST: empties the RC node within about 1 ns of ENB rising} 1460 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 870 0 1 {name=l53 lab=T}
C {lab_pin.sym} 1380 900 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1420 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPT1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPT1: RC sense inverter; L = 0.3u limits the crowbar current on the slow RC edge} 2160 830 0 0 0.15 0.15 {}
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
T {MPT2: ENDLY driver: a clean CMOS edge into the control logic} 760 1130 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MN0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN0: IREF diode, 50 uA in two 25 uA fingers; L = 2u (32 um2), and every copy on NG at the same L and finger: MK's copy sets K, the largest share of VBQ's mismatch, which falls as the square root of the area; IREF keeps flowing in power-down} 2160 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l73 lab=IREF}
C {lab_pin.sym} 2080 1200 0 0 {name=l74 lab=IREF}
C {lab_pin.sym} 2120 1230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MTN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTN: TG NMOS: mirror gate NG = IREF node while enabled; wide, so that on a supply ramp with EN high (both TG devices near threshold) the drains' coupling cannot lift NG, and with it K and VG', above the diode} 60 1430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 1 {name=l77 lab=NG}
C {lab_pin.sym} -20 1500 0 0 {name=l78 lab=ENI}
C {lab_pin.sym} 20 1530 0 1 {name=l79 lab=IREF}
C {lab_pin.sym} 20 1500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MTP l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTP: TG PMOS: long L (low |Vth|) passes about 0.6 V on slow, cold silicon, where the NMOS is weak; wide as MTN} 760 1430 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNPM l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNPM: 50 uA into the PMOS mirror diode (fast PG wake); L as MN0} 2160 1430 0 0 0.15 0.15 {}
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
T {MPM: PMOS mirror diode, 50 uA, 5u fingers; L = 0.5u: low DIBL error, low Vdsat} 760 1730 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNBP l=2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBP: VBP diode current, 75 uA: 3 fingers of the IREF diode, L as MN0} 2160 1730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l105 lab=NBP}
C {lab_pin.sym} 2080 1800 0 0 {name=l106 lab=NG}
C {lab_pin.sym} 2120 1830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MSBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSBP: series switch, gate RUN: the 75 uA sink starts when the one-shot ends and slews VBP (about 10 pF) down from VDD, so M7 lifts INP slowly with the quad running and M2 follows M8; blocks the sink's leak from VBP = VDD in power-down} 60 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 1 {name=l109 lab=VBP}
C {lab_pin.sym} -20 2100 0 0 {name=l110 lab=RUN}
C {lab_pin.sym} 20 2130 0 1 {name=l111 lab=NBP}
C {lab_pin.sym} 20 2100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MPD l=0.5u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD: VBP diode, L = 0.5u as M7 and M8: M7 (260u) = 33 x, 2.5 mA; M8 tracks M7} 760 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2070 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 680 2100 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 720 2130 0 1 {name=l115 lab=DD}
C {lab_pin.sym} 720 2100 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPC l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC: cascode, gate at VSS: holds MPD's drain at its VSG, about 0.7 V, near VG, so MPD sees M7's VSD at every VDD} 1460 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2070 0 1 {name=l117 lab=DD}
C {lab_pin.sym} 1380 2100 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1420 2130 0 1 {name=l119 lab=VBP}
C {lab_pin.sym} 1420 2100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNPU l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNPU: VBP pull-up gated by ENB itself, as the core's MPD that drops GP: M8 turns off in the same instant as M2 and tracks it over the corners; a follower, it stops short of VDD, and MPUBP finishes} 2160 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2070 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2080 2100 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 2120 2130 0 1 {name=l123 lab=VBP}
C {lab_pin.sym} 2120 2100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPUH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUH: holds VBP at VDD while RUN is low (the precharge pulse): M7 and M8 stay off while the LO buffer recentres and fusmir_pre lifts INP and INN} 1460 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2370 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1380 2400 0 0 {name=l134 lab=RUN}
C {lab_pin.sym} 1420 2430 0 1 {name=l135 lab=VBP}
C {lab_pin.sym} 1420 2400 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPUBP l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUBP: power-down: VBP to VDD (M7, M8 off) within about 1 ns, with M2 (GP falls through MPD, VCAS through MNVC); 40u as MNPU: balances the two against GP's fall through MPD over the corners; wider turns M8 off before M2, narrower after} 60 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l158 lab=PUG}
C {lab_pin.sym} 20 3030 0 1 {name=l159 lab=VBP}
C {lab_pin.sym} 20 3000 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 3000 0 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {CBP: VBP decoupling to VDD, about 2.4 pF: VSG held against supply noise} 760 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2970 0 1 {name=l161 lab=VBP}
C {lab_pin.sym} 700 3030 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPVC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPVC: about 100 uA into the VCAS stack (MCR over MVT and MVU); wide and long, so it still sources with VCAS within about 60 mV of VDD at 1.08 V} 1460 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1380 3000 0 0 {name=l164 lab=PG}
C {lab_pin.sym} 1420 3030 0 1 {name=l165 lab=VCAS}
C {lab_pin.sym} 1420 3000 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MCR l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCR: M2C replica diode at M2C's current density, its source at VCS as M2C's at M2's drain (same body effect): VCAS = VGS(M2C) + VCS} 2160 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2970 0 1 {name=l167 lab=VCAS}
C {lab_pin.sym} 2080 3000 0 0 {name=l168 lab=VCAS}
C {lab_pin.sym} 2120 3030 0 1 {name=l169 lab=VCS}
C {lab_pin.sym} 2120 3000 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MVT1 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MVT1: with MVT2, the triode pair under MCR, gate VCAS (a stacked replica in place of a resistor): VCS, M2's drain target, sits above M2's Vdsat and follows it over process and temperature, as both scale with the current over the mobility; L = 0.13u as M2; two in series, narrow, for a low conductance} 60 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3270 0 1 {name=l171 lab=VCS}
C {lab_pin.sym} -20 3300 0 0 {name=lv1 lab=VCAS}
C {lab_pin.sym} 20 3330 0 1 {name=l172 lab=VT}
C {lab_pin.sym} 20 3300 0 1 {name=lv2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 3300 0 0 {name=MVT2 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MVT2: lower half of the VCAS-gated triode pair} -640 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} -680 3270 0 1 {name=lv3 lab=VT}
C {lab_pin.sym} -720 3300 0 0 {name=lv4 lab=VCAS}
C {lab_pin.sym} -680 3330 0 1 {name=lv5 lab=VSS}
C {lab_pin.sym} -680 3300 0 1 {name=lv6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 3000 0 0 {name=MVU1 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MVU1: with MVU2, a triode pair beside MVT, gate VDD: MPVC's current rises with VDD (little headroom at 1.08 V) and this pair's conductance with it, so VCS holds over the supply range; its share against MVT sets that balance; 0.36u, narrower, lifts VCS for M2's margin on slow, hot silicon} -640 2930 0 0 0.15 0.15 {}
C {lab_pin.sym} -680 2970 0 1 {name=lv7 lab=VCS}
C {lab_pin.sym} -720 3000 0 0 {name=lv8 lab=VDD}
C {lab_pin.sym} -680 3030 0 1 {name=lv9 lab=VU}
C {lab_pin.sym} -680 3000 0 1 {name=lv10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 2700 0 0 {name=MVU2 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MVU2: lower half of the VDD-gated triode pair; in power-down MCR is off (VCAS at VSS), so the pair carries nothing} -640 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} -680 2670 0 1 {name=lv11 lab=VU}
C {lab_pin.sym} -720 2700 0 0 {name=lv12 lab=VDD}
C {lab_pin.sym} -680 2730 0 1 {name=lv13 lab=VSS}
C {lab_pin.sym} -680 2700 0 1 {name=lv14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3300 0 0 {name=MNVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNVC: power-down: VCAS to VSS} 760 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 3270 0 1 {name=l173 lab=VCAS}
C {lab_pin.sym} 680 3300 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 720 3330 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 720 3300 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 3300 0 0 {name=CVC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {CVC: VCAS decoupling, about 1 pF: about 25 ns to settle at 100 uA} 1460 3230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 3270 0 1 {name=l177 lab=VCAS}
C {lab_pin.sym} 1400 3330 0 1 {name=l178 lab=VSS}
T {VBQ = K - 0.4 VDD = 1.5 VG' - 0.5 VDD + RA x IREF/2, at most about VDD: the amplifier holds QN, the tap of RA (to VBQ) and RB (to QVS), at QP = VG', the gate of MRG, a replica of the input diodes at their current density, while MK sinks IREF/2 from QN (RA/RB = 0.5); K follows the switches' need: on slow silicon VG and the switch threshold rise, and K with them, whatever the resistor corner; where K - 0.4 VDD exceeds VDD the amplifier saturates and MO holds VBQ just under VDD; both pull-ups of VBQ (the RB leg through MSW, MO through MOS) need the bias: their gate SWG falls only while MSN, a copy of the IREF diode, sinks enough through RSW, so with IREF absent or low, or EN low, MSW and MOS are off and MNQB holds VBQ at VSS: the switches stay off whatever IREF, EN and VDD do} 2100 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MSW l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSW: supply switch of the RB leg, about 20 uA: its drop moves VBQ by under 1 mV; gate SWG, on only while MSN sinks enough of the bias to pull SWG a threshold under VDD: off with IREF absent or low and in power-down} 2160 3530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3570 0 1 {name=lq1 lab=VDD}
C {lab_pin.sym} 2080 3600 0 0 {name=lq2 lab=SWG}
C {lab_pin.sym} 2120 3630 0 1 {name=lq3 lab=QVS}
C {lab_pin.sym} 2120 3600 0 1 {name=lq4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MPR l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR: 200 uA (4 x MPM) into the four replicas MRG, MRG2 to MRG4; off in power-down with PG} 60 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3870 0 1 {name=lq5 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=lq5g lab=PG}
C {lab_pin.sym} 20 3930 0 1 {name=lq6 lab=QP}
C {lab_pin.sym} 20 3900 0 1 {name=lq6b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3900 0 0 {name=MRG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRG: replica of M1 (L = 0.13u) at M1's 50 uA/um: QP = VG', which tracks VG over process and temperature; one of four separate instances (MRG2 to MRG4) whose threshold and length draws average, as VG' counts 1.5 times in VBQ} 760 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 3870 0 1 {name=lq7 lab=QP}
C {lab_pin.sym} 680 3900 0 0 {name=lq7g lab=QP}
C {lab_pin.sym} 720 3930 0 1 {name=lq8 lab=VSS}
C {lab_pin.sym} 720 3900 0 1 {name=lq8b lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 3900 0 0 {name=RB w=0.5e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB: twice RA, same width, so the ratio holds over corners: with the rise of VG' and of MK's current with VDD, VBQ moves about -0.4 V/V} 1460 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 3870 0 1 {name=lq9 lab=QVS}
C {lab_pin.sym} 1400 3930 0 1 {name=lq10 lab=QN}
C {sg13g2_pr/rppd.sym} 2100 3900 0 0 {name=RA w=0.5e-6 l=31.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RA: about 16 kohm: RA x 25 uA sets the intercept K = VBQ + 0.4 VDD, highest on slow, cold silicon at the top supply, where the gate peaks highest: the peak at wake there, with three sigma of VBQ's mismatch on top, stays under 1.6 V; the resistor's spread moves K by only its share of it} 2160 3830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 3870 0 1 {name=lq11 lab=QF}
C {lab_pin.sym} 2100 3930 0 1 {name=lq12 lab=QN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MK l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MK: K's current, 25 uA: one finger of MN0 (same W, L), its VDS held at MN0's by MKC, so the copy does not follow VDD} 60 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4170 0 1 {name=lq13 lab=QKD}
C {lab_pin.sym} -20 4200 0 0 {name=lq14 lab=NG}
C {lab_pin.sym} 20 4230 0 1 {name=lq15 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=lq16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4200 0 0 {name=MKC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MKC: cascode of MK; L = 1u, 2.5 uA/um: low VGS, so VCB stays under VDD - 0.1 V at ss_cold} 760 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4170 0 1 {name=lq17 lab=QN}
C {lab_pin.sym} 680 4200 0 0 {name=lq18 lab=QCB}
C {lab_pin.sym} 720 4230 0 1 {name=lq19 lab=QKD}
C {lab_pin.sym} 720 4200 0 1 {name=lq20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: 25 uA (half of MPM, 5u fingers) into the cascode bias MD2 over MD1} 1460 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 4170 0 1 {name=lq21 lab=VDD}
C {lab_pin.sym} 1380 4200 0 0 {name=lq22 lab=PG}
C {lab_pin.sym} 1420 4230 0 1 {name=lq23 lab=QCB}
C {lab_pin.sym} 1420 4200 0 1 {name=lq24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4200 0 0 {name=MD2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD2: as MKC at the same current: QCB = QD1 + VGS(MKC)} 2160 4130 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4170 0 1 {name=lq25 lab=QCB}
C {lab_pin.sym} 2080 4200 0 0 {name=lq26 lab=QCB}
C {lab_pin.sym} 2120 4230 0 1 {name=lq27 lab=QD1}
C {lab_pin.sym} 2120 4200 0 1 {name=lq28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD1: diode as MK at 25 uA: QD1 = VGS(MN0), so MK's VDS follows MN0's over corners and supply} 60 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4470 0 1 {name=lq29 lab=QD1}
C {lab_pin.sym} -20 4500 0 0 {name=lq30 lab=QD1}
C {lab_pin.sym} 20 4530 0 1 {name=lq31 lab=VSS}
C {lab_pin.sym} 20 4500 0 1 {name=lq32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4500 0 0 {name=MT l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT: amplifier tail, 25 uA (one MN0 finger): slews CC (0.6 pF) at about 40 V/us} 760 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4470 0 1 {name=lq33 lab=QT}
C {lab_pin.sym} 680 4500 0 0 {name=lq34 lab=NG}
C {lab_pin.sym} 720 4530 0 1 {name=lq35 lab=VSS}
C {lab_pin.sym} 720 4500 0 1 {name=lq36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4500 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: input on QN (feedback), diode side; 8u/1u, two fingers: the pair's offset counts 1.5 times in VBQ; about 80 fF on QN puts its pole (RA || RB = 11 kohm) near 180 MHz, well above the loop's crossover} 1460 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 4470 0 1 {name=lq37 lab=QX}
C {lab_pin.sym} 1380 4500 0 0 {name=lq38 lab=QN}
C {lab_pin.sym} 1420 4530 0 1 {name=lq39 lab=QT}
C {lab_pin.sym} 1420 4500 0 1 {name=lq40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4500 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: input on QP, as M1} 2160 4430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4470 0 1 {name=lq41 lab=QG}
C {lab_pin.sym} 2080 4500 0 0 {name=lq42 lab=QP}
C {lab_pin.sym} 2120 4530 0 1 {name=lq43 lab=QT}
C {lab_pin.sym} 2120 4500 0 1 {name=lq44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=ML1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML1: mirror load (diode), L as MO and near its current density: QG idles near QX, little systematic offset} 60 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4770 0 1 {name=lq45 lab=VDD}
C {lab_pin.sym} -20 4800 0 0 {name=lq46 lab=QX}
C {lab_pin.sym} 20 4830 0 1 {name=lq47 lab=QX}
C {lab_pin.sym} 20 4800 0 1 {name=lq48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4800 0 0 {name=ML2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML2: mirror load, as ML1} 760 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 4770 0 1 {name=lq49 lab=VDD}
C {lab_pin.sym} 680 4800 0 0 {name=lq50 lab=QX}
C {lab_pin.sym} 720 4830 0 1 {name=lq51 lab=QG}
C {lab_pin.sym} 720 4800 0 1 {name=lq52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4800 0 0 {name=MO l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MO: output, 25 to 35 uA; wide, so that at 1.08 V on slow silicon, where the amplifier saturates, VBQ still comes within a few tens of mV of VDD} 1460 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 4770 0 1 {name=lq53 lab=QOS}
C {lab_pin.sym} 1380 4800 0 0 {name=lq54 lab=QG}
C {lab_pin.sym} 1420 4830 0 1 {name=lq55 lab=VBQ}
C {lab_pin.sym} 1420 4800 0 1 {name=lq56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4800 0 0 {name=MS l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS: 25 uA out of VBQ: keeps MO conducting (its gm sets the second pole) where RA carries nothing or flows back} 2160 4730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4770 0 1 {name=lq57 lab=VBQ}
C {lab_pin.sym} 2080 4800 0 0 {name=lq58 lab=NG}
C {lab_pin.sym} 2120 4830 0 1 {name=lq59 lab=VSS}
C {lab_pin.sym} 2120 4800 0 1 {name=lq60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 5100 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CC: Miller cap, 0.6 pF, for the feedback factor of 0.67 (RB = 2 RA): VBQ does not overshoot at wake} 60 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 5070 0 1 {name=lq61 lab=VBQ}
C {lab_pin.sym} 0 5130 0 1 {name=lq62 lab=QZ}
C {sg13g2_pr/rppd.sym} 700 5100 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RZ: about 3.2 kohm (about 1/gm of MO) in series with CC: cancels the right-half-plane zero} 760 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 5070 0 1 {name=lq63 lab=QZ}
C {lab_pin.sym} 700 5130 0 1 {name=lq64 lab=QG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5100 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPU: power-down: QG to VDD, MO off} 1460 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 5070 0 1 {name=lq65 lab=VDD}
C {lab_pin.sym} 1380 5100 0 0 {name=lq66 lab=ENI}
C {lab_pin.sym} 1420 5130 0 1 {name=lq67 lab=QG}
C {lab_pin.sym} 1420 5100 0 1 {name=lq68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5100 0 0 {name=MNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNQ: power-down: VBQ to VSS} 2160 5030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 5070 0 1 {name=lq69 lab=VBQ}
C {lab_pin.sym} 2080 5100 0 0 {name=lq70 lab=ENB}
C {lab_pin.sym} 2120 5130 0 1 {name=lq71 lab=VSS}
C {lab_pin.sym} 2120 5100 0 1 {name=lq72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 5400 0 0 {name=CQ model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {CQ: 0.15 pF on VBQ for the LO's edge currents above the loop's bandwidth; small, so the second pole (MO's gm over the VBQ load) stays far above the crossover} 60 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 5370 0 1 {name=lq73 lab=VBQ}
C {lab_pin.sym} 0 5430 0 1 {name=lq74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5400 0 0 {name=MSN l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSN: one MN0 finger (IREF/2) against RSW: SWG falls a PMOS threshold under VDD only once IREF exceeds about a third of its value} 760 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5370 0 1 {name=lq75 lab=SWG}
C {lab_pin.sym} 680 5400 0 0 {name=lq76 lab=NG}
C {lab_pin.sym} 720 5430 0 1 {name=lq77 lab=VSS}
C {lab_pin.sym} 720 5400 0 1 {name=lq78 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 5400 0 0 {name=RSW w=0.5e-6 l=98e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSW: 50 kohm: MSN's full 25 uA would drop 1.25 V, more than VDD, so SWG sits near VSS with IREF present; below about IREF/3 SWG stays within a threshold of VDD: MSW and MOS off, MNQB on} 1460 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 5370 0 1 {name=lq79 lab=VDD}
C {lab_pin.sym} 1400 5430 0 1 {name=lq80 lab=SWG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5400 0 0 {name=MOS l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOS: MO's supply switch, gate SWG as MSW: MO cannot pull VBQ up without the bias; inside the loop, and wide, so that at the 1.08 V ceiling its drop costs VBQ only a few mV} 2160 5330 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 5370 0 1 {name=lq81 lab=VDD}
C {lab_pin.sym} 2080 5400 0 0 {name=lq82 lab=SWG}
C {lab_pin.sym} 2120 5430 0 1 {name=lq83 lab=QOS}
C {lab_pin.sym} 2120 5400 0 1 {name=lq84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=MNQB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNQB: holds VBQ low while SWG is high (no bias, or power-down with MNQ); long and narrow: a few uA against the nA that MO, MOS and MSW leak; off (SWG near VSS) while the bias is present} 60 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5670 0 1 {name=lq85 lab=VBQ}
C {lab_pin.sym} -20 5700 0 0 {name=lq86 lab=SWG}
C {lab_pin.sym} 20 5730 0 1 {name=lq87 lab=VSS}
C {lab_pin.sym} 20 5700 0 1 {name=lq88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5700 0 0 {name=MNRL l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNRL: holds the IREF pin, and through the gate NG, at VSS while SWG is high: with IREF absent no mirror gate floats; at most about 2 uA, so an arriving IREF takes over it; off once the bias is up} 760 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5670 0 1 {name=lq89 lab=IREF}
C {lab_pin.sym} 680 5700 0 0 {name=lq90 lab=SWG}
C {lab_pin.sym} 720 5730 0 1 {name=lq91 lab=VSS}
C {lab_pin.sym} 720 5700 0 1 {name=lq92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5700 0 0 {name=MNQT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNQT: ties the amplifier's tail QT to VSS while SWG is high: with no bias the amplifier's nodes rest at defined levels; off once the bias is up} 1460 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 5670 0 1 {name=lq93 lab=QT}
C {lab_pin.sym} 1380 5700 0 0 {name=lq94 lab=SWG}
C {lab_pin.sym} 1420 5730 0 1 {name=lq95 lab=VSS}
C {lab_pin.sym} 1420 5700 0 1 {name=lq96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5700 0 0 {name=MPSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSI: SWGB = not SWG, small inverter} 2160 5630 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 5670 0 1 {name=lq97 lab=VDD}
C {lab_pin.sym} 2080 5700 0 0 {name=lq98 lab=SWG}
C {lab_pin.sym} 2120 5730 0 1 {name=lq99 lab=SWGB}
C {lab_pin.sym} 2120 5700 0 1 {name=lq100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MNSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSI: SWGB inverter pull-down} 60 5930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5970 0 1 {name=lq101 lab=SWGB}
C {lab_pin.sym} -20 6000 0 0 {name=lq102 lab=SWG}
C {lab_pin.sym} 20 6030 0 1 {name=lq103 lab=VSS}
C {lab_pin.sym} 20 6000 0 1 {name=lq104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 6000 0 0 {name=MPUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPUN: with no bias (SWGB low) PG to VDD, as MPUG in power-down: every PMOS mirror off at a defined gate; off once the bias is up} 760 5930 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 5970 0 1 {name=lq105 lab=VDD}
C {lab_pin.sym} 680 6000 0 0 {name=lq106 lab=SWGB}
C {lab_pin.sym} 720 6030 0 1 {name=lq107 lab=PG}
C {lab_pin.sym} 720 6000 0 1 {name=lq108 lab=VDD}
C {vsource.sym} 1400 6000 0 0 {name=VLP value=0 savecurrent=false}
T {VLP: 0 V loop probe between VBQ and RA, where the vbq_loop bench breaks the amplifier's loop (Tian's method); no effect otherwise} 1460 5930 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 5970 0 1 {name=lq109 lab=QF}
C {lab_pin.sym} 1400 6030 0 1 {name=lq110 lab=VBQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6300 0 0 {name=MRG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRG2: as MRG, a separate instance: the four draw their threshold and length apart, and VG' averages them} 760 6230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 6270 0 1 {name=lqr2a lab=QP}
C {lab_pin.sym} 680 6300 0 0 {name=lqr2b lab=QP}
C {lab_pin.sym} 720 6330 0 1 {name=lqr2c lab=VSS}
C {lab_pin.sym} 720 6300 0 1 {name=lqr2d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6300 0 0 {name=MRG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRG3: as MRG, a separate instance: the four draw their threshold and length apart, and VG' averages them} 1460 6230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 6270 0 1 {name=lqr3a lab=QP}
C {lab_pin.sym} 1380 6300 0 0 {name=lqr3b lab=QP}
C {lab_pin.sym} 1420 6330 0 1 {name=lqr3c lab=VSS}
C {lab_pin.sym} 1420 6300 0 1 {name=lqr3d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 6300 0 0 {name=MRG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRG4: as MRG, a separate instance: the four draw their threshold and length apart, and VG' averages them} 2160 6230 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 6270 0 1 {name=lqr4a lab=QP}
C {lab_pin.sym} 2080 6300 0 0 {name=lqr4b lab=QP}
C {lab_pin.sym} 2120 6330 0 1 {name=lqr4c lab=VSS}
C {lab_pin.sym} 2120 6300 0 1 {name=lqr4d lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6600 0 0 {name=MCL l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCL: anti-saturation clamp, gate VBQ, source QG: off while the loop regulates (VBQ - QG under its threshold); where the target exceeds VDD it holds QG a threshold under VBQ rather than letting the pair pull it to the tail, so MO stays just on and the loop leaves its ceiling within a few ns as the supply rises} 60 6530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 6570 0 1 {name=lq111 lab=VDD}
C {lab_pin.sym} -20 6600 0 0 {name=lq112 lab=VBQ}
C {lab_pin.sym} 20 6630 0 1 {name=lq113 lab=QG}
C {lab_pin.sym} 20 6600 0 1 {name=lq114 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 6900 0 0 {name=RSL w=0.5e-6 l=392e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSL: about 200 kohm from VDD into SLEW; with CSL a low-pass of the supply, RC about 400 ns: VDD - SLEW is the supply's rise over the last RC, zero while it holds still} 760 6830 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 6870 0 1 {name=lq115 lab=VDD}
C {lab_pin.sym} 700 6930 0 1 {name=lq116 lab=SLEW}
C {sg13g2_pr/cap_cmim.sym} 1400 6900 0 0 {name=CSL model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {CSL: about 2 pF: with RSL, a supply rising by more than a PMOS threshold within about 400 ns opens MPSL (a 0 to 1.32 V ramp shorter than about 1 us on slow silicon, longer on fast)} 1460 6830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 6870 0 1 {name=lq117 lab=SLEW}
C {lab_pin.sym} 1400 6930 0 1 {name=lq118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 6900 0 0 {name=MPSL l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSL: while the supply rises fast, lifts SWG over MSN's pull-down: VBQ's pull-ups open and MNQB holds it low, as with the reference absent, since CLO's charge and the loop cannot follow a fast supply and the gate would overshoot; once the supply holds still SLEW returns to VDD and the bias wakes as when IREF arrives late; wide enough to beat MSN's 25 uA a threshold past turn-on} 2160 6830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 6870 0 1 {name=lq119 lab=VDD}
C {lab_pin.sym} 2080 6900 0 0 {name=lq120 lab=SLEW}
C {lab_pin.sym} 2120 6930 0 1 {name=lq121 lab=SWG}
C {lab_pin.sym} 2120 6900 0 1 {name=lq122 lab=VDD}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ENB}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 -480 0 0 {name=p7 lab=VBQ}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ENDLY}
