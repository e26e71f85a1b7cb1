v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fusmir_pre: precharge of CRF's inner plates (INP/INN) during PRE, while the bias block holds VBP at VDD and M7, M8 are off: two NMOS followers from VDD, gate VF = VGS(MR2) + VGS(MR1), fed from PRE through RPR; each lifts its node fast while far below and stops where M1 carries the follower's current at MR2's current density, well under the running one, so M2 (GP follows through the keepers) sinks little from the filter while M8 is off; PRE low: VF falls through RPR, followers off} -400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RPR w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RPR: about 36 kohm from PRE: 5 to 20 uA into the stack over corners and supply; no current and no switch outside PRE} 60 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=PRE}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VF}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MR1: replica of the followers at 1/4 their width: each follower ends at 4 x the stack current} 760 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 1 {name=l3 lab=VF}
C {lab_pin.sym} 680 0 0 0 {name=l4 lab=VF}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=VM}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MR2 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MR2: replica of M1 (50u) at 1/4 its width: INP stops where M1 carries the follower's current (20 to 80 uA, about 1 to 3 % of its running current), so M2 sinks at most about 0.25 mA meanwhile} 1460 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l7 lab=VM}
C {lab_pin.sym} 1380 0 0 0 {name=l8 lab=VM}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MFP: INP follower, 2u: charges CRF (about 17 pF) to near its end level within the precharge pulse; off when running, it adds only its source junction and overlap to INP (a few fF)} 60 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=VF}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=INP}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MFN: INN follower, as MFP} 760 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l16 lab=VF}
C {lab_pin.sym} 720 330 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 720 300 0 1 {name=l18 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=PRE}
