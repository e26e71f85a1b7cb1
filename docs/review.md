# fusmir design review table

Each finding of the design review (the fusmir design review, one round before any circuit: R1 to R9) and of the
second review of the plan (cases 1 and 2), the test or run that covers it, and its result.
Results are from the schematic run of `signoff run signoff/fusmir.toml` named in README ("Results"); a result
without a run is marked "not run". The first-cut numbers at tt stand against the architecture's budgets in the
last table.

## Design review

| id | finding (short) | run that covers it | result (schematic) |
|---|---|---|---|
| R1 | Ron between M1's node and M2's gate cannot peak; it only costs bandwidth | project row core_loss: benches/core_response.sp, held-phase current gain at 0.1, 0.5, 2.5, 4 GHz and its -1 dB frequency, every corner | core_loss missed: 5.69 dB at tt, 12.3 at ss_cold, 8.62 at ss_hot, 4.98 at ff_hot (limit 2.0); -1 dB frequency 1.23 / 0.48 / 0.81 / 1.38 GHz. As R1 says, Ron only costs bandwidth; the conversion gain itself is far flatter (band_spread 2.20 dB worst) |
| R2 | gain budget short at ss_hot: M2 needs a cascode, M8 a long L, N 3 to 3.5 | conversion_gain (benches/gain.sp, every corner), which also prints rout_ohm, the output node's differential resistance per side | met: 5.43 / 5.80 / 4.51 / 5.08 dB (tt / ss_cold / ss_hot / ff_hot), worst ss_hot; rout 428 / 460 / 403 / 588 ohm per side, short of the 2 kohm budget (M8 at L = 0.5 um) |
| R3 | a static hold cannot turn the quad on: held-phase decks force the running LO levels | benches/s11.sp and benches/noise.sp print the forced levels (hold_hi_v, hold_lo_v) and s11.sp the held-phase gain they give (hp_gain_a_db, hp_gain_b_db) | forced high/low 1.361/0.529 V at tt (1.328/0.548 ss_cold, 1.319/0.568 ss_hot, 1.315/0.438 ff_hot); held-phase current gain at 0.5 GHz 8.54 / 8.47 dB (phase A / B) at tt; S11 -10.9 dB at tt, -10.3 worst (ff_hot) |
| R4 | VBQ = VDD overdrives the gates at ff_hot and overlaps the pairs; ss_cold starves them | project row gate_peak (benches/gate_peak.sp: peak, trough, crossing less VG, Ron of a switch replica; every corner); wake.sp prints the transient peak at wake | gate_peak met: 1.43 / 1.42 / 1.41 / 1.38 V; crossing less VG 0.29 / 0.17 / 0.27 / 0.26 V against the switch threshold (body effect at VG) of 0.43 / 0.51 / 0.45 / 0.34 V, so the pairs never overlap (0 %) and underlap 5.6 / 26 / 14 / 1.3 % of a 3.9 GHz period; Ron 84 / 246 / 146 / 71 ohm; peak at wake 1.47 / 1.44 / 1.44 / 1.41 V |
| R5 | longer L for headroom breaks the capacitance budget; VG is 0.68 to 0.75 V at ss_cold | benches/gain.sp prints vg_v and m7_margin_v (M7's VSD - Vdsat, from a replica of M7 at the circuit's own VBP and VG), every corner | VG 0.671 / 0.735 / 0.692 / 0.606 V; M7 VSD - Vdsat 0.231 / 0.093 / 0.064 / 0.381 V: positive at every corner, least at ss_hot (64 mV) |
| R6 | power-down: M7 and M8 each stand alone across a supply | powerdown_current (benches/ipd.sp at ff_hot) prints each block's share | met: 0.88 uA at ff_hot (limit 5): core 0.53, LO buffer 0.12, bias 0.18, control 0.04 uA; the filter takes 0.20 uA out of the IF pins (not added) |
| R7 | GP/GN float during precharge: keepers GP-INP, GN-INN | benches/wake.sp prints v(GP) and VG when PRE falls (gp_at_pre_end_v, vg_at_pre_end_v), every corner | v(GP) when PRE falls 0.672 / 0.708 / 0.692 / 0.585 V, equal to VG within 2 mV at each corner: M2 conducts through the precharge (PRE falls 38 / 50 / 49 / 30 ns after EN) |
| R8 | wake cannot be resolved with 100 ns FFT windows | benches/wake.sp with benches/post.py: 10 ns windows, final = mean of the last 100 ns of a 500 ns run; prints window_ns and drift_db | window 10 ns; final drift 0.0004 dB (tt), 0.0000 elsewhere; wake_time 20 / 40 / 30 / 20 ns |
| R9 | IREF fixed at 50 uA at every corner; sensitivity to IREF for the datasheet | the corners carry iref = 50 uA (locked limits); the IREF +-10 % table at tt is not run yet (datasheet, pending) | not run: the datasheet is not built |

## Second review of the plan (cases 1 and 2)

| case | finding (short) | held for the plan? | run that covers it | result |
|---|---|---|---|---|
| 1 | on slow silicon at -40 C and 1.32 V the VBQ replica sits near VDD and the gate peak reaches about 1.83 V; no locked corner has this | yes: the replica alone would do it (VG + Vth,sw is 1.39 V at ss_cold, bias block bench). VBQ is now clamped (about 0.95 V) | project rows gate_peak_ss_1v32 and gate_peak_ss_hot_1v32 (benches/gate_peak.sp, steady state, ss_cold and ss_hot at vdd = 1.32), gate_peak_wake (benches/wake.sp, every corner) and gate_peak_wake_1v32 (the same at 1.32 V on slow silicon) | steady state fixed, wake still open (listed in signoff/pending): VBQ is clamped (about 0.95 V at tt) instead of following the replica; in steady state gate_peak_ss_1v32 is met at 1.578 V and gate_peak_ss_hot_1v32 by 0.3 mV (1.5997 V); at wake the gates reach 1.634 V (ss_cold, 1.32 V) and 1.645 V (ss_hot, 1.32 V): gate_peak_wake_1v32 missed; at the locked corners gate_peak_wake is met (1.47 V worst); see the design notes, "VBQ clamp" |
| 2 | the supply-current bench leaves out the DC that the filter feeds into the IF pins | yes: the loads supply M2's DC only within about 10 % over corners, and the bench read only I(VDD) | benches/idd.sp and benches/ipd.sp add max(0, DC into IFP + IFN) to I(VDD) and print both parts; project row if_dc (benches/gain.sp, every corner) bounds the DC through either IF pin to 1 mA, so the loads cannot be undersized unseen | fixed: at tt the filter takes 0.39 to 0.50 mA out of the IF pins (the loads supply slightly more than M2 sinks), so nothing is added: supply_current 23.9 mA (LO 3.9 GHz); at ff_hot in power-down 0.20 uA out, nothing added: 0.88 uA; if_dc met: 0.24 / 0.76 / 0.68 / 0.12 mA (out, out, out, in) at tt / ss_cold / ss_hot / ff_hot |

## First-cut numbers at tt against the architecture's budgets

| quantity at tt | architecture's budget or target | first cut (schematic, CI run of README) |
|---|---|---|
| conversion gain | 4.0 dB at ss_hot extracted with 1 dB margin (N = 3.5); about 5 dB at tt by the same stack | 5.43 dB at tt, 4.51 dB at ss_hot (schematic: extraction not yet) |
| mirror ratio N | 3 to 3.5 | 3.3 in current at tt (4 x M1 by width) |
| supply current | <= 26 mA at N = 3.5 (LO buffer <= 3 mA, bias <= 0.5 mA) | 23.9 mA at LO 3.9 GHz (21.8 at 0.4 GHz) |
| band spread | target 2.5 dB at the worst corner | 1.11 dB at tt, 2.20 dB worst (ss_cold) |
| held-phase loss of the core, 0.5 / 2.5 / 4 GHz | 0.05 / 0.9 / 2.0 dB | 0.17 / 3.2 / 5.9 dB from 0.1 GHz (4 GHz less 0.5 GHz: 5.69 dB); **largest miss** |
| input match | target -10 dB | -10.9 dB |
| IIP3 | target 0 dBm | 4.60 dBm |
| wake | target 150 ns | 20 ns |
| power-down at ff_hot | core <= 3 uA, LO buffer <= 0.5, bias and logic <= 0.5 | 0.53 / 0.12 / 0.22 uA |
| output resistance per side | >= 2 kohm with the cascode | 428 ohm (M8's ro at L = 0.5 um) |
| Ron | <= 50 ohm at tt; ss_cold <= 2.5 x tt | 84 ohm at tt; 246 ohm at ss_cold (2.9 x) |
| LOA/LOB peak | <= 1.6 V | 1.43 V (1.5997 V at ss_hot, 1.32 V) |
| DSB NF (stretch) | expected 7 to 9 dB | 12.1 dB |

The largest miss at tt is the core's held-phase response (5.7 dB from 0.5 to 4 GHz against 2.0), with its
companions Ron (84 against 50 ohm) and the output resistance (428 against 2000 ohm); the noise figure follows
from them.

## Drawn core (signoff/core.toml, `make layout`)

The core alone (benches/core_alone.sp): bias from bench devices, the quad held in phase A, RF differential from
50 ohm, IF pins held at VDD/2. Current gain, IF differential over RF differential, of the extracted core.

| item | run that covers it | result (extracted core; tt / ss_cold / ss_hot / ff_hot) |
|---|---|---|
| R1 on the drawn core: Ron and the layout's wiring only cost bandwidth | core_alone, every corner: gain at 0.1, 0.5, 2.5 and 4 GHz and the -1 dB frequency; the same deck on the schematic (`signoff sim ... --schematic`) for comparison | 0.5 GHz 9.27 / 8.37 / 8.66 / 9.24 dB; 2.5 GHz 5.08 / -0.17 / 2.79 / 5.86 dB; 4 GHz 1.88 / -4.32 / -0.98 / 3.01 dB (schematic 3.52 / -2.44 / 0.97 / 4.54); -1 dB at 0.97 / 0.47 / 0.72 / 1.14 GHz. The drawn core costs 1.5 to 1.9 dB at 4 GHz, mostly GP's capacitance (design notes, layout of the core) |
| row core_gain_lf: the drawn mirror's ratio, at least 9.0 dB at 0.1 GHz | core_alone, every corner | met: 9.55 / 9.51 / 9.15 / 9.44 dB, least at ss_hot |
| architecture, section 6: one common-centroid array with dummies; INP/INN, GP/GN and LOA/LOB symmetric | drc and lvs of signoff/core.toml; `signoff extract` for the wiring | drc: no violation; lvs: 20 devices and 11 ports match; wiring INP 143.6 / INN 143.3 fF, GP 68.0 / GN 68.5 fF, LOA 14.0 / LOB 13.8 fF |
| a switch's gate on the wrong LO phase must not pass | [[fault]] layout_gate_swap (MSA1's gate on LOB) | caught by lvs |
