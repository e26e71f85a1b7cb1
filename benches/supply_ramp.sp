* fusmir supply ramp with EN tied to VDD (no row; make supply-ramp records it in doc/records/supply_ramp.csv)
* VDD rises linearly from 0 to {vdd} in tramp from 20 ns; IREF from the start (the reference has its own supply);
* LO at 3.9 GHz from 50 ohm, common mode at half the final supply; RF and IF pins terminated as the fixture's
* run to 700 ns after the ramp: a fast ramp holds the switches off for a few hundred ns after it (the bias block's
* supply-slew detector), and the wake that follows must be seen
* figures: ramp_peak_v (highest LOA/LOB value over the run), end_peak_v (LOA's peak over the last 50 ns:
* settled), vbq_max_v, vbq_end_v
.param flo=3.9e9 tramp=200e-9
.csparam tstop={20e-9 + tramp + 700e-9}
vsupply VDD 0 pwl(0 0 20n 0 {20e-9 + tramp} {vdd})
iiref 0 IREF {iref}
blop lop_s 0 v = {vdd/2} + 0.4*tanh({2.197/(2*pi*flo*30e-12)}*sin({2*pi*flo}*time))
blon lon_s 0 v = {vdd/2} - 0.4*tanh({2.197/(2*pi*flo*30e-12)}*sin({2*pi*flo}*time))
rlop lop_s LOP 50
rlon lon_s LON 50
rrfp RFP 0 50
rrfn RFN 0 50
vcm cm 0 {vdd/2}
rifp cm IFP 50
rifn cm IFN 50
.include netlist/fusmir.spice
xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD fusmir
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob) v(xdut.vbq)
.control
let tend0 = tstop - 50e-9
tran 2p $&tstop 0 5p
meas tran pka max v(xdut.loa)
meas tran pkb max v(xdut.lob)
meas tran end_peak_v max v(xdut.loa) from=$&tend0 to=$&tstop
meas tran vbq_end_v avg v(xdut.vbq) from=$&tend0 to=$&tstop
meas tran vbq_max_v max v(xdut.vbq)
let ramp_peak_v = max(pka, pkb)
echo "ramp_peak_v = $&ramp_peak_v"
.endc
.end
