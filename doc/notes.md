# fusmir design notes

Each design failure met while building fusmir: symptom, cause, fix. Newest last. "Run" names the bench and
corner that showed it.

## First cut

**Empty core in the benches.** Symptom: every deck stopped with "singular matrix: check node xdut.inp"; the
simulated fusmir_core had no devices. Cause: xschem did not find the child schematics (input, quad, output), exited
10 and wrote the core's .subckt without them; the netlist step kept it. Fix: `make netlist` puts cells/ on
xschem's library path, deletes the old netlist first, fails on any non-zero exit and checks for `.subckt CELL`.

**Held-phase roll-off of the core.** Symptom: with the quad held, the core's current gain into shorted IF pins fell
3.5 dB from 0.5 to 4 GHz (prototype deck, tt: 9.1 dB at 0.5 GHz, 5.6 dB at 4 GHz), against the 2.0 dB of the
architecture's band budget. Cause: the mirror pole gm1 / (C1 + C2 (1 + gm1 Ron)) sits near 4 GHz with gm1 = 18 mS
(2.3 mA in a 50 um diode) and C2 about 0.35 pF (M2 at 4 x M1); f-3dB is about fT / (N + 2). A wider switch buys
little (2 x W: +0.2 dB at 4 GHz). Not fixed: in the mixer the quad hands M2's gate the commutated voltage, whose
IF part C2 does not filter, so the conversion gain is far flatter (0.06 dB from 0.5 to 4 GHz with an ideal LO
drive, band bench, tt). The project row core_loss stays pending with its figure.

**Mirror ratio 2.75 instead of 3.5.** Symptom: M2 carried 6.4 mA for M1's 2.32 mA with M2 = 3.5 x M1 by width
(prototype, tt). Cause: M2's VDS under the cascode was 0.24 V against M1's 0.67 V; DIBL at L = 0.13 um. Fix: M2 =
4 x M1 by width, VCAS raised to about VG + 0.3 V (M2's VDS about 0.28 V): current ratio 3.3 at tt.

**Loads supplying 1.5 x the output current at ss_cold.** Symptom: at ss_cold the loads M8 gave 9.5 mA against
M2's 6.3 mA; the surplus lifted IFP to 0.70 V (VDD/2 is 0.54 V), M8 ran at the edge of saturation and the output
resistance fell to 280 ohm (rout deck, ss_cold). Cause: M8 (L = 0.5 um) shared VBP with M7 and with the bias
diode at L = 0.13 um; long and short PMOS thresholds move apart over corners. Fix: M7 and the VBP diode at
L = 0.5 um too (M7 260u, diode 7.8u at 75 uA); M8 then tracks M2 within 10 % at the four corners (rout deck).

**Output resistance probed in common mode.** Symptom: the gain deck printed 217 ohm per side at tt where the
output branch alone gives about 640 ohm. Cause: a probe into IFP alone moves VBP through M8's gate-drain
capacitance, and VBP moves all four PMOS sources together; that is common-mode behaviour. Fix: the gain deck
probes differentially (into IFP, out of IFN), as the IF signal is.

**Held-phase levels lost between analyses.** Symptom: the s11 deck's second phase stopped with "&lo: no such
variable". Cause: ngspice's `let` vectors belong to the plot that was current; after the first AC analysis the
transient's vectors are out of reach. Fix: the measured levels are kept in control-language variables (`set`).

**Bias and LO buffer (helpers' first cuts).** Boost diode leg mismatch in the VBP boost (its NMOS drain switch
dropped 0.37 V: now a wide transmission gate, diode 8.4 x); a glitch on the shared mirror gate at the end of the
boost (the boost sink's drain switch kicked it through Cgd: now its gate is switched); 933 nA of power-down leakage
at ff_hot through NMOS sinks whose drains sat at VDD (series switches: 180 nA); VBQ taking 400 ns to settle on
5 uA (60 uA plus a 120 uA boost); a PMOS precharge switch across RB that rectified the LO swing, leaving LOA 150 to
190 mV below VBQ (a 15 kohm rppd in series); the same switch leaking at 0.4 GHz when hot because LOA peaks 0.4 V
above its gate (1u/0.3u switch, RB 30 kohm: 13 mV left); INV2's output held high in power-down, so LOA dipped to
-1.0 V at wake (a header for the inverters and pull-downs on their outputs); "timestep too small" in the 0.4 GHz
LO runs at a 1 ps maximum step (2 ps).

**VBQ clamp: no reference holds it.** Symptom: the gate peak VBQ + 0.4 VDD must stay at or under 1.6 V on slow
silicon at 1.32 V, while at ss_cold (1.08 V) VBQ should sit near VDD for switch overdrive; the first clamp gave
VBQ 0.81 V at ss_cold and moved the wrong way over corners; the second gives 0.94 to 0.95 V at tt, ss_cold and
ss_hot, 0.88 V at ff_hot, 1.02 V at ss/-40 C/1.32 V (bias block bench). Cause: the clamp needs a level stable to a
few tens of mV over temperature and supply; MOS voltages move 55 to 95 mV with process and about 1 to 2 mV/K, rppd
IR drops 10 % with the resistor corner, and the fixed IREF gives nothing better. Fix so far: clamp at about 0.95 V
(peak 1.43 V at tt, 1.5997 V at ss_hot and 1.32 V), which costs switch overdrive at the slow corners (Ron 246 ohm at ss_cold, gate_peak
bench); an absolute reference (the chip's bandgap) or isolated switches with bulk at VG would lift it.

**Gate peak 1.65 V at tt that no real LO makes.** Symptom: the gate bench at 3.9 GHz read LOB peaking at 1.65 V and
LOA at 1.26 V over 20 to 40 ns (tt). Cause: the bench's pulse LO started from its low level, so the op point
charged the input coupling capacitors 0.4 V off their running value; the self-biased inverters took tens of ns to
recentre. Fix: the fixture's LO is tanh(k sin(2 pi f t)) with the same 30 ps 10-90 % edges, which starts at its
mean; the gate bench reads 80 to 100 ns; the wake bench prints the transient peak at wake (1.47 V at tt).

**Gate peak at wake on slow silicon at 1.32 V.** Symptom: the wake bench at 1.32 V read LOA/LOB peaks of 1.634 V
(ss_cold) and 1.645 V (ss_hot) while the steady-state peak there is 1.578 and 1.5997 V (wake bench with
`--at vdd=1.32`, gate bench). Cause: at the release of precharge the coupling capacitors and VBQ (whose boost
overshoots by about 20 mV, bias block bench) are still recentring while the full swing arrives; the clamp leaves no
margin for it at 1.32 V. Not fixed: the project row gate_peak_wake_1v32 stays pending with its figure; lowering the
clamp costs the slow corners' overdrive (see the VBQ clamp note).

**M7 margin read from a stale replica.** Symptom: the gain bench printed M7's VSD - Vdsat as 0.138 V at ss_cold
and 0.102 V at ss_hot. Cause: its replica of M7 was still the first size (96u/0.13u) after M7 became 260u/0.5u;
the longer device has the larger Vdsat at the same VBP. Fix: the replica is M7's size; the margin is 0.093 V
(ss_cold) and 0.064 V (ss_hot), still positive, least at ss_hot (gain bench).


## Layout of the core

**Gate stubs 0.5 um off their straps.** Symptom: 84 Metal2 spacing errors (M2.b) where each gate stub met the
strips, and the diodes' gate pads missed their straps (first Magic run, kit deck). Cause: the sizes were Tcl
integers, so w/2 was 2 for w = 5. Fix: every size in layout/core.tcl is a real (5.0, 10.0, ...).

**Dummy plates too close to a live gate strap.** Symptom: M1.e (0.22 um from a line wider than 0.3 um) between the
M2C-row dummies over the M1 columns and the M1 units' top gate straps, 0.185 um away. Cause: the dummies were
shorted by a Metal1 plate out to their ring, which made the ring's edge a wide line. Fix: a dummy's strips and gate
straps are joined in Metal2 and one outer strip is tied to its ring in Metal1.

**Power-down pull with a single gate contact.** Symptom: pSD.j (p+ within 0.3 um of an NFET gate) and Metal1
spacing errors at MPD. Cause: with topc 0 the generator pulls the ring 0.19 um closer to the gate end and moves the
device off the w/2 + 0.59 grid that the script assumes. Fix: MPD has contacts at both ends like every other unit;
its drain leaves through via2, via3 and Metal4.

**Metal3 endcaps at the ends of straps.** Symptom: M3.c1 at the outermost PMOS strips. Cause: Magic fills a via
area with as many cuts as fit, so in a 1.44 um strap the cuts come 10 nm from its edges, and the strap ended at
the last via. Fix: straps reach 0.1 um past their last via; the enclosure along the strap does the rest. The same
at the guard ring's corners (M1.c1): its Metal1 is 0.3 um wide.

**Wiring on INP and GP cost the held-phase response.** Symptom: the first drawn core lost 2.2 dB of held-phase
current gain at 4 GHz against the schematic at tt (1.30 against 3.52 dB), 2.4 dB at ss_cold (core_alone bench);
extraction gave 218 fF of wiring on INP and 84 fF on GP. Cause: INP/INN straps ran along both 100 um PMOS rows
and out to trunks at the array's ends, and the GP/GN buses ran the full width 0.3 um apart; zeroing each net's
wiring capacitance in turn (ss_cold) showed GP's worth 1.5 dB at 4 GHz and INP's 0.6 dB, as the mirror pole
gm1 / (C1 + C2 (1 + gm1 Ron)) says. Fix: M7's strips sit in the middle of the PMOS rows, between the INP/INN trunks
beside the outer M1 columns, and INP's straps reach only that far; buses 0.4 um wide, 1 um apart; strap orders
give each P net the mirror of its N net's neighbours. INP 144 fF, GP 68 fF; 4 GHz gain 1.88 dB at tt (core_alone,
extracted). Not fixed: most of what is left is the devices' own strip-to-strip and gate-strap capacitance.

**LOB heavier than LOA.** Symptom: extraction gave LOB 2.5 fF more than LOA. Cause: the ENB bus ran 0.3 um from
LOB. Fix: ENB 1.5 um away: LOA 14.0 fF, LOB 13.8 fF.

**Keeper bodies on floating nodes.** Magic extracts each rppd body's own capacitance (about 14 fF to VSS) onto a
node of its own, which signoff ties to ground through 1e15 ohm; INP and GP do not see it. Left as the tool gives
it: the keepers are 50 kohm, so the body's capacitance would reach INP and GP only through their own resistance.

## Corners, mismatch and the extracted core

**LO swing lost to the route.** Symptom: with the estimated 40 fF of route on each of LOA and LOB (top netlist),
the switch Ron at ss_cold rose from 246 to 398 ohm and the underlap from 26 to 36 % of a 3.9 GHz period
(gate_peak bench, ss_cold, first-cut bias; 80 fF: 677 ohm, 46 %). Cause: the gate swing is the divider of CLO
(0.29 pF) against the switch gates, the buffer's resistors and now the route; 40 fF took 10 % of it, and the
overdrive at ss_cold is only about 0.1 V. Fix: CLO 0.49 pF (18 um square) and RB 20 kohm (which keeps RB's
recentring time near 12 ns with the larger CLO). Same bench and corner, 0 / 40 / 80 fF of route: Ron 177 / 235 /
316 ohm, underlap 24 / 32 / 40 %, peak 1.454 / 1.421 / 1.393 V (0.29 pF: 246 / 398 / 677 ohm). The design-review
table names the runs with the final bias (F2).

**Extracted core five times slower.** Symptom: a gain run at tt took 24 minutes on the extracted core against 4.5
on the schematic. Cause: signoff's extraction gives every finger a device of its own: 474 devices where the
schematic has 30 of several fingers. Fix: layout/merge_fingers.py writes each group of equal fingers (same model,
size, gate, bulk and diffusion nets) as one finger with m = their number and the mean junction geometry, drops the
dummies and keeps every capacitor; signoff/fusmir.toml names it as fusmir_core's extracted netlist. Merged into one
device of ng fingers instead, the output resistance read 458 ohm against the per-finger 430 (PSP splits a given
junction perimeter by finger count); with m the operating point and the 430 ohm are the per-finger netlist's to
the digit (gain bench's first analyses, tt).

**LO-to-IF leakage: the input pair's offset, commutated.** Symptom: -28.9 dB worst of 20 samples (sample 18),
median about -38.5 dB, against the stretch -40 dB (leak bench, tt, 20 samples, before the IF capacitor). Cause: a
DC offset between INP and INN (M1's threshold and length mismatch, and M7's current) is chopped by the quad into a
square wave at the LO frequency on GP/GN, which M2 turns into IF current. A 1 mV offset in series with one
device's gate, on the nominal deck, gives: M1 -47.5 dB, M7 -50.4 dB, one switch -77.4 dB, M2, M8 and M2C none;
M1's length one pair-sigma long (the kit draws 2 nm a device, not scaled by area: 2.2 % at L = 0.13 um) -39.0 dB.
M1's pair sigma (2.2 mV threshold and that length) is about -36.8 dB. Matching M1 or M7 in a rerun of samples 9
and 18 gave -48 to -53 dB, every other pair -29 to -33 dB (but switching one device's mismatch off moves every
later device's draw in ngspice, so those reruns are not the same samples; the offset runs are the clean
comparison). Fix: CIF, 3.1 pF across the IF pins (two antiparallel MIMs), a pole at 0.57 GHz with the 45 ohm per
side: 12.8 dB less at 2.4 GHz for 0.13 dB of gain at 100 MHz. A wider M1 would lower the offset but add to C1.

**Differential IF DC under mismatch.** Symptom: the project row if_dc_diff (at most 0.2 mA) read up to 0.52 mA in
20 samples (leak bench, tt; samples 9 and 16). Cause: M2's pair: 1 mV of threshold gives 0.055 mA, and its length
one pair-sigma long 0.154 mA (the kit's 2 nm a device at L = 0.13 um); M8 gives 0.041 mA a mV (its pair sigma is
0.15 mV), M2C 0.005 mA; the quad commutates M1's and M7's share away (offset runs as above). About 0.17 mA one
sigma. Split, from each sample's drawn values against its signed figure (20 samples, schematic core, 0.005 mA
residual): M2's length 80 % of the variance, M2's threshold 15 %, M8's length 4 %, the rest under 1 %. At L =
0.13 um a longer M2 carries more current (+0.77 %/nm): the kit's threshold falls with length faster than 1/L
raises it; the two cancel near 0.2 to 0.24 um. An M2 of 170u/0.2u with M8 970u and M2C 400u read 0.154 mA worst,
but at 0.2 um M2's threshold sits 70 mV under M1's, its gm per mA is about 0.75 of M1's, so the gain costs DC
(supply 28.44 mA at tt against 28), and its DC ratio moves with temperature. Not kept (attempts 2 and 3 in
doc/attempts); left to weigh: M1 at M2's length (C1 grows), or the supply budget found elsewhere.

**A replica reading the wrong device.** Symptom: with M2 at L = 0.2 um, m2_margin read 0.091 V at ss_hot where
it was 0.045 V. Cause: the gain deck's M2 replica is fixed at 5u/0.13u. Fix: in a trial of M2's length the
replica follows M2's finger (the deck's replica is one finger of M2 as drawn).

**Gain lost at the same DC ratio.** Symptom: M2 at L = 0.2 um lost 1.6 dB (tt) and 2.3 dB (ss_hot) of gain.
Cause: the lower threshold gives less gm per mA, and the gain is gm2/gm1. Fix: M2's width for gm, not for the
DC ratio (attempt 3), which costs supply current.

**if_dc too high with M8 at 920u.** Symptom: 1.11 mA at tt and 1.00 mA at ss_cold. Cause: M2's DC ratio at
0.2 um rises on cold silicon and falls on hot. Fix (in the trial): M8 at 970u, between the corners.

**A scratch configuration cannot swap the core's netlist.** Symptom: a try.toml with a [[cell]] fusmir_core taken
from its schematic either read the extracted figures or was refused for a second value of a key. Cause:
included files add up and none can override another. Fix: `signoff sim ... --schematic` for schematic trials.

**Schematic trials 1.4 dB optimistic in return loss.** Symptom: at 30 um switches, ss_hot, S11 read -9.93 dB on
the schematic against -8.54 dB extracted with the plate. Cause: the core's own wiring (INP 144 fF, GP 68 fF).
Fix: benches/core_wiring.inc lumps it in for trials (0.23 dB pessimistic against the extraction).

**Gate peak rises with narrower switches.** Symptom: +25 mV steady and +15 mV at wake at ss_cold 1.32 V for 30 ->
20 um switches (schematic). Cause: less gate capacitance against CLO, a larger swing. First fix: CLO 16.3 um
(0.40 pF), the side that holds the steady swing; drawn and extracted, the wake peak still rose 21 mV (1.572 V)
and gate_peak_wake_mc read 1.605 V against 1.6. Cause: the wake peak moves about 15 mV per um of CLO's side,
more than the steady one. Fix: CLO 15 um (0.34 pF), which costs Ron (noise figure attempt 3).

**Quad LO stubs on a strip.** Symptom: DRC M2.b (Metal2 space 0.21 um) at 16 places along the quad's gate
straps once the switch halves went from 3 fingers to 2. Cause: the LO stub sat at the unit's middle, which for an
even finger count is a source/drain strip, between two gate-contact tabs. Fix: the stub moves half a strip pitch,
onto a gate contact, when the count is even (layout/core.tcl).

**IF current at power-down after the quad's change.** Symptom: with the 20 um switches if_edge_current read 1.006
mA at ss_cold (0.86 before), on the power-down edge. Cause: GP carries less switch capacitance and falls faster
through MPD, so M2 stops before M8 does and M8's current leaves the IF pin. Fix: MNPU and MPUBP 32u to 40u, VBP
lifted sooner (MNPU 36u alone: 0.991 mA; 40u/40u: 0.827 mA at ss_cold, runs outside CI).

**M2's margin 0.2 mV short after the quad's change.** Symptom: m2_margin 0.0498 V at ss_hot (0.0502 before).
Cause: not split (the quad's change moved it by under 1 mV); MVT at 0.17 to 0.20 um moved it by under 0.3 mV.
Fix: MVU1/MVU2 0.40u to 0.36u, which lifts VCS (0.053 V at ss_hot, gain bench outside CI); the IF wake edge at
ff_hot rose with it (0.77 to 0.89 mA, within 1.0), and M2C's own margin (no row) fell to -3 / -21 mV at tt / ff_hot
(make test).

**LO-to-IF leakage at the low end of the LO band.** Symptom: -28.6 dB worst of 20 samples at LO 0.4 GHz (16 over
the stretch -40 dB), against -44.0 dB at 2.4 GHz, where the row ran (doc/records/leak_lo_sweep.csv). Cause: the
input pair's offset, commutated by the quad, is attenuated by CIF's 0.57 GHz pole by only about 1.8 dB at 0.4
GHz against 12.7 dB at 2.4 GHz; the same sample is worst at every LO. Fix: the bench now judges the worst LO;
CIF cannot close the gap without its pole landing on the IF. Open: M1's and M7's offset (area, against C1) or a
trim.

**VBQ rose with supply; the clamp's MOS offsets carried it (bias block, VBQ).** Symptom: the clamp meant as
VBQ = min(VDD, K - 0.4 VDD) gave 0.94 to 0.95 V at tt, ss_cold and ss_hot, 0.88 V at ff_hot and 1.02 V at
ss/-40 C/1.32 V: VBQ rose with supply; the steady peak at ss/85 C/1.32 V kept 0.3 mV, the peak at wake missed
(1.645 V; wake bench, ss_hot at 1.32 V, first clamp), and its boost overshot VBQ by 19 mV at wake (vbq bench, tt).
Cause: its level came from VGS differences of some 60 devices, each moving 55 to 95 mV with process, and from
L = 0.5 um NMOS copies of MN0 working at other drain voltages: a copy moves 37 to 41 %/V of VDS (device sweep,
all four corners), so a sink at 0.6 VDD alone turned the -0.40 V/V slope into -0.14. Fix: an amplifier (NMOS pair,
PMOS mirror, PMOS output with a Miller cap) holds the tap of RA (to VBQ) and RB (to the switched supply) at 0.6 VDD
(RP1, RP2) while MK sinks IREF/2 from it: VBQ = 3.7 QP - 2.7 VDD + RA x 25 uA. MK is one MN0 finger, cascoded by
MKC, whose gate comes from a diode stack (MD2 on a copy of MK) fed from PG, so MK's VDS follows MN0's; the stack's
current still rises with VDD and adds 0.08 V/V to K, which RB takes up (designed slope -0.48, net -0.40). K is
RA x 25 uA and spreads as the resistor does (K/R within 0.4 % over the four corners, DC sweep of the bias alone). 22 devices for
VBQ instead of 37 (the block: 65 instead of 80). RA is set so that the peak at wake on slow silicon at 1.32 V keeps
24 mV: the LO buffer adds 15 to 30 mV to the peak for ~100 ns after the precharge (LOB's midpoint stays up to 23 mV
above VBQ while the inverters' duty settles, against 8 mV later; waveforms of the wake bench, ss_hot at 1.32 V),
which is the buffer's, not VBQ's (VBQ now approaches from below and overshoots by 2 mV there). Runs (vbq bench,
LO static, VBQ and K = VBQ + 0.40 VDD at 1.08 / 1.2 / 1.32 V): tt 0.943 / 0.896 / 0.847 V, K 1.375 to 1.376 V;
ss_cold 1.047 / 1.012 / 0.965 V, K 1.492 to 1.493 V above 1.08 V; ss_hot 1.061 / 1.052 / 1.005 V, K 1.532 to
1.533 V; ff_hot 0.826 / 0.778 / 0.728 V, K 1.256 to 1.258 V. Gate bench: peak 1.389 V (tt), 1.513 V (ss_cold),
1.498 V (ss_hot), 1.249 V (ff_hot), 1.530 V (ss_cold, 1.32 V), 1.545 V (ss_hot, 1.32 V); Ron 104 / 111 / 97 /
112 ohm (84 / 246 / 146 / 71 in the README's run of the clamp). Wake bench: peak 1.576 V at ss_hot and 1.570 V at ss_cold, both 1.32 V (rows
gate_peak_wake_1v32 met); wake_time 40 / 60 / 40 ns at tt / ss_cold / ss_hot 1.32 V (the clamp: 20 ns at ss_hot 1.32 V; 20 / 40 ns at tt / ss_cold in the README): VBQ
takes 40 to 90 ns to settle (vbq bench) because its amplifier first has to pull the output gate off VDD. ipd bench,
ff_hot: bias 0.187 uA. Left open: a tail boost during the one-shot (75 uA) made VBQ 4x faster but shifted it 30 to
45 mV up while the boost lasted (the mirror loads then carry 4x MO's density), and boosting MS with it kicked VBQ
50 to 150 mV when the boost ended; not used. Costs: Ron at tt and ff_hot rose with the lower VBQ there, and the
conversion gain at the slow corners fell 0.38 dB (gain bench: ss_cold 5.42 against 5.80 dB, ss_hot 4.14 against
4.51 dB; tt 5.57 against 5.43 dB, ff_hot 5.38 against 5.08 dB): a VBQ near VDD moves the LO crossing up to the
switch threshold (underlap 2.7 % at ss_hot, was 14 %), and the pairs' underlap was helping the gain more than Ron.

**Switches off on slow silicon with low-R passives (crossings).** Symptom: at ss_bcs (slow MOS, bcs resistors and
capacitors, -40 C, 1.08 V) the conversion gain was -2.8 dB and both switch pairs were off for 96 to 100 % of the
LO period (`make crossings`, gain and gate_peak benches, extracted core). Cause: K = RA x 25 uA followed the
resistor alone; bcs put RA 10 % low, VBQ about 0.15 V low, just where slow silicon wants the most gate. Fix: the
amplifier's reference is now VG', the gate of MRG, a replica of M1 at its current density, instead of 0.6 VDD, so
VBQ = 1.5 VG' - 0.5 VDD + RA x 25 uA (RA 16.8 kohm, RB = RA/0.5): K rises with VG on slow silicon whatever the
resistor corner, and the resistor's spread moves it only 42 mV. With RB = RA/0.5 the loop's feedback factor rose
from 0.27 to 0.67 and VBQ overshot 15 to 22 mV at wake; CC 0.6 pF (was 0.29) leaves 0 to 5 mV (vbq bench at
every corner and 1.08 / 1.32 V). Runs after the fix (extracted core): ss_bcs gain 5.44 dB, Ron 201 ohm, underlap
30 % at 3.9 GHz; gate peak 1.539 V worst (ss_cold, 1.32 V), 1.563 V at wake there; Ron 100 to 130 ohm at the four
locked corners and both supplies; wake_time 80 ns worst (ss_cold); VBQ settles in 42 to 99 ns.

**The gate peak follows IREF.** Symptom: with IREF at 55 uA the gate peak on slow silicon at -40 C and 1.32 V is
1.597 V, 3 mV under the row, against 1.539 V at 50 uA (gate_peak bench, ss_cold, `--at vdd=1.32 --at iref=55e-6`,
extracted core). Cause: K = 1.5 VG' + RA x IREF/2 takes IREF twice: through RA's 25 uA (0.42 V of K) and through
VG', whose replica current and M1's (VBP) are both mirrored from IREF. About 6 mV of peak per % of IREF. Not
fixed: the specification's bench gives 50 uA at every corner (design review R9), and the 61 mV of margin there
covers a reference good to +-10 % with 3 mV left; a reference worse than that needs K from a voltage reference.

**GP below VG at the end of the precharge.** Symptom: when PRE falls, v(GP) is 0.553 V at ss_cold against VG
0.710 V (R7 asked them equal; the first circuit had them within 2 mV), 0.607 against 0.660 V at tt (wake bench).
Cause: VBQ now settles in 42 to 99 ns, after the 40 to 50 ns precharge, so the quad stays off through it and GP
charges from its power-down level through the 50 kohm keeper alone (about 25 ns with M2's gate). Not changed: M2
conducts through the precharge (GP above its threshold) and the wake row is met with 220 ns to spare (80 ns at
ss_cold).

**core_loss, attempts 2 and 3.** Attempt 2 (VBQ that follows VG, CLO against the route): the schematic core loses
6.82 / 7.23 / 7.31 / 7.23 dB from 0.5 to 4 GHz (tt / ss_cold / ss_hot / ff_hot; core_response --schematic), the
worst corner down from 12.3 dB. Attempt 3 (the drawn core with INP's and GP's wiring cut, by the layout's own
note): 8.72 / 9.16 / 9.29 / 9.13 dB extracted (`make test`). With the on pair shorted by 0.01 ohm (its
capacitance kept) the schematic core still loses 2.53 dB at tt (core_response, one run): C1 and C2 alone put
gm1 / (C1 + C2) near 4 GHz. Out of reach with the mirror ratio and current the conversion-gain and supply rows
need; recorded in doc/attempts/core_loss_1.md to _3.md, which the row's out_of_reach names.

**core_loss's records read as file names.** Symptom: the clean-clone CI run of 5590bfc printed "error core_loss:
out_of_reach of core_loss: there is no file attempt 1, ..." in signoff/fusmir.toml's spec check; the run still
ended SIGNOFF OPEN, because core_loss is on the open list, so the error went unseen. Cause: signoff takes each
entry of out_of_reach as the path of an attempt's record, and the row held the records' text inline. Fix: each
attempt's record is a file (doc/attempts/core_loss_1.md to _3.md: what was changed, the run, its figures; the
third holds the analysis), and out_of_reach names the three; a one-corner run of the row on a scratch
configuration then printed "core_loss is unmet and recorded as out of reach".

## The model, the control logic and its flow, the band sweep

**Timing-driven placement stopped on the 2 pF output.** Symptom: the flow stopped in global placement with
"CRITICAL RSZ-2008 buffering pin wire5/X: wire step options empty" (flow/run.sh, first runs). Cause: OpenROAD
26Q2's timing-driven placement cannot rebuffer ENB's 2 pF load. Fix: GPL_TIMING_DRIVEN = 0 (flow/config.mk); the
later repair steps still size the drivers (buf_8 on ENB, buf_2 on PRE), and both corners keep positive slack.

**ENDLY's edge five times the first estimate.** Symptom: the routed control's ENDLY -> PRE path read faster in
the flow than in the mixer (edge bench on the routed netlist inside the whole mixer, ss_cold). Cause: ENDLY's
driver in the bias block follows the one-shot's RC ramp, so its edge is 1.01 to 1.06 ns, not the 0.2 ns first
set as the input transition. Fix: flow/constraint.sdc gives ENDLY 1.5 ns; worst slack 0.210 ns (slow corner,
5 % derate).

**An output-slew limit the flow would not repair.** Symptom: with a 1 ns slew limit on ENB and PRE the routed
block kept 1.69 and 1.65 ns edges: 2 violations. Cause: the flow repairs against the cells' own 2.5 ns limit and
did not upsize for a port limit. Fix: no limit tighter than the cells'; the transistor benches, which see the
real edges, are unchanged (wake, ipd, idd within one 10 ns window, 0.034 uA and 0 mA of the schematic control).

**The routed control missing from a command bench's netlist.** Symptom: the model bench stopped at every corner
with "cells.spice holds no .subckt fusmir_ctrl" once fusmir_ctrl took the flow's netlist (make model). Cause:
signoff brings a block given by its `netlist` key into $SIGNOFF_NETLIST as an .include line, not as text; the
bench searched the file's own text. Fix: tools/model.py reads the files $SIGNOFF_NETLIST includes before it
checks for each block.

**make typ without a control schematic.** Symptom: `signoff sim ... --schematic` stopped with "there is no file
build/netlist/fusmir_ctrl.spice" after cells/fusmir_ctrl.sch was deleted. Cause: --schematic takes each block's
schematic key, and the control logic had none. Fix: its [[cell]] names the routed netlist as both, since it is
the logic's only transistor view.

**Model fit refused at ff_hot.** Symptom: "wake 30 ns is not after the one-shot's 30.2 ns" (model bench,
ff_hot). Cause: the transistors' gain recovers within a nanosecond of PRE falling, so their 10 ns windows read
30 ns while the one-shot ends at 30.2 ns. Fix: the model's envelope reaches 1 dB of final at the later of its
wake time and 0.5 ns after PRE falls, and the bench checks that the model's own 10 ns windows read the same wake.

**Model IIP3 1.1 dB low.** Symptom: a known-answer test with the intercept at -10 dBm and tones at -20 dBm read
the model's IIP3 1.1 dB low (tests/test_model.py). Cause: at that level the cubic's compression of the
fundamentals and its clip matter. Fix: the fit solves for the intercept at the bench's level, refuses a level
that reaches the clip, and the test uses a 0 dBm intercept.

**Icarus reads $isunknown of a concatenation as unknown.** Symptom: the logic bench counted every sample as "an
output is unknown" while ENB, PRE and ENDLY were all 0 or 1 (a two-line Icarus 13 test: $isunknown({a, b, c})
returned 1 with known bits). Fix: the benches test each bit, or the reduction XOR of the bits against 1'bx.

**A check racing the stimulus.** Symptom: the logic bench failed "ENB is not the inverse of EN" at exactly 100 ns,
the time of EN's first edge. Cause: the periodic check ran in the same time step as the stimulus' assignment.
Fix: the periodic check samples 37 ps off the nanosecond grid of the EN edges, and the IF-zero check waits for
the model's next 1 ps step after an edge.

**values.csv holds rows only.** Symptom: the first band-sweep run left an empty values.csv (its figures only in
post.log). Cause: signoff writes the figures that a [[spec]] row takes. Fix: signoff/band.toml, outside CI, has a
row for each of the 15 points and the spread, with the locked rows' limits.

**The model's gain row could not fail.** Symptom: model_gain_match read under 1e-4 dB at every corner, and it
never read model/params.svh (design review F19, F20). Cause: the bench fitted GI at the check's own point, 2.5 GHz,
and checked its own fit. Fix: the table is fitted at four LO nodes across the band (0.4, 1.4, 2.9, 3.9 GHz; `make
model`, outside CI), the model interpolates it at its own LO frequency, and CI's bench runs the table that ships
at 2.4 GHz LO, between two nodes, against the gain deck.

**Input admittance from the held quad.** Symptom: with GIN and CIN from the s11 deck's held phases, the fitted
model behind 500 ohm a side read 0.54 dB less gain and 0.67 dB more IM3 than the transistors (model_fit, tt, first
run). Cause: the held quad is not the switching one: at 3.0 GHz the held phases gave 11.3 mS and 309 fF, the
switching pins 10.6 mS and 275 fF. Fix: GIN and CIN from the pins' and the source's phasors in each node's one-tone
transient (benches/model_node.sp). The gain at 500 ohm then met its 0.5 dB goal; the IM3 did not (next note).

**The model's IM3 behind a high-impedance source.** Symptom: 0.95 to 1.50 dB more IM3 than the transistors at
500 ohm a side, 2.4 GHz LO (model_fit, every corner; goal 0.5 dB). Cause: the mirror copies the input diodes'
current, so a source that forces the current leaves less of the diodes' curvature at the output, while the
model's cubic sat on the pins' voltage and followed it up. Attempt 2: KD, the diodes' share of the input
conductance, whose curvature current now loads the node, fitted on the IM3 at 2.4 GHz LO; checked at 0.9 GHz LO,
off the nodes and the fit: 1.27 to 2.30 dB over (3.19 dB at tt with KD = 0 and the nodes as fitted at KD = 0 in the
same run), the gain within 0.23 dB. One KD
over the band is the limit: the diodes' share of the node's current changes with frequency. Left to try: KD per
node, from 500 ohm runs at each node (four more decks a corner). The goal stands on the open list.

**A capacitance interpolated across the band's low end.** Symptom: the model 0.13 to 0.17 dB under the band
sweep at 0.75 to 1.25 GHz RF, and 0.68 dB under the transistors' gain behind 500 ohm at 0.9 GHz LO (model
records, tt). Cause: the pins' susceptance is nearly flat from 0.5 to 1.5 GHz, so CIN falls as 1/f between the
0.4 and 1.4 GHz nodes, and a straight line through it overshoots in between. Fix: the model interpolates the
susceptance at the nodes' RF and turns it back into CIN at its own frequency: the band within 0.02 dB at every
point and corner, the 500 ohm gain within 0.23 dB (make model-refit, from the same transistor runs).

**A planted fault's patch stale after a comment edit.** Symptom: tests/faults/top_crf_slip.patch no longer
applied (patch --dry-run: hunk failed). Cause: its context lines were the top netlist's comments, which the style
pass rewrote. Fix: the patch made again against the top as it stands; every fault patch dry-run before CI.

**CI at 32 minutes with the model's fit out of it.** Symptom: the clean-clone run of 2586c68 took 32.2 min on 8
cores (201 CPU-minutes), the aim 30. Cause: signoff starts the rows' runs in the rows' order, so the project's
rows with the longest runs (if_edges, 3 minutes a corner) started 24 minutes in and left cores idle at the end;
the faults waited on one gain run at tt alone (2.8 minutes); the known-answer tests, the control logic's flow and
the netlists ran one after another before signoff. Fix: the project's rows longest first; top_crf_slip caught by
return_loss (four short runs side by side); the tests, the flow and the netlists made side by side: 29.9 min,
213 CPU-minutes (clean-clone run of 06ec78d). The slipped input slows the s11 runs to as long as the gain run, so
the faults still take 2.7 minutes, for 5 more CPU-minutes than before. The flow first failed under the parallel
make (ORFS's own make took its jobserver); it now runs without the outer make's flags.

## The gate drive, the VBQ loop and the mirror's headroom

**M2 at the edge of triode at 1.08 V.** Symptom: on slow silicon at 1.08 V M2's VDS - Vdsat read 22 mV (ss_cold)
and 11 mV (ss_hot), and 2 mV with bcs passives (gain bench, its new figure m2_margin_v; crossing bench
gain_ss_bcs). Cause: VCAS came from MPVC's current into the M2C replica over a resistor (RS): the drain target
moved with the resistor corner and did not follow M2's Vdsat. Fix: RS gives way to a triode pair of NMOS at
M2's length (MVT1/MVT2, gate VCAS), the stacked replica the review asked for: its conductance follows mobility
and threshold as M2's Vdsat does. Row m2_margin (every corner) and m2_margin_ss_bcs.

**VCAS rose with the supply.** Symptom: the plain stacked replica moved VCAS by +80 mV from 1.08 to 1.32 V and
left M2C 11 mV at ff_hot. Cause: MPVC has 50 to 75 mV of headroom at 1.08 V, so its current runs from about 60
to 105 uA over the supply range. Fix: a second triode pair gated by VDD (MVU1/MVU2) beside MVT, whose conductance
rises with the supply as MPVC's current does. A low-density PMOS source of its own did not help: weak inversion
still needs more than 50 mV. This is a balance, not tracking: M2C's own margin falls to 28 to 38 mV at tt,
ss_hot and ff_hot and is negative (-52 mV) on fast silicon at 1.08 V, where the two Vdsats add up to the 0.54 V
IF level (gain bench, ff_hot at vdd 1.08, outside CI). A supply-independent stack current (a PMOS source
regulated against a replica) is the lasting fix.

**A follower that pinned VCAS at VDD.** Symptom: a PMOS follower lifting MCR's drain up to VCAS left MCR in
triode and VCAS at VDD on ss_cold. Cause: the follower's |VGS| is about 0.65 V. Fix: dropped.

**Long triode devices drift with temperature.** Symptom: L = 0.5 um triode devices held VCAS over the supply but
gave M2 9 mV at ss_cold against 37 mV at ss_hot. Cause: the long-channel threshold's temperature drift, which
M2 at L = 0.13 um does not share. Fix: L = 0.13 um, as M2; series pairs at the least width, since single narrow
devices barely moved with size (narrow-width effect).

**Margins read from a vector that linearize had replaced.** Symptom: the gain deck's first margin figures read
"no such vector". Cause: `linearize` makes a new plot, and the measurements ran against it. Fix: the deck
measures the mean levels first and carries them to the closing operating point as variables.

**Current into the filter at every EN edge.** Symptom: 5.4 to 6.3 mA of common-mode current out of each IF pin at
the EN edges (if_edges bench, every corner; 5.0 mA at wake on ss_cold, review F17). Cause: M7 and M8 share VBP,
and the one-shot's 8x boost turned both on at once; M7's current first charged CRF (20 pF) from 0 V, so M1 and
M2 lagged, and GP then followed INP only through the 50 kohm keepers while the precharge held the quad off. At
power-down entry the core's MPD turned M2 off at once while VBP rose slowly through a 2u pull-up against about
10 pF. Fix: the bias block holds VBP at VDD through the precharge pulse (MPUH, gate RUN = EN and ENDLY) and then
slews it down on its own 75 uA sink (MSBP, gate RUN), so M7 lifts INP with the quad already running and M2
follows M8; the boost is gone. A leaf of its own, fusmir_pre, lifts INP/INN during PRE through two NMOS
followers to where M1 carries 1 to 3 % of its current, so M7 no longer charges CRF from 0 V; off, each follower
adds about 1.7 fF to INP. At power-down MNPU (an NMOS gated by ENB, as the core's MPD) starts lifting VBP at the
instant MPD drops GP, and a 32u MPUBP on its own driver finishes it. Wake time rose from 30 to 70 ns to 100 to
150 ns. Row if_edge_current.

**Without the precharge, CRF still charged from M7.** Symptom: with VBP held through PRE and slewed after it, the
wake excursion still read 1.41 / 1.45 mA (ss_cold / ff_hot). Cause: INP started at 0 V, so all of M7's early
current charged CRF until INP reached M1's threshold, while M8 already delivered 3.3 times that current. Fix:
fusmir_pre.

**M8 off too early or too late at power-down.** Symptom: a PMOS pull-up on VBP driven through an inverter gave
4.0 / 3.6 mA at 16u and, wider, turned M8 off before M2 at ff_hot and after it at ss_cold (sweep of 16u to 96u).
Cause: a PMOS on an inverter does not track the core's NMOS MPD over the corners. Fix: MNPU, an NMOS gated by
ENB like MPD, with the PMOS at 32u: 0.82 / 0.45 mA.

**LO ripple in the edge figure.** Symptom: the raw excursion carried about 0.15 mA of LO ripple. Fix: the bench
takes LO-period means of each pin's current.

**VBQ at VDD with the reference absent.** Symptom: with EN high, the LO running and IREF = 0 the gate peaked at
1.862 V on slow, cold silicon at 1.32 V (gate_peak bench, `--at iref=0`; review F13), all four switches on.
Cause: the amplifier's tail and MK's copy of IREF are off without a reference, and RA + RB, fed from VDD through
MSW, pulled VBQ to VDD. Fix: every pull-up of VBQ now needs the bias: MSN, a copy of the IREF diode, pulls SWG
low through RSW only once IREF is there, and SWG gates both the RB leg's switch MSW and a new switch MOS in MO's
source; MNQB (gate SWG) holds VBQ at VSS without bias. With IREF absent the peak is 0.47 to 0.59 V at every
corner and at 1.32 V, and the trough about -0.55 V (the gate below its channel: no oxide stress). Row
gate_peak_iref_absent.

**No operating point without the reference.** Symptom: with VBQ held low, the operating point at IREF = 0 on
ss_cold stopped with "timestep too small". Cause: bias nodes with almost no current at -40 C. Fix: MNRL ties the
IREF pin low (at most about 2 uA, off once the bias is up), MNQT the amplifier's tail, and MPUN (with the SWGB
inverter) PG to VDD, each only without bias.

**VBQ's mismatch against the wake margin.** Symptom: VBQ's sigma 34.5 mV (30 samples, ss_cold at 1.32 V) against
37 mV of margin at wake (review F14). Cause: K = RA IREF/2 rests on MK's copy of IREF against MN0, small devices
at L = 0.5 um, and the replica MRG is one 1 um device. Fix: MN0 and every NG copy at L = 1 um and twice the
width (ratios held), four replica instances at four times the current, a wider amplifier pair: 17.7 mV, still
short (1.632 V); then the NG copies at L = 2 um (four times the area) and RA/RB 4.5 % shorter, which lowers K by
about 18 mV: the sampled row gate_peak_wake_mc reads 1.594 V (three attempts in doc/attempts).

**A steeper fall of VBQ with the supply moved VBQ too little.** Symptom: with k = RA/RB raised from 0.5 to 0.75
and RA raised to hold VBQ at 1.08 V, VBQ at 1.32 V fell only 15 to 22 mV on slow silicon and the wake peak 5 to
17 mV, while ff_hot lost up to 90 mV of VBQ. Cause: VG' enters with weight 1 + k, and VG' is high on slow
silicon. Fix: none kept (gate_peak_wake_mc, attempt 2).

**The loop deck found no crossover at ss_cold, 1.08 V.** Symptom: vbq_loop printed no phase margin there. Cause:
the amplifier sits at its ceiling (VBQ near VDD) and the loop gain is about -12 dB at every frequency. Fix: the
deck prints 180 degrees for a loop that cannot ring, and the project row vbq_stability_ss_1v32 judges the same
silicon at 1.32 V, where it regulates.

**The short wake deck printed nothing.** Symptom: gate_peak_mc's peak time failed. Cause: `meas when v = max`
never met exact equality, and ngspice has no sum(). Fix: the mean time over the points at the peak.

**The gate over the oxide limit while the supply ramps.** Symptom: with EN tied to VDD, IREF present and the LO
running, a 0 to 1.32 V ramp in 200 ns on ss_cold lifted the gate to 1.769 V at the ramp's end (1.791 V on the
design before the gate-drive work), settling to 1.546 V (bench supply_ramp). Cause, three parts, found on a
waveform of the same deck: the TG from the IREF diode to the mirror gate NG is near threshold at VDD of 0.9 to
1.1 V, so the copies' drains, rising with the supply, lifted NG 30 to 35 mV over the diode, and K and VG' with
it; the VBQ amplifier, saturated at its ceiling while VDD is low, left it late (its output QG had fallen to the
tail) and then lagged a target that falls while VDD rises; and CLO's charge, set when the precharge ends at
about 1.1 V, lifted LOA/LOB by about 0.4 of the supply's further rise until RB recentred them. Fix: a wider TG
(MTN 8u, MTP 16u) keeps NG on the diode (200 ns ramp 1.803 -> 1.750 V with the clamp below); an NMOS clamp MCL
(gate VBQ, source QG) holds QG a threshold under VBQ at the ceiling, so the amplifier leaves it within a few ns
(1.803 -> 1.729 V at 6u; it costs VBQ 17 mV at the 1.08 V ceiling on slow silicon); and, for what no loop can
follow, a supply-slew detector (RSL, CSL, MPSL): a supply that rises by more than a PMOS threshold within
about 400 ns lifts SWG as a missing reference does, so VBQ's pull-ups open and MNQB holds the switches off
until the supply has held still, after which the bias wakes as when IREF arrives late. With RC = 200 ns the
500 ns ramp still read 1.634 V; at 400 ns it reads 1.516 V, and the 200 ns ramp holds the gate at 0.72 V to
its end (bench supply_ramp at those settings; the record is `make supply-ramp`).

**A faster VBQ amplifier overshot at every wake.** Symptom: the amplifier's tail at three times its current
(75 uA) shortened the ramp's overshoot by 54 mV but VBQ overshot its settled value by 80 mV at an ordinary wake
(vbq bench, ss_cold at 1.32 V; 4 mV at 25 uA). Cause: at wake the faster first stage drives MO on before the
feedback network has settled. Fix: tail kept at 25 uA; the clamp MCL and the slew detector carry the ramp.

**M2's margin fell with a better VBP copy.** Symptom: after the NG copies moved to L = 2 um, m2_margin at ss_hot
read 48 mV (51 before). Cause: MNBP's copy of the IREF diode is closer to its ratio at the longer length, so M7
and M8 carry about 1 % more and M2's Vdsat rose. Fix: MVU1/MVU2 at 0.40 um and MVT1/MVT2 at 0.18 um lift VCS:
50.3 mV at ss_hot; M2C's own margin fell to about 15 mV at tt and ff_hot (no row; gain runs of this work).