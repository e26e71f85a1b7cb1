* fusmir VBQ diagnostic: bias block in the whole mixer, LO static, EN rises at 50 ns, run to 400 ns
* vbq_v: VBQ settled, mean over 350..400 ns; vbq_max_v: its highest value from EN on; vbq_over_mv: their difference
* vbq_settle_ns: from EN to the last time VBQ is more than 10 mV from vbq_v
* k_v: VBQ + 0.40 VDD, the intercept K of VBQ = K - 0.40 VDD where VBQ is below its ceiling
* vbq_pd_v: VBQ at 45 ns, power-down
* ibias_ua: the bias block's supply current, settled (a copy of the block, enabled, on its own supply)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=50n loamp=0
.include netlist/fusmir.spice
.include benches/fixture.spice
* a second copy of the bias block, enabled, on its own supply, for its current
vsb sb 0 {vdd}
iiref2 0 ciref {iref}
xc_bias sb 0 ciref 0 cvbp cvcas cvbq cendly fusmir_bias
.options method=gear reltol=1e-4
.save v(xdut.vbq) v(xdut.pre) i(vsb) v(VDD)
.control
tran 0.1n 400n 0 0.2n
meas tran vbq_v avg v(xdut.vbq) from=350n to=400n
meas tran vbq_max_v max v(xdut.vbq) from=50n to=400n
meas tran vbq_pd_v find v(xdut.vbq) at=45n
meas tran ib avg i(vsb) from=350n to=400n
meas tran vd avg v(VDD) from=350n to=400n
let vbq_over_mv = (vbq_max_v - vbq_v)*1e3
let k_v = vbq_v + 0.40*vd
let ibias_ua = -ib*1e6
set vq = $&vbq_v
echo "vbq_v = $&vbq_v"
echo "vbq_max_v = $&vbq_max_v"
echo "vbq_over_mv = $&vbq_over_mv"
echo "vbq_pd_v = $&vbq_pd_v"
echo "k_v = $&k_v"
echo "ibias_ua = $&ibias_ua"
linearize v(xdut.vbq)
let far = abs(v(xdut.vbq) - $vq) gt 0.01
let n = length(far) - 1
let i = n
while i > 0
  if far[i] > 0.5
    break
  end
  let i = i - 1
end
let vbq_settle_ns = (time[i] - 50e-9)*1e9
echo "vbq_settle_ns = $&vbq_settle_ns"
.endc
.end
