#!/usr/bin/env python3
"""Writes cells/fusmir_lobuf.sch (xschem) from the device list below (run from the project root)."""
import sys
from schgen import write
S = dict(  # sizes (final)
    cli_w=22e-6, cli_l=22e-6,
    n1_w='14u', n1_ng=7, p1_w='36u', p1_ng=18,
    n2_w='18u', n2_ng=9, p2_w='40u', p2_ng=20,
    clo_w=14e-6, clo_l=14e-6,
    rf_w=0.5e-6, rf_l=190e-6,
    rb_w=0.5e-6, rb_l=59e-6,
    hdr_w='300u', hdr_ng=30, hdr_l='0.3u',
    dec_w=45e-6, dec_l=45e-6, zd_w='2u', t1_w='1u', t1_l='0.13u', t2_w='1u', t2_l='0.3u', t2_ng=1,
    rs_w=0.5e-6, rs_l=30e-6,
)
S.update(eval(sys.argv[1]) if len(sys.argv) > 1 else {})
OUT = sys.argv[2] if len(sys.argv) > 2 else 'cells/fusmir_lobuf.sch'

def fmt(v):
    return v if isinstance(v, str) else f'{v:.4g}'

dev = []  # (kind, name, pins dict, attrs, note)
def side(sfx, lo, la, X, Y, Z):
    dev.append(('cap', f'CLI{sfx}', dict(c0=lo, c1=X), dict(w=fmt(S['cli_w']), l=fmt(S['cli_l'])),
                f'CLI{sfx}: 22x22 um, 0.73 pF: ~8x INV1 gate C, so 0.71 of the 0.8 V pk-pk reaches INV1; source sees ~80 fF (4 ps on 50 ohm)'))
    dev.append(('pmos', f'MP1{sfx}', dict(S='VDDV', G=X, D=Y, B='VDD'), dict(w=S['p1_w'], l='0.13u', ng=S['p1_ng']),
                f'MP1{sfx}: INV1 pull-up 36u: 2.6x NMOS puts the trip near VDDV/2, so RF self-bias gives ~50 % duty'))
    dev.append(('nmos', f'MN1{sfx}', dict(D=Y, G=X, S='VSS', B='VSS'), dict(w=S['n1_w'], l='0.13u', ng=S['n1_ng']),
                f'MN1{sfx}: INV1 pull-down 14u: slews INV2 gate (~130 fF) with only +-0.35 V input overdrive'))
    dev.append(('res', f'RF{sfx}', dict(P=X, M=Y), dict(w=fmt(S['rf_w']), l=fmt(S['rf_l'])),
                f'RF{sfx}: 97 kohm: self-bias at trip; RF/(1+A) x CLI ~12 ns >> 2.5 ns LO period; 6 uA, no load on INV1'))
    dev.append(('nmos', f'MT1N{sfx}', dict(D=X, G='PRE', S=Y, B='VSS'), dict(w=S['t1_w'], l=S['t1_l'], ng=1),
                f'MT1N{sfx}: precharge TG across RF (INV1 in=out ~0.6 V): few kohm, CLI settles in ns'))
    dev.append(('pmos', f'MT1P{sfx}', dict(S=X, G='PREB', D=Y, B='VDD'), dict(w=S['t1_w'], l=S['t1_l'], ng=1),
                f'MT1P{sfx}: PMOS half of the RF precharge TG (mid-rail needs both)'))
    dev.append(('nmos', f'MPD{sfx}', dict(D=Y, G='ENB', S='VSS', B='VSS'), dict(w='1u', l='0.13u', ng=1),
                f'MPD{sfx}: power-down pull-down of INV1 out (and INV1 in through RF): no floating gate'))
    dev.append(('pmos', f'MP2{sfx}', dict(S='VDDV', G=Y, D=Z, B='VDD'), dict(w=S['p2_w'], l='0.13u', ng=S['p2_ng']),
                f'MP2{sfx}: INV2 pull-up 40u (2.2x NMOS): sets the gate duty to ~50 % and the LOA/LOB crossing near mid-swing'))
    dev.append(('nmos', f'MN2{sfx}', dict(D=Z, G=Y, S='VSS', B='VSS'), dict(w=S['n2_w'], l='0.13u', ng=S['n2_ng']),
                f'MN2{sfx}: INV2 pull-down 18u: 32-44 ps edges at the gates within the 3 mA budget at 3.9 GHz'))
    dev.append(('nmos', f'MZD{sfx}', dict(D=Z, G='ENB', S='VSS', B='VSS'), dict(w=S['zd_w'], l='0.13u', ng=1),
                f'MZD{sfx}: power-down pull-down of INV2 out: CLO held at 0 V, so wake lifts {la} (no dip below VSS)'))
    dev.append(('cap', f'CLO{sfx}', dict(c0=la, c1=Z), dict(w=fmt(S['clo_w']), l=fmt(S['clo_l'])),
                f'CLO{sfx}: 14x14 um, 0.29 pF: with the switch gates (60 fF off, 146 fF on) gives 0.79 VDD pk-pk (A = 0.4 VDD); bottom plate on INV2 side'))
    dev.append(('res', f'RB{sfx}', dict(P=la, M='VBQ'), dict(w=fmt(S['rb_w']), l=fmt(S['rb_l'])),
                f'RB{sfx}: 30 kohm: DC of {la} = VBQ; RB(CLO+Cg) ~12 ns = 5x the 0.4 GHz period (~10 % tilt): recentres the release step and halves the MT2P leak offset'))
    dev.append(('res', f'RS{sfx}', dict(P=la, M='Q'+sfx), dict(w=fmt(S['rs_w']), l=fmt(S['rs_l'])),
                f'RS{sfx}: 15 kohm in series with the RB short: keeps it linear over the {la} swing (a bare PMOS rectifies: -150 mV); (RS+Ron)(CLO+Cg) ~8 ns'))
    dev.append(('pmos', f'MT2P{sfx}', dict(S='Q'+sfx, G='PREB', D='VBQ', B='VDD'), dict(w=S['t2_w'], l=S['t2_l'], ng=S['t2_ng']),
                f'MT2P{sfx}: precharge switch (PMOS passes VBQ ~1 V), Ron ~5 kohm; 1u/0.3u: it turns on weakly when {la} peaks 0.4 V above VDD (offset -13 mV at ss_hot 0.4 GHz)'))

side('A', 'LOP', 'LOA', 'XA', 'YA', 'ZA')
side('B', 'LON', 'LOB', 'XB', 'YB', 'ZB')
dev.append(('pmos', 'MPH', dict(S='VDD', G='ENB', D='VDDV', B='VDD'), dict(w=S['hdr_w'], l=S['hdr_l'], ng=S['hdr_ng']),
            'MPH: 300u/0.3u header of all four inverters: ~40 mV drop at 2.5 mA; off in power-down, the only leak path (~0.4 nA/um at ff_hot); L=0.3u: best leak x Ron'))
dev.append(('cap', 'CDV', dict(c0='VDDV', c1='VSS'), dict(w=fmt(S['dec_w']), l=fmt(S['dec_l'])),
            'CDV: 45x45 um, 3 pF on VDDV: supplies the edge charge (~0.2 pC), ripple ~25 mV; header carries the average'))
dev.append(('pmos', 'MPI', dict(S='VDD', G='PRE', D='PREB', B='VDD'), dict(w='1u', l='0.13u', ng=1),
            'MPI: PRE inverter (PREB for the PMOS of the TGs); minimum-ish, always on'))
dev.append(('nmos', 'MNI', dict(D='PREB', G='PRE', S='VSS', B='VSS'), dict(w='0.5u', l='0.13u', ng=1),
            'MNI: PRE inverter pull-down; off leak ~1 nA in power-down (PRE low)'))

ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'LOP'), ('ipin', 'LON'), ('opin', 'LOA'), ('opin', 'LOB'),
         ('ipin', 'VBQ'), ('ipin', 'ENB'), ('ipin', 'PRE')]
write(OUT, 'Written by cells/gen/gen_lobuf.py. fusmir_lobuf: LO buffer, per side CLI - INV1 (self-biased by RF) - INV2 - CLO'
      ' - switch gates, RB to VBQ; PRE shorts RF and RB; ENB high: header MPH off, INV1 and INV2 outputs pulled to VSS'
      ' (CLO at 0 V), only MPH leaks', dev, ports)
