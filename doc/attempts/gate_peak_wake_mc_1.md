# gate_peak_wake_mc, attempt 1: the bias block's devices sized for VBQ's mismatch

Row: the gate's peak at wake on slow silicon at -40 C and 1.32 V under mismatch, mean plus three sigma of 20
fixed-seed samples, at most 1.6 V (design review F14).

What was changed (cells/fusmir_bias.sch): the IREF diode MN0 and every copy on its gate NG (MNPM, MNBP, MK, MD1,
MT, MS, MSN) from L = 0.5 um to 1 um at twice the width, so every ratio holds and MK's copy of IREF (which sets
K = RA IREF/2) matches MN0 better; the replica of the input diodes as four separate instances (MRG, MRG2 to
MRG4) at four times the current (MPR 80u); the amplifier's input pair from 4u/1u to 8u/1u.

Runs: a sampled deck of VBQ alone (30 samples, ss_cold at 1.32 V) read VBQ's sigma 34.5 mV before, 23.8 mV with
the NG copies at 1 um and 17.7 mV with the replicas and the pair as well. Split by source after the change: K's
copy through RA 14.8 mV, the replica 5.6 mV, the amplifier's offset 2.4 mV. The bias block's current rose from
0.37 to 0.43 mA to 0.48 to 0.59 mA over the corners.

The row on the whole mixer with the EN-edge sequencing in place (`signoff sim signoff/fusmir.toml gate_peak_mc
--corner ss_cold --at vdd=1.32 --samples 20`): nominal 1.574 V, samples 1.543 to 1.624 V, sigma 18.8 mV, mean
plus three sigma 1.632 V: missed by 32 mV.
