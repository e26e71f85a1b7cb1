#!/usr/bin/env python3
"""Writes cells/fusmir_ctrl.sch (run from the project root: python3 cells/gen/gen_ctrl.py): ENB = not EN (buffered, ~2 pF), PRE = EN and not ENDLY (~0.5 pF)."""
import sys
from schgen import N, P, write
S = dict(lb='0.13u', lc='0.13u')
S.update(eval(sys.argv[1]) if len(sys.argv) > 1 else {})
OUT = sys.argv[2] if len(sys.argv) > 2 else "cells/fusmir_ctrl.sch"
d = [P('MPA', 'ENX', 'EN', 'VDD', '1u', '0.13u', note='EN input inverter: ~1 fF load on the chip pin'),
     N('MNA', 'ENX', 'EN', 'VSS', '0.5u', '0.13u', note='EN input inverter pull-down'),
     P('MPB', 'ENY', 'ENX', 'VDD', '3u', S['lb'], note='taper x3'),
     N('MNB', 'ENY', 'ENX', 'VSS', '1.5u', S['lb'], note='taper x3; off in power-down'),
     P('MPC', 'ENB', 'ENY', 'VDD', '8u', S['lc'], 2, note='ENB driver, 2 pF in ~1 ns; on in power-down'),
     N('MNC', 'ENB', 'ENY', 'VSS', '4u', S['lc'], 2, note='ENB driver pull-down: ~1 ns fall starts the wake'),
     P('MPN1', 'NX', 'ENB', 'VDD', '2u', '0.13u', note='PRE NOR2 = not(ENB or ENDLY): series PMOS 1 (2x for the stack)'),
     P('MPN2', 'PR0', 'ENDLY', 'NX', '2u', '0.13u', note='NOR2 series PMOS 2'),
     N('MNN1', 'PR0', 'ENB', 'VSS', '0.5u', '0.13u', note='NOR2 pull-down (ENB): PRE drops at once on power-down'),
     N('MNN2', 'PR0', 'ENDLY', 'VSS', '0.5u', '0.13u', note='NOR2 pull-down (ENDLY): ends the precharge'),
     P('MPD1', 'PR1', 'PR0', 'VDD', '1u', '0.13u', note='PRE buffer stage 1'),
     N('MND1', 'PR1', 'PR0', 'VSS', '0.5u', '0.13u', note='PRE buffer stage 1 pull-down'),
     P('MPD2', 'PRE', 'PR1', 'VDD', '4u', '0.13u', note='PRE driver, 0.5 pF in ~0.5 ns'),
     N('MND2', 'PRE', 'PR1', 'VSS', '2u', '0.13u', note='PRE driver pull-down; on in power-down (PRE low)')]
ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'EN'), ('ipin', 'ENDLY'), ('opin', 'ENB'), ('opin', 'PRE')]
write(OUT, 'Written by cells/gen/gen_ctrl.py. fusmir_ctrl: ENB = not EN (3 inverters, 2 pF), PRE = EN and not ENDLY (NOR2 + 2 inverters, 0.5 pF)', d, ports)
