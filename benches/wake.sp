* fusmir wake: EN rises at 50 ns, LO (2.4 GHz) and RF (2.5 GHz, -30 dBm) running; run to 550 ns
* t_wake_ns (tools/post.py wake): IF gain in 10 ns windows (1 IF, 24 LO, 25 RF periods); final = mean of the last
* 100 ns; from EN to the end of the last window more than 1 dB from final
* also: v(GP) and VG when PRE falls (the end of precharge), PRE's length, the window and the final drift, and the
* highest LOA/LOB value from EN on (the gate's transient peak at wake)
.param flo=2.4e9 frf=2.5e9 vrf=14.142e-3 frf2=1e9 vrf2=0 ten=50n loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(xdut.pre) v(xdut.xcore.gp) v(xdut.inp) v(EN) v(xdut.loa) v(xdut.lob)
.control
tran 2p 550n 0 5p
meas tran tpre_s when v(xdut.pre)=0.5 fall=1
meas tran vgp_pre_v find v(xdut.xcore.gp) at=tpre_s
meas tran vg_pre_v find v(xdut.inp) at=tpre_s
meas tran pka max v(xdut.loa) from=50n to=550n
meas tran pkb max v(xdut.lob) from=50n to=550n
let wake_gate_peak_v = max(pka, pkb)
echo "wake_gate_peak_v = $&wake_gate_peak_v"
let pre_ns = (tpre_s - 50e-9)*1e9
echo "pre_end_ns = $&pre_ns"
echo "gp_at_pre_end_v = $&vgp_pre_v"
echo "vg_at_pre_end_v = $&vg_pre_v"
linearize v(IFP) v(IFN)
let vif = v(IFP) - v(IFN)
wrdata wake_if.txt vif
.endc
.end
