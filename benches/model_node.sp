* fusmir model fit at one lo node (tools/model.py --fit): the lo at flo, the rf 100 MHz above it
* rout_ohm: output resistance per side at 100 MHz (the model's output pole), as gain.sp
* node_gain.txt: one tone at vrf (-30 dBm), with the pins' and the source's differential voltage in node_pin.txt
* and node_src.txt (the input admittance while the quad switches); node_iip3.txt: two tones 10 MHz apart at vtwo
* (-20 dBm) each, im3 at 90 and 120 MHz
* tools/model.py sets flo, frf, frf2 (and for the high-impedance check rsrc, vrf and vtwo) on a line after the
* fixture's include: the last .param wins
.param flo=0.4e9 frf={flo+100e6} vrf=14.142e-3 frf2={flo+110e6} vrf2=0 ten=-1 loamp=0.8 vtwo=44.721e-3
.include netlist/fusmir.spice
.include benches/fixture.spice
.csparam vtwo_c={vtwo}
iprobe 0 IFP dc 0 ac 0
iprobn IFN 0 dc 0 ac 0
.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFP) v(RFN) v(rfp_s) v(rfn_s)
.control
op
alter iprobe acmag=1
alter iprobn acmag=1
ac lin 1 100e6 100e6
let zp = mag(v(IFP) - v(IFN))/2
let rout_ohm = 1/(1/zp - 1/50)
echo "rout_ohm = $&rout_ohm"
alter iprobe acmag=0
alter iprobn acmag=0
tran 2p 200n 0 5p
linearize v(IFP) v(IFN) v(RFP) v(RFN) v(rfp_s) v(rfn_s)
let vif = v(IFP) - v(IFN)
wrdata node_gain.txt vif
let vpin = v(RFP) - v(RFN)
wrdata node_pin.txt vpin
let vsrc = v(rfp_s) - v(rfn_s)
wrdata node_src.txt vsrc
alterparam vrf=$&vtwo_c
alterparam vrf2=$&vtwo_c
destroy all
reset
tran 2p 200n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata node_iip3.txt vif
.endc
.end
