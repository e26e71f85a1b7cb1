v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_input: differential NMOS diode input stage with PMOS current-source bias.
RF current enters the diodes M1P/M1N; their gate voltage VG is what the quad passes to the output mirror.} -400 -420 0 0 0.3 0.3 {}
T {M1: 50u/0.13u, 10 fingers of 5u. 2.5 mA per side gives gm about 18 mS (Rin about 50 ohm per side with M7's ro)
and VG 0.67 V at tt, 0.72 V at ss_cold. Minimum L: C scales with L^2 (design review R5).} -400 -330 0 0 0.2 0.2 {}
T {M7: 260u/0.5u, 26 fingers of 10u. Sources 2.5 mA per side from VBP, which the bias makes with a PMOS diode of the
same L (ratio 33), so M7 and the loads M8 (also L = 0.5 um) track each other over corners: with L = 0.13 um here
and 0.5 um in M8 the loads gave 1.5 x M2's current at ss_cold (design notes). The longer L costs about 0.15 dB
of held-phase gain at 4 GHz (drain capacitance at INP) and gains ro. |Vdsat| about 0.25 V at ss_cold leaves
90 mV of the 0.35 V there, 64 mV at ss_hot (R5; gain bench). In power-down VBP is at VDD and M7 is off.} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7P l=0.5u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1P l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M7N l=0.5u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l12 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1N l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 320 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l16 lab=VSS}
T {ENB: power-down is carried by VBP (pulled to VDD by the bias block); the port is kept for a header later.} -400 200 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=VBP}
C {ipin.sym} -600 0 0 0 {name=p6 lab=ENB}
