# noise_figure, attempt 3: the gate swing (CLO) against the gate peak

Row: noise_figure (stretch), as attempt 1. Before: 15.41 dB at tt on the extracted core with 20u/0.2u switches and
CLO at 16.3 um.

What was changed: CLO's side (cells/fusmir_lobuf.sch, CLOA and CLOB, cap_cmim), 14.5 to 18 um. A larger CLO
divides less of INV2's swing away against the switch gates, so the gate rises higher above VG and Ron falls; it
lifts the gate's peak by the same amount, and the peak under mismatch at wake (gate_peak_wake_mc: mean plus three
sigma of 20 fixed-seed samples, slow silicon at -40 C and 1.32 V, at most 1.6 V) is the binding row on that side.

Runs (extracted core; signoff sim signoff/fusmir.toml noise --corner tt, gate_peak and wake --corner ss_cold
--at vdd=1.32, gate_peak_mc --corner ss_cold --at vdd=1.32 --samples 20):

| CLO side (um) | NF tt (dB) | gate peak, steady (V) | gate peak at wake, no mismatch (V) | gate_peak_wake_mc (V) |
|---|---|---|---|---|
| 14.5 | 16.01 | not run | 1.534 | 1.577 |
| 15.0 | 15.83 | not run | 1.543 | 1.585 |
| 16.3 | 15.41 | 1.540 | 1.562 | 1.605 (missed) |
| 18.0 | 15.01 | 1.559 | not run | not run |

The peaks at wake are the short mismatch deck's own nominal run (gate_peak_mc); the 18 um point's mismatch figure
is not run, the steady peak's rise over 16.3 um puts it past 1.6 V.

What it showed: about 0.25 dB of noise figure per um of CLO's side against about 11 to 15 mV of wake peak; the mismatch
row leaves room for 15 um, and the 0.4 dB that 18 um would win costs about 45 mV the row does not have. CLO 15 um
is kept. With attempts 1 and 2, the row is out of reach in this topology: the on switch's noise goes as about
4 Ron / Rs, the 1.6 V gate limit caps the overdrive, and the return-loss row caps the width; 12 dB would need Ron
near 30 ohm. Left to weigh: a voltage gain ahead of the quad, which the current-mode architecture is built
without (architecture, section 1, signal path).
