# if_dc_diff, attempt 2: M2 at the length where its current does not follow its length

Row: the differential DC that mismatch pushes into the IF filter, LO 2.4 GHz running, worst of 20 fixed-seed samples
at tt, at most 0.2 mA.

Before (today's sizes, schematic core, `signoff sim signoff/fusmir.toml leak --corner tt --samples 20 --schematic`):
0.377 mA worst (sample 2), four of 20 over (0.208, 0.222, 0.249, 0.377 mA), sigma 0.092 mA.

The split of the spread by pair. Each sample's drawn lengths, thresholds and mobility factors were read back (the
same deck and seed, an operating point printing each device's l, delvto and factuo) and the 20 signed figures
(idcp - idcn) fitted against the pairs' differences: residual 0.005 mA rms against 0.152 mA. Per pair sigma (from the
fitted sensitivity and the kit's draw: 2 nm of length a device whatever its size, 3.9 mV um and 0.5 % um over the
root of the area) and share of the variance: M2's length 0.152 mA (80 %), M2's threshold 0.067 mA (15 %), M2's
mobility 0.014 mA (0.7 %), M8's length 0.034 mA (4 %), M8's threshold 0.005 mA, M2C about 0.01 mA (0.3 %), M1 and
M7 through the quad about 0.005 mA. An operating point with one device's length 2 nm longer or a 1 mV source at its
gate gave the same sensitivities within 10 % (M2: 0.057 mA a nm, 0.059 mA a mV; M8 0.013 mA a nm).

What the device sweep showed (one M2 beside an M1 diode at 2.5 mA, VDS 0.3 V): at L = 0.13 um a longer device
carries more current (+0.77 % a nm at tt), because the kit's threshold falls with length faster than 1/L raises it;
the two cancel near L = 0.24 um (tt) and 0.2 um (ss_hot): +0.13 %/nm at 0.2 um, -0.01 %/nm at 0.26 um. A longer M2
at the same W/L does not follow the rule of thumb: the length share vanishes well before L doubles.

What was changed (cells/fusmir_output.sch, a trial): M2 200u/0.13u to 157.5u/0.2u (35 fingers of 4.5u), the width
that keeps the DC mirror ratio at tt; M2C 200u to 300u, to lift M2's drain by the Vdsat that the longer M2 adds.
The gain deck's replica of M2 (for m2_margin_v) was one finger at L = 0.13 um; it was set to M2's finger.

Runs (schematic core, `signoff sim signoff/fusmir.toml gain --corner tt,ss_cold,ss_hot,ff_hot --schematic`),
before / after, tt, ss_cold, ss_hot, ff_hot:
- conversion gain 6.15 / 4.58, 6.05 / 5.07, 4.95 / 2.70, 5.99 / 3.75 dB: missed at ss_hot;
- m2_margin 0.107 / 0.098, 0.054 / -, 0.051 / 0.045, 0.099 / - V (the after figures at ss_cold and ff_hot were read
  through the old L = 0.13 um replica and are not given): missed at ss_hot;
- M2C's own margin 0.016 / -0.027, 0.101 / 0.034, 0.039 / 0.019, 0.016 / 0.009 V (M2C at the edge of triode at tt);
- if_dc 0.08 / 0.73, 0.63 / 0.60, 0.47 / 0.42, 0.49 / 0.26 mA: met.
The row itself was not run sampled: from the fitted sensitivities, the draws and the device sweep's sensitivities
of the new M2 (0.011 mA a nm, 0.049 mA a mV on an operating point), 0.146 mA worst (sample 2), none over.
Band spread and supply current were not run on this trial.

Why the gain fell: the gain is gm2/gm1, not the DC ratio. At L = 0.2 um M2's threshold is 70 mV below M1's, so at
M1's VG it runs at a larger overdrive and gives less gm per mA: at the same DC, gm2 is 0.80 of today at tt and 0.72
at ss_hot (device sweep: -1.9 and -2.9 dB; measured -1.6 and -2.3 dB). The DC ratio also moves more over temperature
(+16 % at ss_cold, -3 % at ss_hot against today's ratio), since the two lengths' thresholds drift apart.

What remains: M2's length share is removed; the gain it costs must be bought back in gm2, which at L = 0.2 um
takes about 1.2 to 1.4 times the DC, and that DC comes from M8 (supply current) and must stay within 1 mA of it at
every corner (if_dc). Attempt 3 buys part of it back.
