# if_dc_diff, attempt 3: M2 at L = 0.2 um sized for gm, M8 for the DC, M2C for M2's margin

Row: the differential DC that mismatch pushes into the IF filter, LO 2.4 GHz running, worst of 20 fixed-seed samples
at tt, at most 0.2 mA. Before (today's sizes, schematic core): 0.377 mA worst, four of 20 over (attempt 2 gives the
split: M2's length 80 % of the variance, M2's threshold 15 %, M8's length 4 %).

What was changed (cells/fusmir_output.sch): M2 200u/0.13u to 170u/0.2u (34 fingers of 5u): L = 0.2 um, where the
kit's falling threshold cancels the length's own effect on the current, so the pair's 2 nm length draw hardly moves
it; the width 1.08 times the one that keeps today's DC ratio at tt, to win back part of the gm that the lower
threshold costs (attempt 2). M8 860u to 970u (97 fingers of 10u, 3.7 x M7), to supply M2's larger DC: the DC ratio
at L = 0.2 um rises on cold silicon and falls on hot, and M8 is centred between them. M2C 200u to 400u (80 fingers of
5u): half its replica's density, so its lower VGS lifts M2's drain by the Vdsat that M2's L adds. The gain deck's
M2 replica (m2_margin_v) is one finger of the new M2 (5u/0.2u).

Runs, schematic core (`signoff sim signoff/fusmir.toml BENCH --schematic`), before / after:
- if_dc_diff (leak, tt, 20 samples): 0.377 / 0.154 mA worst (sample 7), none of 20 over; sigma 0.092 / 0.044 mA.
  The leakage row on the same runs: -43.6 / -44.9 dB.
- conversion gain (gain), tt, ss_cold, ss_hot, ff_hot: 6.15 / 5.42, 6.05 / 5.98, 4.95 / 3.58, 5.99 / 4.59 dB (met;
  1.4 dB lost at the hot corners, where gm per mA falls most).
- m2_margin: 0.107 / 0.113, 0.054 / 0.054, 0.051 / 0.061, 0.099 / 0.123 V (met; ss_cold now the least).
- M2C's own margin (no row): 0.016 / -0.030, 0.101 / 0.030, 0.039 / 0.019, 0.016 / 0.008 V: M2C at the edge of
  triode at tt, where VCAS sits highest; the output resistance there 290 / 260 ohm.
- if_dc: 0.08 / 0.66, 0.63 / 0.57, 0.47 / 0.59, 0.49 / 0.11 mA (met; the sign at ss_hot is out of the pin).
A first cut with M8 at 920u read if_dc 1.11 mA at tt and 1.00 mA at ss_cold (M8 too small for M2's DC there).
- the crossing (gain_ss_bcs, ss silicon with bcs passives): m2_margin 0.054 V before (README, extracted) / 0.054 V,
  conversion gain 6.29 dB (README, extracted) / 6.28 dB (met).
- supply current (idd, tt, the worst of LO 0.4, 2.4 and 3.9 GHz, VDD plus the current drawn from the filter):
  24.93 mA before (README, extracted) / 28.44 mA at LO 3.9 GHz (27.15 from VDD, 1.29 from the filter): missed by
  0.44 mA.
- band spread (band), ss_hot: 1.47 dB before (README, extracted) / 1.72 dB (met): 2.39 / 3.58 / 4.11 dB at 0.5 /
  2.5 / 4.0 GHz; the gain at 0.5 GHz falls under 3 dB there (no row holds it). The other corners: see the report.

What remains: the row is met and M2's length no longer sets it; the figure is now M2's threshold, M8's length and
M2C (in triode at tt its mismatch reaches the output). The cost is M2's DC: at L = 0.2 um each mS of gm2 takes
about 1.3 times the current it takes at 0.13 um, and the supply row counts that current whether M8 or the filter
gives it. The sizes are not kept (the schematic stays at today's sizes); a size that meets both rows needs about
0.5 mA less DC at tt, which costs about 0.3 dB more of the ss_hot gain (3.3 dB against 3), or current found
elsewhere in the supply budget, or M1 at the same length as M2 (its gm per mA then matches M2's, the DC ratio
tracks over temperature again, and C1 grows: design review R5).
