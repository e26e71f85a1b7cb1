* fusmir noise: DSB noise figure at 2.5 GHz, an estimate from .noise with the quad held in phase A
* hold levels from a transient in this deck over 80..100 ns, as s11.sp
* the held-phase circuit is linear; its noise figure at 2.5 GHz against the 100 ohm differential source stands
* for the mixer's DSB figure (both sidebands fold to the IF alike), which the datasheet states
* inoise: output noise referred to the source vrfp (the two 50 ohm source resistors add equal noise by symmetry),
* holding the sources' own noise at the corner's temperature Tc
* nf_dsb_db (tools/post.py noise, Tc from SIGNOFF_TEMP):
* F = 1 + (inoise^2 - 4 k Tc x 100 ohm) / (4 k x 290 K x 100 ohm)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.include benches/hold.inc
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob) v(IFP) v(IFN) inoise_spectrum onoise_spectrum
.control
tran 2p 100n 80n 5p
linearize v(xdut.loa) v(xdut.lob)
let a = v(xdut.loa)
let b = v(xdut.lob)
let ha = a gt mean(a)
let hb = b gt mean(b)
let hi = (mean(a*ha)/mean(ha) + mean(b*hb)/mean(hb))/2
let lo = (mean(a*(1-ha))/mean(1-ha) + mean(b*(1-hb))/mean(1-hb))/2
set hold_hi = $&hi
set hold_lo = $&lo
echo "hold_hi_v = $hold_hi"
echo "hold_lo_v = $hold_lo"
alter vca dc = 1
alter vfa dc = $hold_hi
alter vfb dc = $hold_lo
noise v(IFP,IFN) vrfp lin 2 2.5e9 2.5e9
wrdata noise_in.txt inoise_spectrum
.endc
.end
