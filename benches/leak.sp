* fusmir LO-to-IF leakage, untrimmed, under mismatch (signoff's fixed-seed samples), schematic: LO 2.4 GHz running,
* no RF; the IF differential tone at the LO frequency over 100..150 ns (120 LO periods), as power into the 100 ohm
* load, over the LO's available power (fundamental of the 0.8 V p-p open-circuit square per side, 4/pi x 0.4 V,
* 100 ohm differential). Figure (benches/post.py leak): lo_if_db.
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN)
.control
tran 2p 150n 0 5p
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata leak_if.txt vif
.endc
.end
