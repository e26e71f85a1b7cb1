#!/usr/bin/env python3
"""Writes cells/fusmir_bias.sch (run from the project root: python3 cells/gen/gen_bias.py) from the device list below (sizes in S; override with argv[1] dict)."""
import sys
from schgen import N, P, R, C, write
S = dict(
    wpd='7.8u', wpc='12u', wpdb='65.5u', ck='3e-6',         # VBP cascoded diode (M7 is 260u/0.5u: ratio 33 at 75 uA)
    nbst=24,                         # VBP boost sink fingers (2u, 25 uA each)
    wmcr='2.4u', rs_l='11.6e-6',     # VCAS: M2C replica and its source resistor (S ~0.30 V)
    rc_l='69e-6', rx_l='172.5e-6',   # clamp resistor RC and VDD-leg RX (w=0.5u, RX = 2.5 RC)
    rd_l='111e-6', cd_w='25.8e-6',   # one-shot R (w=0.5u) and C
    cbp='40e-6', cq='25.8e-6', cvc='25.8e-6',
)
S.update(eval(sys.argv[1]) if len(sys.argv) > 1 else {})
OUT = sys.argv[2] if len(sys.argv) > 2 else 'cells/fusmir_bias.sch'
d = []
# ---- local logic: ENI = not ENB; BOOST = ENI and not ENDLY; one-shot ENDLY
d += [P('MPE', 'ENI', 'ENB', 'VDD', '1u', '0.13u', note='ENI inverter; small, drives TG and pull-up gates'),
      N('MNE', 'ENI', 'ENB', 'VSS', '0.5u', '0.13u', note='ENI inverter pull-down'),
      P('MPB1', 'BX', 'ENB', 'VDD', '1u', '0.13u', note='BOOST NOR2 = not(ENB or ENDLY): series PMOS 1'),
      P('MPB2', 'BOOST', 'ENDLY', 'BX', '1u', '0.13u', note='BOOST NOR2 series PMOS 2'),
      N('MNB1', 'BOOST', 'ENB', 'VSS', '0.5u', '0.13u', note='BOOST NOR2 pull-down (ENB)'),
      N('MNB2', 'BOOST', 'ENDLY', 'VSS', '0.5u', '0.13u', note='BOOST NOR2 pull-down (ENDLY)'),
      P('MPBB', 'BOOSTB', 'BOOST', 'VDD', '1u', '0.13u', note='BOOSTB inverter for the PMOS boost switches'),
      N('MNBB', 'BOOSTB', 'BOOST', 'VSS', '0.5u', '0.13u', note='BOOSTB inverter pull-down'),
      P('MPD3', 'BD', 'BOOSTB', 'VDD', '0.5u', '0.5u', note='BD = BOOST delayed ~0.5 ns: the VBQ clamp boost leg switches off after the VBQ boost current'),
      N('MND3', 'BD', 'BOOSTB', 'VSS', '0.5u', '0.5u', note='BD inverter pull-down (long L: delay)'),
      P('MPD4', 'BDB', 'BD', 'VDD', '1u', '0.13u', note='BDB = not BD'),
      N('MND4', 'BDB', 'BD', 'VSS', '0.5u', '0.13u', note='BDB inverter pull-down'),
      R('RD', 'ENI', 'T', '0.5e-6', S['rd_l'], note='one-shot R ~58 kohm: RC ~58 ns, inverter trips at ~0.69 RC = 40 ns'),
      C('CD', 'T', 'VSS', S['cd_w'], S['cd_w'], note='one-shot C ~1 pF'),
      N('MRST', 'T', 'ENB', 'VSS', '1u', '0.13u', note='resets the RC node in ~1 ns when ENB rises'),
      P('MPT1', 'TB', 'T', 'VDD', '1u', '0.3u', note='RC sense inverter; L=0.3u limits crowbar on the slow RC edge'),
      N('MNT1', 'TB', 'T', 'VSS', '0.5u', '0.3u', note='RC sense inverter pull-down'),
      P('MPT2', 'ENDLY', 'TB', 'VDD', '2u', '0.13u', note='ENDLY driver: clean CMOS edge into ctrl and BOOST NOR'),
      N('MNT2', 'ENDLY', 'TB', 'VSS', '1u', '0.13u', note='ENDLY driver pull-down (low in power-down)')]
# ---- reference: IREF diode, gated NMOS mirror gate NG
d += [N('MN0', 'IREF', 'IREF', 'VSS', '4u', '0.5u', 2, note='IREF diode, 50 uA (2 x 25 uA fingers); L=0.5u for mirror accuracy; IREF keeps flowing in power-down'),
      N('MTN', 'NG', 'ENI', 'IREF', '2u', '0.13u', note='TG NMOS: mirror gate NG = IREF node while enabled'),
      P('MTP', 'NG', 'ENB', 'IREF', '4u', '0.5u', note='TG PMOS: long L (low |Vth|) passes ~0.6 V at ss_cold where the NMOS is weak'),
      N('MNGD', 'NG', 'ENB', 'VSS', '0.5u', '0.13u', note='power-down: mirror off (NG to VSS)'),
      N('MNPM', 'NPM', 'NG', 'VSS', '4u', '0.5u', 2, note='50 uA into the PMOS mirror diode (fast PG wake)'),
      N('MSPM', 'PG', 'ENI', 'NPM', '2u', '0.13u', note='series switch: blocks the leak from PG = VDD in power-down'),
      P('MPM', 'PG', 'PG', 'VDD', '20u', '0.5u', 4, note='PMOS mirror diode, 50 uA, 5u fingers; L=0.5u: low DIBL error, low Vdsat'),
      P('MPUG', 'PG', 'ENI', 'VDD', '1u', '0.13u', note='power-down: PMOS mirror off (PG to VDD)')]
# ---- VBP: cascoded PMOS diode (drain held near VG like M7's), boost leg during the one-shot
d += [N('MNBP', 'NBP', 'NG', 'VSS', '6u', '0.5u', 3, note='VBP diode current 75 uA (3 fingers of the IREF diode)'),
      N('MSBP', 'VBP', 'ENI', 'NBP', '4u', '0.13u', note='series switch: blocks the sink leak from VBP = VDD in power-down (~25 mV drop)'),
      P('MPD', 'DD', 'VBP', 'VDD', S['wpd'], '0.5u', note='VBP diode, L=0.5u as M7 and M8: M7 (260u) = 33x -> 2.5 mA at tt; M8 tracks M7'),
      P('MPC', 'VBP', 'VSS', 'DD', S['wpc'], '0.13u', note='cascode, gate at VSS: holds MPD drain at its VSG ~0.7 V ~ VG, so MPD sees M7 VSD at every VDD'),
      N('MNBB2', 'NBB', 'NGB', 'VSS', f"{2*S['nbst']}u", '0.5u', S['nbst'], note='boost sink 8x (600 uA) while BOOST: slews 10 pF + decap from VDD in ~15 ns'),
      N('MSB2', 'VBP', 'BOOST', 'NBB', '16u', '0.13u', 4, note='series switch: boost sink off in sync with its diode leg; blocks its leak (660 nA at ff_hot) in power-down'),
      N('MTNB', 'NGB', 'BOOST', 'NG', '1u', '0.13u', note='TG NMOS: boost sink gate NGB = NG during the one-shot (gate switching: no kick on NG)'),
      P('MTPB', 'NGB', 'BOOSTB', 'NG', '2u', '0.5u', note='TG PMOS (long L, low |Vth|) for NG ~0.5 V'),
      N('MNGBD', 'NGB', 'BOOSTB', 'VSS', '4u', '0.13u', note='boost sink off after the one-shot and in power-down'),
      P('MPDB', 'DDB', 'VBP', 'VDD', S['wpdb'], '0.5u', 8, note='boost diode 8.4x MPD (8x plus the drop of its TG): VBP the same with and without boost'),
      P('MPCB', 'YB', 'VSS', 'DDB', f"{8*float(S['wpc'][:-1]):.1f}u", '0.13u', 8, note='boost cascode, 8x MPC'),
      N('MSB1', 'VBP', 'BOOST', 'YB', '16u', '0.13u', 4, note='TG NMOS: connects the boost diode only during the one-shot (else it floats off)'),
      P('MSB1P', 'VBP', 'BOOSTB', 'YB', '16u', '0.13u', 4, note='TG PMOS: low drop at ff_hot where VBP ~0.73 V'),
      P('MPUBP', 'VBP', 'ENI', 'VDD', '2u', '0.13u', note='power-down: VBP to VDD (M7, M8 off)'),
      C('CBP', 'VBP', 'VDD', S['cbp'], S['cbp'], note='VBP decoupling ~2.4 pF to VDD (VSG held against supply noise)')]
# ---- VCAS: M2C replica with source at ~0.22 V
d += [P('MPVC', 'VCAS', 'PG', 'VDD', '40u', '0.5u', 8, note='100 uA; wide so it stays a source with ~0.1 V VSD at ss_cold 1.08 V'),
      N('MCR', 'VCAS', 'VCAS', 'S', S['wmcr'], '0.13u', note='M2C replica (M2C density 50 uA/um, body effect as M2C)'),
      R('RS', 'S', 'VSS', '1e-6', S['rs_l'], note='sets replica source ~0.30 V = M2 VDS target: M2/M1 current ratio 3.3 and M2C still saturated at 1.08 V'),
      N('MNVC', 'VCAS', 'ENB', 'VSS', '1u', '0.13u', note='power-down: VCAS to VSS'),
      C('CVC', 'VCAS', 'VSS', S['cvc'], S['cvc'], note='VCAS decoupling ~1 pF; settles in ~25 ns at 100 uA')]
# ---- VBQ: min(VDD, VR) with VR = K - 0.4 VDD: VR = RC x (50 uA - 15 uA - (VDD - VX)/RX), RC/RX = 0.4 (ratio).
# No VG + Vth,sw replica: it sits above the clamp at every corner (1.22 V tt, 1.39 V ss_cold), so it never acts.
d += [P('MPQ', 'VBQ', 'PG', 'VDD', '24u', '0.5u', 6, note='60 uA into VBQ: charges CQ + LO gate nodes ~2.7 pF by 1 V in ~45 ns'),
      P('MCL', 'VSS', 'G', 'VBQ', '24u', '0.5u', 4, note='clamp: takes the VBQ current (60 uA) when VBQ > VR + dV; dV = its VSG at 4x the density of MG (~+90 mV)'),
      P('MG', 'G', 'G', 'VR', '24u', '0.5u', 4, note='level shift, as MCL at 1/4 the current: G = VR - VSG; VBQ stays above VR at 1.08 V where VR is pinned below VDD'),
      N('MNG', 'G', 'NG', 'VSS', '1.2u', '0.5u', 1, note='MG current 15 uA (IREF mirror, 12.5 uA/um as MN0)'),
      N('MNR2', 'NR2', 'NG', 'VSS', '4u', '0.5u', 2, note='50 uA for the VR source (as MN0: 2 x 25 uA fingers)'),
      N('MNCAS', 'PG2', 'VCB', 'NR2', '20u', '1u', 2, note='cascode: holds MNR2 VDS at MN0 VDS (VCB - VGS = Y): the VR source no longer follows VDD (was +19 % over 0.32 V, DIBL)'),
      P('MPCQ', 'VCB', 'PG', 'VDD', '4u', '0.5u', note='10 uA into the cascode bias stack'),
      N('MNC1', 'VCB', 'VCB', 'Y', '4u', '1u', note='cascode bias diode at MNCAS density (2.5 uA/um, L=1u: low VGS for headroom at ss_cold)'),
      N('MNC2', 'Y', 'Y', 'VSS', '0.8u', '0.5u', note='diode at MN0 density: Y = MN0 VDS'),
      N('MNCBD', 'VCB', 'ENB', 'VSS', '0.5u', '0.13u', note='power-down: cascode gate driven low'),
      P('MPM2', 'PG2', 'PG2', 'VDD', '20u', '0.5u', 4, note='PMOS diode of the VR source, 50 uA (as MPM)'),
      P('MPUG2', 'PG2', 'ENI', 'VDD', '1u', '0.13u', note='power-down: PG2 to VDD'),
      P('MPR', 'RC1', 'PG2', 'VDD', '20u', '0.5u', 4, note='50 uA into VR (= MPM2): RC + MG 15 uA + the VDD leg'),
      P('MPRC', 'VR', 'PC', 'RC1', '20u', '0.5u', 4, note='cascode of MPR: its ro alone made VR rise 0.5 V/V with VDD'),
      P('MPLV', 'PC', 'PC', 'VDD', '1u', '0.5u', note='low-voltage cascode bias: 25 uA at 10x MPR density: MPR VSD ~0.1 V'),
      N('MNLV', 'PC', 'NG', 'VSS', '2u', '0.5u', note='25 uA for the cascode bias (IREF mirror)'),
      P('MPUC', 'PC', 'ENI', 'VDD', '0.5u', '0.13u', note='power-down: cascode gate to VDD'),
      R('RC', 'VR', 'VSS', '0.5e-6', S['rc_l'], note='clamp RC 36 kohm: peak K = VBQ + 0.4 VDD 1.43 V at tt, 1.59 V at ss/85 C/1.32 V (R +11 % and VGS rise together at ss): K set by that corner'),
      P('MSX', 'XT', 'ENB', 'VDD', '4u', '0.13u', note='VDD leg switch: off in power-down (blocks ~9 uA); ~2 mV drop'),
      R('RX', 'XT', 'VX', '0.5e-6', S['rx_l'], note='VDD leg: (VDD - VX)/RX ~9 uA; RX = RC/0.4 (same width): VR falls 0.4 V per V of VDD'),
      N('MNX', 'VX', 'VX', 'VSS', '2u', '2u', note='VDD-leg diode (VX ~0.4 V); L=2u: low DIBL so MNXS copies it at VDS ~1 V'),
      N('MNXS', 'VR', 'VX', 'VSS', '2u', '2u', note='mirrors the VDD-leg current out of VR (1:1; L=2u keeps the copy within ~3 % at VDS ~1 V)'),
      N('MNXD', 'VX', 'ENB', 'VSS', '0.5u', '0.13u', note='power-down: VX driven low'),
      N('MNQ', 'VBQ', 'ENB', 'VSS', '1u', '0.13u', note='power-down: VBQ to VSS'),
      N('MNGG', 'G', 'ENB', 'VSS', '0.5u', '0.13u', note='power-down: clamp gate driven'),
      P('MPQB', 'VBQ', 'PGB', 'VDD', '48u', '0.5u', 12, note='VBQ boost 120 uA during the one-shot: VBQ + LO nodes to 1 V in ~15 ns'),
      N('MTNP', 'PGB', 'BOOST', 'PG', '1u', '0.13u', note='TG NMOS: boost source gate PGB = PG during the one-shot'),
      P('MTPP', 'PGB', 'BOOSTB', 'PG', '2u', '0.5u', note='TG PMOS'),
      P('MPGU', 'PGB', 'BOOST', 'VDD', '2u', '0.13u', note='boost source off after the one-shot and in power-down'),
      P('MCLB', 'CB', 'G', 'VBQ', '48u', '0.5u', 8, note='clamp boost leg 2x MCL: MCL+MCLB at 180 uA keep MG density, so the clamp level holds while boosted'),
      N('MSCB', 'VSS', 'BD', 'CB', '4u', '0.13u', note='clamp boost switch (MCLB floats off after the one-shot)'),
      C('CK', 'G', 'BD', S['ck'], S['ck'], note='~14 fF from the falling BD cancels the kick MCLB puts on G as it switches off'),
      C('CQ', 'VBQ', 'VSS', S['cq'], S['cq'], note='VBQ decoupling ~1 pF: holds VBQ against precharge charge')]
ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'IREF'), ('ipin', 'ENB'), ('opin', 'VBP'), ('opin', 'VCAS'),
         ('opin', 'VBQ'), ('opin', 'ENDLY')]
write(OUT, 'Written by cells/gen/gen_bias.py. fusmir_bias: IREF mirror (gated), VBP cascoded diode with one-shot boost, VCAS M2C replica, '
      'VBQ = min(VDD, VR = K - 0.4 VDD), wake one-shot ENDLY; ENB high: all off, VBP=VDD, VCAS=VBQ=0',
      d, ports)
