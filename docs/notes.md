# fusmir design notes

Each design failure met while building fusmir: symptom, cause, fix. Newest last. "Run" names the bench and
corner that showed it.

## First cut (issue 2)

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
