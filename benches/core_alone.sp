* fusmir_core alone: held-phase current gain of the drawn core, no other block
* bias from bench devices: VBP from a PMOS diode of M7's length (7.8u/0.5u, 1/33.3 of M7) fed 1.5 x IREF = 75 uA,
* M7 about 2.5 mA, as the bias block gives; VCAS at VG + 0.33 V, VG from the operating point; ENB low
* quad held in phase A: LOA at 1.35 V (the gate's running high level), LOB at 0.5 V (off)
* RF: differential current into INP/INN from 50 ohm per side through 1 uF; IF pins at VDD/2 (AC ground) through
* 0 V sources that measure their currents
* figures: current gain (IF differential current over RF differential current) at 0.1, 0.5, 2.5 and 4 GHz;
* f1db_ghz, where it falls 1 dB below its 0.1 GHz value
vdd VDD 0 {vdd}
xdut VDD 0 INP INN IFP IFN LOA LOB VBP VCAS ENB fusmir_core
XMB VBP VBP VDD VDD sg13_lv_pmos w=7.8u l=0.5u ng=1 m=1
ibp VBP 0 {1.5*iref}
vcas VCAS 0 1.0
venb ENB 0 0
vloa LOA 0 1.35
vlob LOB 0 0.5
vrfp rfp_s 0 dc 0 ac 0.5
vrfn rfn_s 0 dc 0 ac 0.5 180
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
crfp rfp INP 1u
crfn rfn INN 1u
vcm cm 0 {vdd/2}
vshp cm IFP 0
vshn cm IFN 0
.save v(INP) v(INN) v(rfp) v(rfp_s) i(vshp) i(vshn)
.control
op
let vg = (v(INP) + v(INN))/2
let vc = vg + 0.33
alter vcas dc = $&vc
echo "vg_v = $&vg"
echo "vcas_v = $&vc"
ac dec 50 0.05e9 20e9
let iin = (v(rfp_s) - v(rfp))/50
let ai = db((i(vshp) - i(vshn))/(2*iin))
meas ac ai0g1_db find ai at=0.1e9
meas ac ai0g5_db find ai at=0.5e9
meas ac ai2g5_db find ai at=2.5e9
meas ac ai4g0_db find ai at=4e9
let lim = ai0g1_db - 1
meas ac f1db when ai=lim fall=1
let f1db_ghz = f1db/1e9
echo "f1db_ghz = $&f1db_ghz"
.endc
.end
