* fusmir power-down current: EN low, LO static (LOP and LON at VDD/2), RF source present, 300 ns transient
* mean over the last 50 ns (a failed operating point silently becomes a transient one, so no .op is trusted);
* DC fed into IFP/IFN by the filter counts, as in idd.sp
* each block's share: a copy of that block alone, inputs at their power-down levels (ENB = VDD, VBP = VDD,
* VCAS = VBQ = LOA = LOB = PRE = EN = ENDLY = 0), on its own supply
* figures: ipd_ua (the whole mixer); ipd_core_ua, ipd_lobuf_ua, ipd_bias_ua, ipd_ctrl_ua
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=1 loamp=0
.include netlist/fusmir.spice
.include benches/fixture.spice
* block copies in the power-down state
vsc sc 0 {vdd}
vsl sl 0 {vdd}
vsb sb 0 {vdd}
vst st 0 {vdd}
vhi hi 0 {vdd}
vmid mid 0 {vdd/2}
rcp cifp mid 50
rcn cifn mid 50
xc_core sc 0 cinp cinn cifp cifn 0 0 hi 0 hi fusmir_core
rlp mid clop 50
rln mid clon 50
xc_lobuf sl 0 clop clon cloa clob 0 hi 0 fusmir_lobuf
iiref2 0 ciref {iref}
xc_bias sb 0 ciref hi cvbp cvcas cvbq cendly fusmir_bias
xc_ctrl st 0 0 0 cenb cpre fusmir_ctrl
.options method=gear reltol=1e-4
.save i(vdd_meas) i(vifp_meas) i(vifn_meas) i(vsc) i(vsl) i(vsb) i(vst) i(rcp) i(rcn)
.control
tran 100p 300n 0 1n
meas tran ivdd avg i(vdd_meas) from=250n to=300n
meas tran iifp avg i(vifp_meas) from=250n to=300n
meas tran iifn avg i(vifn_meas) from=250n to=300n
meas tran icore avg i(vsc) from=250n to=300n
meas tran ilo avg i(vsl) from=250n to=300n
meas tran ibias avg i(vsb) from=250n to=300n
meas tran ictrl avg i(vst) from=250n to=300n
let iif = iifp + iifn
let ipd_ua = (ivdd + iif*(iif gt 0))*1e6
let ipd_vdd_ua = ivdd*1e6
let ipd_if_in_ua = iif*1e6
let ipd_core_ua = -icore*1e6
let ipd_lobuf_ua = -ilo*1e6
let ipd_bias_ua = -ibias*1e6
let ipd_ctrl_ua = -ictrl*1e6
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_if_in_ua = $&ipd_if_in_ua"
echo "ipd_core_ua = $&ipd_core_ua"
echo "ipd_lobuf_ua = $&ipd_lobuf_ua"
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "ipd_ctrl_ua = $&ipd_ctrl_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
