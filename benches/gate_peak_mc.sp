* fusmir gate peak at wake, short deck for mismatch samples (row gate_peak_wake_mc)
* EN rises at 2 ns with the LO (2.4 GHz, as wake.sp) running, no RF; the run stops 133 ns after EN, past the
* precharge release and the LO buffer's settling, where the wake peak falls
* figures: wake_gate_peak_v (highest LOA/LOB value from EN on, as wake.sp), t_peak_ns (its time from EN)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=2n loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob)
.control
tran 2p 135n 0 20p
meas tran pka max v(xdut.loa) from=2n to=135n
meas tran pkb max v(xdut.lob) from=2n to=135n
let wake_gate_peak_v = max(pka, pkb)
let atpk = (v(xdut.loa) ge wake_gate_peak_v - 1e-6) + (v(xdut.lob) ge wake_gate_peak_v - 1e-6)
let t_peak_ns = (mean(time*atpk)/mean(atpk) - 2e-9)*1e9
echo "wake_gate_peak_v = $&wake_gate_peak_v"
echo "t_peak_ns = $&t_peak_ns"
.endc
.end
