# fusmir design review table

Each finding of the design review (the fusmir design review, one round before any circuit: R1 to R9), of the
second review of the plan (cases 1 and 2), of the review of the first circuit (F1 to F12) and of the review that
asked for the corners, mismatch and the drawn core (items 1.1 to 4.5), with the test or run that covers it and its
result. In the sections before "Review of the specification as built", "make test" means CI's clean-clone run
of commit cb22b2b, the design before the gate-drive fixes (the drawn core extracted, the LO buffer, bias and
control schematic); README's Results give this design's figures, and the last section names its run. Other runs
are named where they are used; a result without a run is marked "not run".
Corners are given in the order tt / ss_cold / ss_hot / ff_hot.

## Design review (the plan)

| id | finding (short) | run that covers it | result |
|---|---|---|---|
| R1 | Ron between M1's node and M2's gate cannot peak; it only costs bandwidth | project row core_loss (benches/core_response.sp: held-phase current gain at 0.1, 0.5, 2.5, 4 GHz and its -1 dB frequency, every corner); the core alone in signoff/core.toml (benches/core_alone.sp) | core_loss missed, out of reach after three attempts (records doc/attempts/core_loss_1.md to _3.md, which the row's out_of_reach names): 8.72 / 9.16 / 9.29 / 9.13 dB extracted, limit 2.0; -1 dB at 0.81 / 0.77 / 0.77 / 0.77 GHz (make test). As R1 says, Ron only costs bandwidth; even with Ron = 0 the schematic core loses 2.53 dB at tt. The conversion gain is far flatter: band_spread 1.90 dB worst |
| R2 | gain budget short at ss_hot: cascode M2, long-L M8, N 3 to 3.5 | conversion_gain (benches/gain.sp, every corner), which also prints rout_ohm | met, extracted: 5.58 / 5.43 / 4.26 / 5.41 dB (worst ss_hot, 1.26 dB margin); rout 359 / 372 / 337 / 356 ohm per side at 100 MHz with CIF, short of the 2 kohm budget (M8 at L = 0.5 um) |
| R3 | a static hold cannot turn the quad on: held-phase decks force the running LO levels | s11.sp and noise.sp print the forced levels (now read over 80 to 100 ns, F5) and s11.sp the held-phase gain | forced high / low 1.281 / 0.468, 1.398 / 0.672, 1.351 / 0.643, 1.123 / 0.237 V; held-phase gain at 0.5 GHz (phase A) 5.09 / 3.93 / 3.84 / 5.36 dB; return_loss met: -10.11 / -10.01 / -9.56 / -10.33 dB (make test) |
| R4 | VBQ = VDD overdrives the gates at ff_hot and overlaps the pairs; ss_cold starves them | project rows gate_peak, gate_peak_ss_1v32, gate_peak_ss_hot_1v32, gate_peak_wake, gate_peak_wake_1v32 (gate_peak.sp: peak, trough, crossing, Ron, overlap, underlap; wake.sp: the peak at wake) | all met (make test): steady 1.378 / 1.519 / 1.467 / 1.221 V, 1.539 V at ss_cold 1.32 V (61 mV margin); at wake 1.401 / 1.534 / 1.485 / 1.240 V, 1.563 V at ss_cold 1.32 V (37 mV). Ron 110 / 106 / 110 / 130 ohm; never overlap; underlap 13.7 / 18.6 / 11.1 / 12.5 % of a 3.9 GHz period; off-margin at ff_hot: trough 0.17 V against VG + Vth 0.95 V |
| R5 | longer L for headroom breaks the capacitance budget; VG 0.68 to 0.75 V at ss_cold | gain.sp prints vg_v and m7_margin_v | VG 0.671 / 0.735 / 0.692 / 0.606 V; M7 VSD - Vdsat 0.231 / 0.093 / 0.064 / 0.381 V: positive everywhere, least at ss_hot |
| R6 | power-down: M7 and M8 each stand alone across a supply | powerdown_current (ipd.sp at ff_hot, each block's share) | met: 0.93 uA (limit 5): core 0.53, LO buffer 0.12, bias 0.19, control (routed standard cells) 0.08 uA |
| R7 | GP/GN float during precharge: keepers GP-INP, GN-INN | wake.sp prints v(GP) and VG when PRE falls | M2 conducts through the precharge, but v(GP) is now below VG when PRE falls: 0.607 / 0.553 / 0.617 / 0.605 V against 0.660 / 0.710 / 0.691 / 0.602 V (the quad stays off while VBQ settles; design notes). wake_time still met: 50 / 70 / 60 / 30 ns (80 ns at ss_cold with the earlier schematic control) |
| R8 | wake cannot be resolved with 100 ns FFT windows | wake.sp with post.py: 10 ns windows, final = mean of the last 100 ns; known-answer tests of the window picker (tests/test_post.py, Wake) | window 10 ns; final drift under 0.002 dB; the tests pass (make unit) |
| R9 | IREF fixed at 50 uA; report the sensitivity | gain and idd at tt with IREF 45 and 55 uA (`signoff sim signoff/fusmir.toml gain idd --corner tt --at iref=45e-6,55e-6`, extracted core, this design); gate_peak at ss_cold 1.32 V with 55 uA | gain 5.38 / 5.58 / 5.69 dB and supply 22.3 / 24.3 / 26.2 mA at 45 / 50 / 55 uA; the gate peak follows IREF (about 6 mV per %): 1.597 V at 55 uA on slow silicon at 1.32 V (design notes). For the datasheet |

## Second review of the plan

| case | finding (short) | run that covers it | result |
|---|---|---|---|
| 1 | slow silicon at -40 C and 1.32 V: the gate peak; no locked corner has it | project rows gate_peak_ss_1v32, gate_peak_ss_hot_1v32, gate_peak_wake_1v32 | fixed (make test): 1.539 / 1.479 V steady, 1.563 / 1.506 V at wake (ss_cold / ss_hot at 1.32 V); VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2 |
| 2 | the supply-current bench left out the DC that the filter feeds into the IF pins | idd.sp and ipd.sp add it; project row if_dc | met: 0.25 / 0.76 / 0.68 / 0.11 mA (out, out, out, in); supply 24.25 mA, power-down 0.93 uA |

## Review of the first circuit

| id | finding (short) | test or run that covers it | result |
|---|---|---|---|
| F1 | three schematics written by a script | cells/gen/ and `make schematics` deleted; the .sch files are the sources | done; `make netlist` builds all four from cells/*.sch |
| F2 | no wire loads; LOA/LOB's swing is a divider against the route | estimates in netlist/fusmir.spice (each with its length and fF/um); CLO 0.49 pF, RB 20 kohm; a run at ss_cold with 0, 40 and 80 fF on each of LOA and LOB (var copies of make test's ss_cold gate_peak and gain decks with CWLOA/CWLOB changed) | final design, extracted core, ss_cold: Ron 91.7 / 105.6 / 122.0 ohm, underlap 14.1 / 18.6 / 23.1 % at 3.9 GHz, peak 1.548 / 1.519 / 1.494 V, gain 5.18 / 5.43 / 5.65 dB (underlap 8.9 / 11.5 / 14.1 % at 2.4 GHz). With the first CLO (0.29 pF) and bias: Ron 246 / 398 / 677 ohm |
| F3 | post.py untested | tests/test_post.py on tests/cases/ (written by tests/make_cases.py): a tone of known amplitude through the DFT and pcg_db, a two-tone IF with known IM3 (unequal IM3 tones), band spread in both orders, the wake window picker at and over 1 dB, the leak and noise figures; missing, garbled, too-short, non-uniform and cut files must fail; `make unit`, run by `make test` | 20 tests pass (none is a listed miss); each tolerance catches a factor of 2 |
| F4 | NF normalised to the corner's temperature | post.py nf_db: F = 1 + (inoise^2 - 4kTc R)/(4k 290 K R); tests Noise (10 dB at 85 C, 0 dB for the source alone at three temperatures) | fixed; stretch noise_figure 13.7 / 13.2 / 14.7 / 14.9 dB (make test), missed, listed |
| F5 | held levels read at 40 to 60 ns | s11.sp, noise.sp and core_response.sp read 80 to 100 ns, as gate_peak.sp | done (make test uses them) |
| F6 | a fixed VBQ clamp under a swing of 0.4 VDD | bias block: VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2 from an amplifier; vbq bench (diagnostic); the gate rows | met with at least 37 mV on every gate_peak row (R4); Ron at ss_cold 106 ohm (was 246) |
| F7 | the quad underlaps at the slow corners and the mixer partly samples | gain.sp prints underlap_pct beside the gain, every corner | 8.8 / 11.5 / 6.9 / 8.2 % of the 2.4 GHz period; intended as break-before-make (README, Results); the gain rises with it (F2 run). The transient-noise cross-check of the held-phase NF is not run (datasheet, open list) |
| F8 | core_loss misses at every corner | attempts 2 and 3 on Ron, C1 and C2; an analysis | out of reach; the attempts' records are doc/attempts/core_loss_1.md to _3.md, named in the row's out_of_reach (R1) |
| F9 | LO-to-IF leakage -29 dB worst | leak.sp, 20 samples; pairs matched in reruns and 1 mV gate offsets on the nominal deck (design notes); CIF across the IF pins | set by the input pair's offset (M1, M7) commutated by the quad; with CIF (3.1 pF): -45.1 dB worst, -53.6 median (make test), for an estimated 0.13 dB of gain (a pole at 0.57 GHz with 45 ohm a side) |
| F10 | no planted fault; unbuilt faults and project words | [[fault]] lobuf_header_on (fusmir.toml, caught by powerdown_current) and layout_gate_swap (core.toml, caught by lvs); the unbuilt ones listed; project files speak of the specification and its limits only | both caught (make test); fault-model and fault-logic listed |
| F11 | the locked limits lacked a typical-corner row and the logic rows | lock copied again; signoff lock passes | conversion_gain_typical met (5.58 dB); the four logic rows listed as not built |
| F12 | supply three times the published 8 mA | not a row; port note of the datasheet | 24.25 mA at tt (make test); the datasheet is not built yet |

## Corners, mismatch and the drawn core (items of the review that asked for them)

| item | test or run that covers it | result |
|---|---|---|
| 1.1 no schematic writer | as F1 | done |
| 1.2 estimated wire loads | as F2 | done; the core's own estimates are its extraction |
| 1.3 tests for the measurement code | as F3; also tests/test_merge.py for layout/merge_fingers.py | 24 tests pass |
| 1.4 project words | a search of README, docs and signoff for words about people and tickets | none left |
| 1.5 new locked rows | `signoff lock` | passes; logic rows listed |
| 1.6 noise figure at 290 K | as F4 | done |
| 1.7 held levels after recentring | as F5 | done |
| 1.8 faults on the open list | signoff/pending | fault-model and fault-logic listed; the circuit and layout faults built |
| 2.1 crossings | `make crossings` (signoff/crossings.toml): core_response, gate_peak, gain and wake at ss_cold 1.32 V, ff_hot 1.08 V, ss with bcs, ff with wcs passives, extracted core | ss_bcs stopped the mixer (gain -2.8 dB, switches off) until VBQ took a replica of VG; now every row met but core_loss: gain 6.38 / 4.45 / 5.44 / 5.55 dB, gate peak 1.539 / 1.218 / 1.443 / 1.323 V, at wake 1.563 / 1.238 / 1.465 / 1.346 V, wake 60 / 40 / 60 / 40 ns, Ron 100 / 120 / 216 / 85 ohm; if_dc 0.89 mA at ss_bcs (limit 1). Kept outside CI, listed (crossing-ss_bcs) |
| 2.2 gate peak, second attempt | as F6 and R4 | met with 37 mV or more on every gate_peak row; Ron at ss_cold 106 ohm without the route's effect counted twice (246 before) |
| 2.3 core_loss, attempts 2 and 3 | as F8 | out of reach |
| 2.4 IREF | as R9 | recorded |
| 3.1 LO-to-IF leakage | as F9 | stretch met |
| 3.2 differential DC under mismatch | project row if_dc_diff (leak.sp, 20 samples at tt, limit 0.2 mA reasoned beside it) | missed: 0.372 mA worst, 3 of 20 over (make test); M2's pair sets it (the kit's length mismatch at L = 0.13 um); listed, first attempt |
| 4.1 layout/core.tcl | the script; architecture section 6 | drawn with the kit's generators, common centroid with dummies; 103 x 57 um |
| 4.2 `make layout`, signoff/core.toml | make test runs signoff/core.toml | SIGNOFF PASS: drc no violation, lvs match (20 devices, 11 ports), core_gain_lf 9.55 / 9.51 / 9.15 / 9.44 dB (limit 9.0) |
| 4.3 `make extract` | fusmir.toml gives fusmir_core its layout and the merged extraction; make test judges every row on it; the same design with the schematic core (`signoff sim signoff/fusmir.toml gain s11 wake --schematic`, every corner; core_response --schematic) | extracted, all met: conversion_gain 5.58 / 5.43 / 4.26 / 5.41 dB, return_loss -9.69 / -9.63 / -9.30 / -9.98 dB, wake_time 50 / 70 / 60 / 30 (80 at ss_cold with the earlier schematic control) ns. Change against the schematic core: gain +0.01 / +0.04 / +0.02 / -0.02 dB (the commutated gain does not see the held-phase pole), return loss 1.52 to 1.66 dB worse (schematic -11.25 / -11.15 / -10.95 / -11.64 dB), wake +10 ns at ss_cold (70 on the schematic), core_loss 1.9 to 2.0 dB worse |
| 4.4 faults | as F10 | both caught |
| 4.5 picture of the core | doc/core.png by `make layout-png` | committed |

## The drawn core alone (signoff/core.toml)

The core alone (benches/core_alone.sp): bias from bench devices, the quad held in phase A, RF differential from
50 ohm, IF pins held at VDD/2. Current gain, IF differential over RF differential, of the extracted core; runs of
`make layout` on the layout as committed (the core has not changed since).

| item | run that covers it | result (extracted core) |
|---|---|---|
| R1 on the drawn core: Ron and the layout's wiring only cost bandwidth | core_alone, every corner: gain at 0.1, 0.5, 2.5 and 4 GHz and the -1 dB frequency; the same deck on the schematic (`signoff sim ... --schematic`) for comparison | 0.5 GHz 9.27 / 8.37 / 8.66 / 9.24 dB; 2.5 GHz 5.08 / -0.17 / 2.79 / 5.86 dB; 4 GHz 1.88 / -4.32 / -0.98 / 3.01 dB (schematic 3.52 / -2.44 / 0.97 / 4.54); -1 dB at 0.97 / 0.47 / 0.72 / 1.14 GHz. The drawn core costs 1.5 to 1.9 dB at 4 GHz, mostly GP's capacitance (design notes, layout of the core) |
| row core_gain_lf: the drawn mirror's ratio, at least 9.0 dB at 0.1 GHz | core_alone, every corner | met: 9.55 / 9.51 / 9.15 / 9.44 dB, least at ss_hot |
| architecture, section 6: one common-centroid array with dummies; INP/INN, GP/GN and LOA/LOB symmetric | drc and lvs of signoff/core.toml; `signoff extract` for the wiring | drc: no violation; lvs: 20 devices and 11 ports match; wiring INP 143.6 / INN 143.3 fF, GP 68.0 / GN 68.5 fF, LOA 14.0 / LOB 13.8 fF |
| a switch's gate on the wrong LO phase must not pass | [[fault]] layout_gate_swap (MSA1's gate on LOB) | caught by lvs |

## Numbers at tt against the architecture's budgets

| quantity at tt | architecture's budget or target | this design (make test) |
|---|---|---|
| conversion gain | 4.0 dB at ss_hot extracted with 1 dB margin (N = 3.5) | 4.26 dB at ss_hot extracted, 5.58 dB at tt |
| supply current | <= 26 mA at N = 3.5 | 24.25 mA at LO 3.9 GHz |
| band spread | target 2.5 dB at the worst corner | 1.90 dB worst (ss_cold) |
| held-phase loss of the core, 0.5 to 4 GHz | 2.0 dB | 8.72 dB extracted; **largest miss**, out of reach |
| input match | target -10 dB | -9.69 dB (-9.30 worst) |
| IIP3 | target 0 dBm | 4.39 dBm (3.47 worst) |
| wake | target 150 ns | 50 ns (80 worst) |
| output resistance per side | >= 2 kohm with the cascode | 359 ohm at 100 MHz with CIF |
| Ron | <= 50 ohm at tt; ss_cold <= 2.5 x tt | 110 ohm at tt; 106 ohm at ss_cold (1.0 x) |
| LOA/LOB peak | <= 1.6 V | 1.378 V (1.563 V worst, at wake on slow silicon at 1.32 V) |
| DSB NF (stretch) | expected 7 to 9 dB | 13.7 dB |

## The model, the control logic, the band sweep and the datasheet (items of the review that asked for them)

"make test" here is CI's clean-clone run of commit cb22b2b (3088 s, exit 0; signoff/core.toml SIGNOFF PASS,
signoff/fusmir.toml SIGNOFF OPEN: 20 of 22 rows met, core_loss and if_dc_diff on the open list, 3 of 3 faults
caught); later commits change documents only. Other runs are named.

| item | test or run that covers it | result |
|---|---|---|
| 1.1 real-number model | model/fusmir.sv: ports as the IP's less the supplies (real RF, LO, IF and IREF, logic EN), equations 1 to 6 in its header, parameters per corner in model/params.svh (`make model`), the control logic's RTL inside | Icarus 13 runs it; Verilator lints the model clean (`verilator --lint-only --timing -Wall`, run by the model's first cut); tests/test_model.py: 29 known-answer tests (make unit) |
| 1.2 fit bench, row model_gain_match | bench `model` (tools/model.py): gain, iip3, s11 and wake decks on $SIGNOFF_HEADER / $SIGNOFF_NETLIST at the corner, the fit, the model in Icarus at 2.5 / 2.4 GHz | met at every corner, error under 1e-4 dB (make test; also `make model`); the fit and the check share the 2.5 GHz point, so the row checks the model's equations and fit chain, not its band shape (next row) |
| 1.3 records too long for CI | `make model-records` (doc/records/model/): gain over the band, IIP3 from -40 to -5 dBm a tone, wake with EN toggled during the one-shot | the model is flat over the band: against the long sweep (doc/band.md) it reads 0.9 to 1.4 dB high at 0.5 GHz and 0.3 to 0.6 dB low at 4.0 GHz (datasheet, The model); IIP3 within 0.002 dB of the transistors at -20 dBm; wake equal to the transistors' single-edge wake at every corner, and a whole new one-shot at each EN rise |
| 1.4 the second circuit fault | [[fault]] model_slip (tests/faults/model_slip.patch: the source's division taken against one side's 50 ohm) | caught by model_gain_match (make test); 2.92 dB at ss_hot on a copy (the model's first cut) |
| 2.1 RTL | rtl/fusmir_ctrl.sv: ENB = not EN, PRE = EN and not ENDLY (combinational: the IP has no clock; the one-shot's time is the bias block's RC) | synthesised and routed by the flow (2.3) |
| 2.2 logic bench and reset test | bench `logic` (benches/logic.sh: benches/logic_tb.sv and reset_tb.sv around the model, Icarus, no_corners); rows logic_bench, logic_reset | 0 failures, 0 unknown outputs (make test) |
| 2.3 stock OpenROAD flow | bench `flow` (flow/run.sh: ORFS on ihp-sg13g2, CORNERS slow fast, timing per corner with 5 % derate, router DRC, antennas, slew/cap/fanout); rows logic_slack, logic_violations; the routed netlist is fusmir_ctrl in every bench (signoff/fusmir.toml [[cell]]) and the bench fails if its netlist differs from the simulated one | worst slack 0.210 ns (setup, slow corner), 0 violations (make test); routed control against the schematic one, same benches (flow's first cut): wake at ss_cold 70 / 80 ns, PRE end 50.46 / 50.42 ns, gate peak at wake 1.5346 / 1.5341 V, power-down 0.926 / 0.892 uA, supply 24.254 / 24.254 mA |
| 2.3, loads | the flow's SDC loads ENB with 2.045 pF and PRE with 0.523 pF (the hand-drawn control's design loads); the netlists' gate area gives about 1.3 to 1.5 pF on ENB and about 31 fF on PRE (flow's first cut, by reading) | kept: higher loads only make the drivers larger; the transistor benches see the real loads |
| 2.4 logic fault | [[fault]] ctrl_pre_no_en (tests/faults/ctrl_pre_no_en.patch: PRE loses its EN term) | caught by logic_bench (make test); on a copy: 10212 failures, PRE high in power-down |
| 3 band sweep | `make band` (signoff/band.toml outside CI: 15 points, 0.50 to 4.00 GHz, every corner, extracted core; rows for each point and the spread, the locked limits); doc/band.md, doc/band.png, doc/records/band.csv | every point over 3 dB (3.17 dB worst, ss_hot at 0.5 GHz), spread 1.45 / 1.90 / 1.48 / 1.21 dB; the gain rises monotonically with RF at every corner; no run failed |
| 4 datasheet | `make datasheet` (tools/datasheet.py, prose doc/datasheet.in.md): port note, block diagram, ports, conditions, every row at every corner with its run, curves (band, IIP3, S11, wake, layout), IREF 45 / 55 uA, NF estimate and its transient cross-check, the model, the logic, the open items | doc/datasheet.md, generated from the make test run (its header names the run and commit) |
| 4, NF cross-check | `make nf-check` (tools/nf_transient.py, outside CI): seeded noise sources sized from .noise, transient with the LO running, tt and ss_cold | on the 20 um switches and CLO 15 um (the commands of `make nf-check`, the two corners side by side, at 4f9af28): .noise estimate / transient 15.83 / 14.30 dB (tt), 15.84 / 14.23 dB (ss_cold), seed 2024 at both, each +-1.1 dB (1 sigma); the transient 1.5 dB under the estimate, no second seed on this design; on the design before, the same seed read 0.55 dB over at tt and a second seed 1.3 dB under; the on switches 56 % of the held-phase noise at tt, the IF side 36 % (doc/records/nf_transient.csv) |
| crossing ss/bcs (open item of the last review) | project row conversion_gain_ss_bcs (tools/crossing.py: the gain deck with the ss_cold header's passive libraries turned to bcs), in CI | met: 5.44 dB (scratch run of the bench at ss_cold; make test) |

## Review of the specification as built (F13 to F26)

"make test" here is CI's clean-clone run named in README's Results. Severity: high where the oxide or a
binding row is at stake, medium for a project row or a check that cannot fail, low for style.

| id | failing case | severity | fix, or reason for none | test or run that covers it | result |
|---|---|---|---|---|---|
| F13 | IREF absent, EN high, LO running: gate 1.862 V at ss_cold 1.32 V | high (oxide) | VBQ's pull-ups (the RB leg's MSW, MOS in MO's source) switched by SWG, which only a copy of the reference pulls low; MNQB holds VBQ at VSS without bias (design notes) | project row gate_peak_iref_absent (gate_peak bench, ss_cold, 1.32 V, IREF 0) | met: 0.586 V (make test); 0.47 to 0.59 V at every corner and at 1.32 V (bias block's runs, first cut) |
| F14 | VBQ's sigma 31 mV against the 37 mV wake margin (slow silicon, 1.32 V) | high (oxide) | the IREF diode and every NG copy at L = 2 um (four times the area of the first cut), four replica instances, a wider amplifier pair, RA/RB 4.5 % lower (K down about 18 mV): VBQ sigma 34.5 -> about 12 mV; a steeper supply coefficient tried and dropped | project row gate_peak_wake_mc (short deck gate_peak_mc, 20 samples, mean + 3 sigma, ss_cold 1.32 V); attempts in doc/attempts/gate_peak_wake_mc_1.md to _3.md | met: 1.585 V (make test, with the 20 um switches and CLO 0.34 pF; 1.593 V with 30 um and 0.49 pF) |
| F15 | CRF's bottom plate not modelled: S11 -7.94 dB at ss_hot once added | high (binding row) | CRF as the kit's cap_rfcmim with its plate to the substrate, bottom plate on the pad side, two 75 um plates a side (16.9 pF, a fifth less plate than 20 pF); for 1 dB of margin the switches went from 30 to 20 um (the width sweep with the core's wiring, doc/records/input_sweep.csv), the quad redrawn and extracted, CLO from 0.49 to 0.34 pF to hold the gate's peak; the cost is in the noise figure (attempts 1 to 3, doc/attempts/noise_figure_*.md) and core_loss | locked row return_loss (s11 bench, every corner) | met with 1 dB of margin: -10.11 / -10.01 / -9.56 / -10.33 dB (make test; -9.16 / -9.25 / -8.79 / -9.40 with the plate and 30 um switches; -9.64 / -9.64 / -9.25 / -9.97 before the plate) |
| F16 | M2 9 to 20 mV from triode at 1.08 V, -10 mV with bcs resistors | medium | VCAS from MCR standing on a triode replica of M2 (MVT1/MVT2) with a VDD-gated pair (MVU1/MVU2) in place of RS | project rows m2_margin (gain bench, every corner) and m2_margin_ss_bcs (crossing bench) | met: 107 / 53 / 50 / 99 mV and 53 mV at ss_bcs (make test, after F14's change moved M7's current and VCS was retuned); gain +0.5 dB (ss_hot 4.83 dB); M2C's own margin fell to 27 to 40 mV at tt, ss_hot, ff_hot and -52 mV on fast silicon at 1.08 V (a gain run outside CI); not sampled under mismatch |
| F17 | 4.96 mA out of each IF pin at wake on ss_cold; M8 conducting after M2 at power-down | medium | VBP held at VDD through the precharge and slewed on its own sink; fusmir_pre lifts INP/INN during PRE; MNPU (gate ENB) and a 32u MPUBP lift VBP at power-down in step with the core's MPD | project row if_edge_current (bench if_edges: both edges, every corner, 1.0 mA, reasoned beside the row) | met: 0.61 / 0.86 / 0.55 / 0.75 mA (make test; 5.4 to 6.3 mA before on the same deck); wake 110 to 150 ns (was 30 to 70) |
| F18 | the leakage row runs at LO 2.4 GHz only | medium (stretch) | the leak bench reads its LO in one place and post.py takes the tone there over whole periods; a sweep of 0.4, 1.4, 2.4 and 3.9 GHz under the row's 20 samples (doc/records/leak_lo_sweep.csv, `make leak-sweep`) found 0.4 GHz worst, and the bench now runs there; the leakage itself is not mended: a CIF pole low enough to win 11 dB at 0.4 GHz would sit on the IF | stretch row lo_if_leakage (leak bench, LO 0.4 GHz); `make leak-sweep` | stretch missed: -28.6 dB worst of 20 samples at LO 0.4 GHz, 16 over (make test; -44.0 dB at 2.4 GHz, doc/records/leak_lo_sweep.csv) |
| F19 | model_gain_match passes by construction | medium | not in this work: the model's work follows | - | open |
| F20 | the row never judges the shipped table | medium | not in this work: the model's work follows | - | open |
| F21 | no second circuit fault; model_slip reruns the model bench | medium | model_slip moved to the model's known-answer tests in Icarus (bench model_tests, row model_known_answers); a circuit fault top_crf_slip (RF- coupling capacitor tied to INP in the top netlist) | [[fault]] model_slip, [[fault]] top_crf_slip | both caught (make test): 3 failed tests; conversion_gain_typical -113 dB |
| F22 | the model's division holds only for 50 ohm | medium | not in this work: the model's work follows | - | open |
| F23 | CI 41 to 51 min | medium | model_slip on Icarus (seconds, was about 12 min); the 1.32 V wake peak from a 135 ns deck in place of two 550 ns runs | `.ci/run` on a clean clone | 36.4 min on 8 cores, 247 CPU-minutes (make test's run; 34.6 min and 237 before the input node's change, whose quad slows the transients about 7 %); the model bench is still the largest job; on the open list |
| F24 | code and documents against the style rule | low | not in this work: the documents' work follows | - | open |
| F25 | the review table is not doc/design_review.rst | low | not in this work: the documents' work follows | - | open (this table) |
| F26 | no row shows the VBQ loop's stability | high (locked row) | bench vbq_loop: Tian's method at VLP, a 0 V source inside the loop, every load in place; a project row at ss_cold 1.32 V, where the amplifier regulates | locked row vbq_stability, project row vbq_stability_ss_1v32 | met: 76.8 / no crossover (ceiling) / 128.1 / 71.1 degrees, 81.6 at ss_cold 1.32 V (make test) |

Found while fixing these: with EN tied to VDD and the reference present, a supply ramp of 200 ns lifted the gate to
1.769 V (bench supply_ramp). Causes and fixes are in the design notes: the mirror gate NG lifted over the IREF
diode by its copies' drains (a wider TG), the VBQ amplifier saturated at its ceiling (a clamp, MCL, on its
output) and CLO's charge set before the supply settled (a supply-slew detector that holds the quad off, as a
missing reference does, until the supply holds still). Every ramp of doc/records/supply_ramp.csv (`make
supply-ramp`: 50 ns to 1 us on slow silicon at -40 C and 1.32 V) stays under 1.6 V: 1.530 V up to 500 ns, 1.581 V
at 1 us. The cost of this work elsewhere (make test against the run of 8339488): the noise figure rose 0.5 to
1.0 dB (stretch, 14.2 to 15.3 dB) and core_loss 0.8 to 1.3 dB (out of reach, 9.45 to 10.53 dB); a run of the
noise and core_response benches at ss_cold with the top netlist before CRF's plate read 14.07 and 10.21 dB
against 14.22 and 10.53 dB with it, so the plate carries 0.15 and 0.33 dB there and the bias changes the rest
(K 18 mV lower for F14 and MCL at the 1.08 V ceiling leave the switches less overdrive; not split further).
The input node's work (F15 with the noise figure and the IF offset; make test against the run of 88f12fa): the
switches at 20 um and CLO at 0.34 pF won back 1 dB of return-loss margin at every corner (-10.11 / -10.01 / -9.56 / -10.33 dB) and gave
gate_peak_wake_mc 15 mV of margin (1.585 V). They cost the noise figure 1.6 to 1.9 dB (stretch, 15.8 / 15.8 / 16.8 / 17.1 dB; three
attempts recorded in doc/attempts/noise_figure_1.md to _3.md, the row out of reach in this topology) and
core_loss about 1.7 to 2.0 dB (out of reach, 11.25 / 12.22 / 11.75 / 11.93 dB): the held phase's Ron rose. Two project rows fell just short
with the change and were mended at their causes (design notes): if_edge_current at ss_cold (1.006 mA: GP falls
faster at power-down; MNPU and MPUBP 40u) and m2_margin at ss_hot (0.0498 V; MVU 0.36u). if_dc_diff keeps its
three attempts (0.414 mA on 88f12fa, 0.420 mA on this run; the fixed-seed samples' values moved with the
circuit). The supply-ramp record (doc/records/supply_ramp.csv) and the LO sweep of the leakage are runs of the
design before this change, not repeated on this one.
