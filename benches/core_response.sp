* fusmir core held-phase current gain
* quad held in phase A at the running LO levels read over 80..100 ns (as s11.sp); RF driven differentially from
* the 50 ohm sources; IF pins at AC ground by 1 nF to the filter's common mode, so the output node's own pole
* (which only the IF sees in the mixer) is out of the way
* figures: current gain (IF current difference over RF input current) at 0.1, 0.5, 2.5 and 4 GHz; f1db_ghz,
* where it falls 1 dB below its 0.1 GHz value; loss4_db, gain at 0.5 GHz less gain at 4 GHz
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.include benches/hold.inc
vshp IFP shp 0
vshn IFN shn 0
cshp shp cm 1n
cshn shn cm 1n
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob) v(RFP) v(rfp_s) i(vshp) i(vshn)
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
alter vca dc = 1
alter vfa dc = $hold_hi
alter vfb dc = $hold_lo
alter vrfp acmag = 0.5
alter vrfn acmag = 0.5
alter vrfn acphase = 180
ac dec 50 0.1e9 10e9
let iin = (v(rfp_s) - v(RFP))/50
let ai = db((i(vshp) - i(vshn))/(2*iin))
meas ac ai0g1_db find ai at=0.1e9
meas ac ai0g5_db find ai at=0.5e9
meas ac ai2g5_db find ai at=2.5e9
meas ac ai4g0_db find ai at=4e9
let lim = ai0g1_db - 1
meas ac f1db when ai=lim fall=1
let f1db_ghz = f1db/1e9
let loss4_db = ai0g5_db - ai4g0_db
echo "f1db_ghz = $&f1db_ghz"
echo "loss4_db = $&loss4_db"
.endc
.end
