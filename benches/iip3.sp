* fusmir iip3: two tones at 2.50 and 2.51 GHz, LO 2.4 GHz, each -20 dBm available
* IF tones at 100 and 110 MHz, IM3 at 90 and 120 MHz: a 100 ns window holds whole periods of all of them
* figures (tools/post.py iip3): pin_dbm, im3_dbc, iip3_dbm = Pin + (P1 - P3)/2
.param flo=2.4e9 frf=2.5e9 vrf=44.721e-3 frf2=2.51e9 vrf2=44.721e-3 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN)
.control
tran 2p 200n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata iip3_if.txt vif
.endc
.end
