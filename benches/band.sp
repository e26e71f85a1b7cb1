* fusmir band: 0.5, 2.5 and 4.0 GHz RF (LO 0.4, 2.4, 3.9 GHz), 100 MHz IF, -30 dBm
* figures (tools/post.py band): g0g5_db, g2g5_db, g4g0_db, spread_db (largest less smallest)
.param flo=0.4e9 frf=0.5e9 vrf=14.142e-3 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN)
.control
tran 2p 200n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata band_05.txt vif
destroy all
alterparam flo=2.4e9
alterparam frf=2.5e9
reset
tran 2p 200n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata band_25.txt vif
destroy all
alterparam flo=3.9e9
alterparam frf=4.0e9
reset
tran 2p 200n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata band_40.txt vif
.endc
.end
