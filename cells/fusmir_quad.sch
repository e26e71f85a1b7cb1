v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_quad: passive NMOS switching quad, input diodes' node (INP/INN) to the output mirror's gates (GP/GN)
phase A (LOA high): INP-GP, INN-GN; phase B (LOB high): INP-GN, INN-GP; all four terminals at VG, no DC in the switches} -400 -460 0 0 0.3 0.3 {}
T {switches: 20u/0.2u, 4 fingers of 5u; width trades Ron (most of the held-phase noise) against the gate and
junction capacitance on INP and GP, which sets the return loss at 4 GHz, with CRF's plate beside it;
gate at VBQ + about 0.4 VDD, VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2: more would pass the 1.6 V gate peak;
L = 0.2u, not 0.13u: the threshold falls with length, so at a given gate Ron is lower and grows less
on slow silicon} -400 -390 0 0 0.2 0.2 {}
T {keepers RKP/RKN: rppd 0.5u x 96u, about 50 kohm: hold GP/GN at VG while the quad is off
(precharge, LO underlap); about 1000 x Ron, so they leak 0.1 % of the signal across phases} -400 -280 0 0 0.2 0.2 {}
T {dummies MD1/MD2: the switches' finger, all terminals at VSS, at the ends of the common-centroid array} -400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSA1 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=LOA}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSA2 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=LOA}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=GN}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSB1 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=LOB}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSB2 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=LOB}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=GP}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RKP w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=INP}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RKN w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l19 lab=GN}
C {lab_pin.sym} 200 230 0 1 {name=l20 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MD1 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MD2 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=GP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=GN}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=LOA}
C {ipin.sym} -600 0 0 0 {name=p6 lab=LOB}
C {iopin.sym} -600 20 0 0 {name=p7 lab=VSS}
