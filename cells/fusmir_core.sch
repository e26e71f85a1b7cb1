v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_core: the drawn block: input diodes and sources, quad, output mirror with cascodes and loads
no wire loads here: the extraction supplies them} -400 -300 0 0 0.3 0.3 {}
C {fusmir_input.sym} 0 0 0 0 {name=xin}
C {lab_pin.sym} -120 20 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 40 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -120 80 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -120 100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} -120 120 0 0 {name=l6 lab=ENB}
C {fusmir_quad.sym} 400 0 0 0 {name=xq}
C {lab_pin.sym} 280 20 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 280 40 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 280 60 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 280 80 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 280 100 0 0 {name=l11 lab=LOA}
C {lab_pin.sym} 280 120 0 0 {name=l12 lab=LOB}
C {lab_pin.sym} 280 140 0 0 {name=l13 lab=VSS}
C {fusmir_output.sym} 800 0 0 0 {name=xout}
C {lab_pin.sym} 680 20 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 680 40 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 680 60 0 0 {name=l16 lab=GP}
C {lab_pin.sym} 680 80 0 0 {name=l17 lab=GN}
C {lab_pin.sym} 680 100 0 0 {name=l18 lab=IFP}
C {lab_pin.sym} 680 120 0 0 {name=l19 lab=IFN}
C {lab_pin.sym} 680 140 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=VCAS}
C {lab_pin.sym} 680 180 0 0 {name=l22 lab=ENB}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=IFP}
C {iopin.sym} -600 0 0 0 {name=p6 lab=IFN}
C {ipin.sym} -600 20 0 0 {name=p7 lab=LOA}
C {ipin.sym} -600 40 0 0 {name=p8 lab=LOB}
C {ipin.sym} -600 60 0 0 {name=p9 lab=VBP}
C {ipin.sym} -600 80 0 0 {name=p10 lab=VCAS}
C {ipin.sym} -600 100 0 0 {name=p11 lab=ENB}
