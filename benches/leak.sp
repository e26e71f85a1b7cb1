* fusmir LO-to-IF leakage under mismatch (signoff's fixed-seed samples): LO at flo, no RF
* lo_if_db (tools/post.py leak, flo from leak_lo.txt): the IF differential tone at flo over 100..150 ns, as power
* into the 100 ohm load, over the LO's available power (fundamental of the 0.8 V p-p open-circuit square per side,
* 4/pi x 0.4 V, 100 ohm differential)
* flo = 0.4 GHz: the LO band's low end, its worst frequency for this leakage (CIF attenuates least there; make
* leak-sweep records each LO frequency)
* if_dc_diff_ma (project row if_dc_diff): the differential DC that mismatch pushes into the filter, the mean over
* 100..150 ns of I(IFP) - I(IFN) from the filter's common mode (M1/M2, M7/M8 and M2C pairs; the quad commutates
* M1's and M7's share to the LO frequency, so M2's and M8's pairs set most of it)
* flo is set here alone and must be a multiple of 20 MHz, so that 100..150 ns holds whole LO periods for the tone
* and the DC mean (post.py refuses any other); `--at flo=...` overrides it (make leak-sweep)
.param flo=0.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.csparam flo={flo}
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN) i(vifp_meas) i(vifn_meas)
.control
tran 2p 150n 0 5p
meas tran idcp avg i(vifp_meas) from=100n to=150n
meas tran idcn avg i(vifn_meas) from=100n to=150n
let if_dc_diff_ma = abs(idcp - idcn)*1e3
echo "if_dc_diff_ma = $&if_dc_diff_ma"
echo "flo_hz = $&flo"
echo "flo_hz = $&flo" > leak_lo.txt
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata leak_if.txt vif
.endc
.end
