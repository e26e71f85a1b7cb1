# gate_peak_wake_mc, attempt 3: K's copy at four times the area, and K lowered

What was changed (cells/fusmir_bias.sch): the IREF diode MN0 and every copy on its gate NG (MNPM, MNBP, MK, MD1,
MT, MS, MSN) from L = 1 um to 2 um at twice the width (four times the area, every ratio held), so MK's copy of
IREF, which sets K = RA IREF/2 and was the largest share of VBQ's sigma (14.8 mV of 17.7), matches MN0 twice as
well; RA and RB both 4.5 % shorter (31.5 and 63 um), which lowers K, and VBQ with it, by about 18 mV at every
corner with k = RA/RB held at 0.5.

Tried and dropped on the way: the amplifier's tail at three times its current (MT, 75 uA) halved VBQ's supply
lag while the supply ramps, but VBQ overshot its settled value by 80 mV at every wake (vbq bench, ss_cold at
1.32 V, against 4 mV at 25 uA).

Side effect: with the NG copies at 2 um the VBP copy (MNBP against MN0) carries a little more current, M7 and M8
with it (supply current at tt 24.93 -> 25.15 mA on a gain run), and M2's margin at ss_hot fell from 51 to 48 mV;
MVU1/MVU2 (0.42 -> 0.40 um) and MVT1/MVT2 (0.2 -> 0.18 um) lift VCS to restore it (m2_margin 50.3 mV at ss_hot,
m2_margin_ss_bcs 53.4 mV, gain runs on this commit's schematic bias and extracted core).

Runs (`signoff sim signoff/fusmir.toml gate_peak_mc --corner ss_cold --at vdd=1.32 --samples 20`): with the
changes above, nominal 1.556 V, sigma 12.0 mV, mean plus three sigma 1.594 V (a run on the bias before those changes); with the
supply-ramp changes of the same work on top (a wider TG from IREF to NG, an anti-saturation clamp MCL on the
amplifier's output, both idle in steady operation at 1.32 V), nominal 1.553 V, samples 1.534 to 1.586 V, sigma
12.5 mV, mean plus three sigma 1.5945 V: met, by 5.5 mV.
