v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_input: NMOS diode input pair M1 with PMOS current sources M7
RF current into the diodes; the quad passes their gate voltage VG to the output mirror} -400 -420 0 0 0.3 0.3 {}
T {M1: input diode, 50u/0.13u, 10 fingers of 5u; 2.5 mA a side: gm about 18 mS, Rin about 50 ohm a side with
M7's ro; minimum L: at a given gm and current the capacitance grows as L^2} -400 -330 0 0 0.2 0.2 {}
T {M7: current source, 260u/0.5u, 26 fingers of 10u: 2.5 mA a side from VBP, which the bias makes with a PMOS
diode of the same L (ratio 33), so M7 and the loads M8 (also L = 0.5u) track over corners; the long L gains ro
for a little held-phase gain at 4 GHz (drain capacitance at INP); |Vdsat| about 0.25 V, inside the 0.35 V
of headroom on slow silicon; off in power-down (VBP at VDD)} -400 -270 0 0 0.2 0.2 {}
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
T {ENB: unused here: power-down comes through VBP (to VDD in the bias block); port kept for a later header} -400 200 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=VBP}
C {ipin.sym} -600 0 0 0 {name=p6 lab=ENB}
