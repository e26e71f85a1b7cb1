fusmir design review
====================

The findings of the fusmir design review, one table for each of its reviews: the case that showed each, its
severity, the fix or the reason for none, and the row, bench, make target, test or record that covers it. Rows
are named as signoff/fusmir.toml and signoff/core.toml name them; their figures are in README's results and the
datasheet.

Severity: binding, a binding row of the specification could fail or pass wrongly, or the oxide or latch-up
limits could be crossed; major, a project or stretch row could fail, or a check could pass wrongly; minor,
documentation, style or cost; improvement, not a fault.

.. list-table:: review of the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - every corner: Ron between M1's node and M2's gate only adds loss; no Butterworth pair
     - binding
     - Ron sized for least loss and spread; C1 and C2 budgets; the datasheet's port note
     - rows core_loss (core_response bench) and core_gain_lf (core_alone bench)
   * - R2
     - ss_hot: gain short of the limit with M2's output resistance and Miller capacitance
     - binding
     - cascode M2C on VCAS, long-L M8, N = 3.5
     - row conversion_gain; the gain bench's rout_ohm
   * - R3
     - a static hold leaves the quad open: S11 optimistic, no noise path
     - binding
     - no hold pins; held-phase decks force the running LOA/LOB levels
     - rows return_loss and noise_figure (s11 and noise benches print the levels)
   * - R4
     - VBQ = VDD: gate over the kit's oxide limit at ff_hot, pairs overlap; ss_cold starved
     - binding
     - VBQ from a replica of VG plus the switch threshold; gate peak at most 1.6 V
     - rows gate_peak and gate_peak_wake (gate_peak bench prints overlap, underlap, Ron)
   * - R5
     - ss_cold: longer L for headroom breaks the capacitance budget; VG over budget
     - binding
     - M1 and M2 near minimum L; headroom budget redone for M7
     - row band_spread; the gain bench's vg_v and m7_margin_v
   * - R6
     - power-down at ff_hot: M7 or M8 stands alone across the supply
     - binding
     - core budget 3 uA; a PMOS header as the lever; IREF from the chip's reference
     - row powerdown_current (ipd bench, each block's share)
   * - R7
     - precharge at ss_cold: GP/GN float, M8 pushes mA into the filter
     - binding
     - rppd keepers GP-INP and GN-INN; pull-downs only while EN is low
     - row wake_time (wake bench prints v(GP) when PRE falls)
   * - R8
     - wake_time quantised by 100 ns FFT windows
     - binding
     - 10 ns envelope windows; final from the last 100 ns
     - row wake_time; tests/test_post.py, class Wake
   * - R9
     - ss corners: a reference current assumed to move with the resistor corner
     - binding
     - IREF 50 uA at every corner, as the specification's bench; sensitivity in the datasheet
     - ``make datasheet`` (gain and idd at tt, IREF 45 and 55 uA)

.. list-table:: second review of the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - slow silicon at -40 C and 1.32 V: the gate peak on no locked corner
     - binding
     - project rows on slow silicon at 1.32 V
     - rows gate_peak_ss_1v32, gate_peak_ss_hot_1v32, gate_peak_wake_1v32
   * - 2
     - supply current without the DC that the filter feeds into the IF pins
     - binding
     - idd and ipd benches add it; a row on the IF pins' DC
     - rows supply_current and if_dc

.. list-table:: review of the first circuit
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F1
     - LO buffer, bias and control schematics written by a script
     - minor
     - script deleted; the .sch files are the sources
     - ``make netlist``
   * - F2
     - ss_cold, 40 fF of route on LOA and LOB: Ron, underlap and band spread rise
     - binding
     - route estimates in the top netlist; CLO with margin, RB to match
     - gate_peak and gain benches at ss_cold with 0, 40 and 80 fF on LOA and LOB
   * - F3
     - a factor of 2 in the DFT or swapped IM3 tones would pass
     - major
     - known-answer tests of the measurement code
     - tests/test_post.py (``make unit``)
   * - F4
     - NF normalised to the corner's temperature, not 290 K
     - major
     - F referred to 290 K, tested
     - row noise_figure; tests/test_post.py, class Noise
   * - F5
     - held levels read at 40 to 60 ns while LOA still recentres
     - major
     - levels read at 80 to 100 ns
     - s11, noise and core_response benches
   * - F6
     - ss at 1.32 V: a fixed VBQ clamp under a swing of 0.4 VDD, gate over 1.6 V at wake
     - binding
     - VBQ = 1.5 VG' - 0.5 VDD + RA IREF/2 from an amplifier
     - the gate_peak rows; vbq bench
   * - F7
     - slow corners: the quad underlaps and the mixer partly samples; held-phase NF optimistic
     - major
     - underlap printed beside the gain, break-before-make by intent; a transient NF check
     - the gain bench's underlap_pct; ``make nf-check``
   * - F8
     - core_loss misses at every corner
     - major
     - none: out of reach after three attempts (the held-phase mirror pole)
     - row core_loss; doc/attempts/core_loss_1.md to _3.md
   * - F9
     - LO-to-IF leakage over the stretch limit in half the samples
     - major
     - CIF across the IF pins (the input pair's offset, commutated)
     - row lo_if_leakage
   * - F10
     - no planted fault; open list incomplete; words about people and tickets
     - major
     - planted faults; unbuilt ones in signoff/pending; project words only
     - faults lobuf_header_on and layout_gate_swap; signoff/pending
   * - F11
     - locked limits without a typical-corner row and the logic rows
     - major
     - the locked limits copied again
     - ``signoff lock``; rows conversion_gain_typical, logic_bench, logic_reset, logic_slack, logic_violations
   * - F12
     - supply current three times the published mixer's
     - minor
     - none: not a row; the datasheet's port note; a low-current mode later
     - row supply_current

.. list-table:: corners, mismatch and the drawn core
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1.1
     - as F1
     - minor
     - as F1
     - ``make netlist``
   * - 1.2
     - as F2
     - binding
     - as F2; the core's own loads from its extraction
     - as F2; ``make extract``
   * - 1.3
     - as F3, and the finger merge untested
     - major
     - known-answer tests, also of layout/merge_fingers.py
     - tests/test_post.py, tests/test_merge.py (``make unit``)
   * - 1.4
     - words about people and tickets in project files
     - minor
     - project words only
     - a search of README, doc and signoff
   * - 1.5
     - as F11
     - major
     - as F11
     - ``signoff lock``
   * - 1.6
     - as F4
     - major
     - as F4
     - tests/test_post.py, class Noise
   * - 1.7
     - as F5
     - major
     - as F5
     - s11, noise and core_response benches
   * - 1.8
     - unbuilt faults not on the open list
     - major
     - as F10
     - signoff/pending
   * - 2.1
     - crossed corners: slow silicon with bcs passives stopped the mixer
     - binding
     - VBQ from a replica of VG, not the resistor alone
     - ``make crossings``; row conversion_gain_ss_bcs
   * - 2.2
     - gate peak, second attempt
     - binding
     - as F6 and R4
     - the gate_peak rows
   * - 2.3
     - core_loss, attempts 2 and 3
     - major
     - as F8
     - row core_loss
   * - 2.4
     - IREF's spread
     - minor
     - as R9
     - as R9
   * - 3.1
     - as F9
     - major
     - as F9
     - row lo_if_leakage
   * - 3.2
     - differential DC into the filter under mismatch
     - major
     - none yet: three attempts; M2's length mismatch sets it
     - row if_dc_diff; doc/attempts/if_dc_diff_2.md and _3.md
   * - 4.1
     - the core not drawn
     - major
     - layout/core.tcl: common centroid with dummies
     - drc and lvs of signoff/core.toml
   * - 4.2
     - the drawn core not judged
     - major
     - signoff/core.toml in ``make test``
     - drc, lvs and row core_gain_lf (signoff/core.toml)
   * - 4.3
     - rows judged on the schematic core, without its wiring: return loss optimistic
     - binding
     - every row on the merged extraction
     - ``make extract``; every row of signoff/fusmir.toml
   * - 4.4
     - as F10
     - major
     - as F10
     - faults lobuf_header_on and layout_gate_swap
   * - 4.5
     - no picture of the core
     - minor
     - doc/core.png
     - ``make layout-png``

.. list-table:: the model, the control logic, the band sweep and the datasheet
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1.1
     - no model: model_gain_match has nothing to judge
     - binding
     - model/fusmir.sv, parameters per corner in model/params.svh
     - tests/test_model.py (``make unit``); row model_known_answers
   * - 1.2
     - no fit bench
     - binding
     - model bench (tools/model.py); see F19 and F20
     - row model_gain_match
   * - 1.3
     - the model's band, level and wake records too long for CI
     - major
     - records outside CI
     - ``make model-records`` (doc/records/model/)
   * - 1.4
     - no second circuit fault
     - major
     - model_slip; see F21
     - fault model_slip
   * - 2.1
     - no RTL for the control logic
     - binding
     - rtl/fusmir_ctrl.sv
     - rows logic_bench and logic_reset
   * - 2.2
     - no logic bench or reset test
     - binding
     - logic bench in Icarus around the model
     - rows logic_bench and logic_reset (benches/logic.sh)
   * - 2.3
     - no flow for the control logic
     - binding
     - the kit's stock OpenROAD flow (flow/run.sh); SDC loads above the drawn ones, kept
     - rows logic_slack and logic_violations (``make flow``)
   * - 2.4
     - no logic fault
     - major
     - ctrl_pre_no_en
     - fault ctrl_pre_no_en (row logic_bench)
   * - 3
     - band_spread reads three points only
     - major
     - a 15-point band sweep at every corner, outside CI
     - ``make band`` (signoff/band.toml, doc/band.md)
   * - 4
     - no datasheet
     - minor
     - datasheet from the sign-off run and the records
     - ``make datasheet``; ``make nf-check`` for its NF cross-check

.. list-table:: review of the specification as built
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F13
     - IREF absent, EN high, LO running, ss_cold at 1.32 V: VBQ at VDD, every switch on
     - binding
     - VBQ's pull-ups need the bias (SWG); MNQB holds VBQ low without it
     - row gate_peak_iref_absent
   * - F14
     - slow silicon at 1.32 V: VBQ's mismatch over the wake margin
     - binding
     - larger NG copies, four replicas, a wider pair, RA and RB lower
     - row gate_peak_wake_mc; doc/attempts/gate_peak_wake_mc_1.md to _3.md
   * - F15
     - ss_hot: S11 over -8 dB once CRF's bottom plate is modelled
     - binding
     - CRF as cap_rfcmim with its plate; 20 um switches, CLO 0.34 pF
     - row return_loss; doc/records/input_sweep.csv
   * - F16
     - ss at 1.08 V: M2 at the edge of triode, in it with bcs resistors
     - major
     - VCAS from a triode replica of M2 (MVT, MVU)
     - rows m2_margin and m2_margin_ss_bcs
   * - F17
     - EN edges push mA out of the IF pins; M8 on after M2 at power-down
     - major
     - VBP held through PRE, then slewed; fusmir_pre; MNPU and MPUBP
     - row if_edge_current (if_edges bench)
   * - F18
     - leakage row at LO 2.4 GHz only, not the worst LO
     - major
     - leak bench at LO 0.4 GHz, the worst; the leakage itself not mended
     - row lo_if_leakage; ``make leak-sweep`` (doc/records/leak_lo_sweep.csv)
   * - F19
     - model_gain_match passes by construction: fitted at the check's own point
     - binding
     - table fitted at four LO nodes (0.4, 1.4, 2.9, 3.9 GHz) by running the model itself; the check at 2.5 GHz RF,
       2.4 GHz LO (between nodes) against the gain deck
     - row model_gain_match (bench model); fit: ``make model`` (signoff/model.toml); shown failing on three
       deliberate errors, run once at tt
   * - F20
     - a wrong shipped table passes every check
     - binding
     - the bench model runs the table that ships, model/params.svh
     - row model_gain_match
   * - F21
     - no second circuit fault; model_slip reruns the model bench
     - major
     - circuit slip top_crf_slip caught by return_loss; model_slip (the source's conductance of one side) caught
       by model_known_answers in seconds
     - faults top_crf_slip and model_slip
   * - F22
     - 500 ohm a side source: the model low in gain, high in IM3
     - major
     - input admittance per LO node, taken while the quad switches, its susceptance interpolated; KD, the input
       diodes' share, fitted on the IM3 at 2.4 GHz LO; at 0.9 GHz LO the gain meets its 0.5 dB goal, the IM3
       not (open list)
     - rows model_source_gain and model_source_im3 of ``make model``; doc/records/model/source_500.csv
   * - F23
     - CI over its 30-minute aim
     - minor
     - the model's fit out of CI (its check runs the shipped table beside one gain deck a corner); the project's
       rows longest first; the tests, the flow and the netlists side by side
     - CI's clean-clone run of 06ec78d: 29.9 minutes on 8 cores, 213 CPU-minutes
   * - F24
     - code and documents against the specification's style rule
     - minor
     - rewritten to the rule; each figure once, in README's results or the datasheet
     - none: a reading against the style rule
   * - F25
     - the review table not at doc/design_review.rst
     - minor
     - this table; docs/ became doc/
     - doc/design_review.rst
   * - F26
     - no row shows the VBQ loop's stability
     - binding
     - vbq_loop bench (Tian's method); a project row at ss_cold and 1.32 V
     - rows vbq_stability and vbq_stability_ss_1v32

.. list-table:: review of the gate drive and the input node as built
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F27
     - slow corners at 1.08 V: the VBQ loop does not regulate; 180 degrees printed without a crossover
     - binding
     - open: no phase margin without a unity crossing; DC loop gain of at least 20 dB at every corner
     - vbq_loop bench (dc_gain_db); rows vbq_stability and vbq_stability_ss_1v32
   * - F28
     - ss_cold at 1.32 V: a supply step inside the range lifts the gate over 1.6 V
     - binding
     - open: the gate's peak not to follow fast supply moves; a supply-step row under mismatch
     - none yet (the supply_ramp bench ramps from 0 V only)
   * - F29
     - supply ramp with EN high, or IREF removed: M8 drives mA into the filter, quad held off
     - major
     - open: every hold of the quad holds M8 off; VBP defined without NG; the IF-current row on both
     - supply_ramp bench (IF current not printed); none yet for IREF's removal
   * - F30
     - ss_hot: m2_margin read at mean levels; the instantaneous margin is lower
     - major
     - open: the least instantaneous margin over the window; VCAS raised, or the row pending
     - gain bench, row m2_margin
   * - F31
     - the short wake deck wakes more gently than the wake bench (EN before the LO, no RF)
     - binding
     - open: EN after the LO has run, RF on; the deck checked against the wake bench
     - gate_peak_mc and wake benches at ss_cold, 1.32 V (rows gate_peak_wake_mc, gate_peak_wake_1v32)
   * - F32
     - the shipped model table is stale; README's model figure is not the shipped table's
     - binding
     - open: row model_gain_match runs the shipped table model/params.svh
     - model bench (tools/model.py), rows model_gain_match and model_known_answers
   * - F33
     - ff_hot, supply droop and recovery: VBQ rises; pair overlap not measured
     - major
     - open: as F28; the overlap read in that case
     - none yet
   * - F34
     - wake: VBP slews from VDD down to M7's threshold
     - improvement
     - open: release VBP near M7's threshold
     - wake bench, row wake_time
   * - F35
     - power-up after a fast supply ramp given only as "a few hundred ns"
     - minor
     - open: the power-up time in the datasheet, worst corner, from a named run
     - supply_ramp bench (``make supply-ramp``)
   * - F36
     - none: a trade to try, not a fault (INP wiring against switch width)
     - improvement
     - none: less INP wiring for wider switches, NF against return loss
     - doc/records/input_sweep.csv (an estimate, not run)
   * - F37
     - M2C at the edge of triode at tt and in it at ff_hot
     - major
     - open: M2C's margin held to 50 mV with a row; a wider M2C
     - gain bench's m2c_margin_v (no row)

.. list-table:: review of the I/Q plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - tt: doubled Ron lowers the INP-to-GP transfer; NF over the stretch first proposed
     - major
     - open: cost stated; switch width from one S11 and NF sweep at ss_hot; stretch 15 dB
     - none yet
   * - Q2
     - ss_hot, 4 GHz: S11 over -8 dB with CRF's plate and a second quad's INP wiring
     - binding
     - open: plate in the I/Q top; quads mirrored about M1; at most 40 fF of added INP wiring
     - none yet
   * - Q3
     - slow silicon at 1.32 V, wake: half-width switches lift the gate to 1.6 V; far over with IREF absent
     - binding
     - open: CLO per channel; the gate-peak, IREF-absent and vbq_stability rows carried over
     - none yet
   * - Q4
     - CI of two configurations far over the 30-minute aim
     - minor
     - open: both configurations in 30 minutes; shared and short decks, AC where a row allows
     - none yet
