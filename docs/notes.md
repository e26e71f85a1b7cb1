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

