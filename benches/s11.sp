* fusmir s11: differential input return loss, 0.5 to 4.0 GHz, AC with the quad held in each LO phase
* a 100 ns transient (LO 2.4 GHz running, no RF) gives the running high and low levels of LOA and LOB over
* 80..100 ns, once LOA has recentred (as gate_peak.sp): the mean of the samples above, and below, the mean; the
* deck then forces xdut.loa/xdut.lob to them (phase A: LOA high, LOB low; phase B: the other way)
* figures: s11_max_db (worse phase), s11a_max_db, s11b_max_db, the forced levels, the held-phase current gain at
* 0.5 GHz into the IF load (hp_gain_a_db, hp_gain_b_db)
* writes: s11a_curve.txt, s11b_curve.txt (S11 of each phase, the datasheet's plot); s11a_y.txt, s11b_y.txt (the
* held phases' differential input admittance 1/Zd: frequency, real, imaginary; read by no tool: the model's fit
* takes the admittance while the quad switches, benches/model_node.sp)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.include benches/hold.inc
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob) v(RFP) v(RFN) v(rfp_s) v(rfn_s) i(vifp_meas) i(vifn_meas)
.control
tran 2p 100n 80n 5p
linearize v(xdut.loa) v(xdut.lob)
let a = v(xdut.loa)
let b = v(xdut.lob)
let ma = mean(a)
let mb = mean(b)
let ha = a gt ma
let hb = b gt mb
let hia = mean(a*ha)/mean(ha)
let loa = mean(a*(1-ha))/mean(1-ha)
let hib = mean(b*hb)/mean(hb)
let lob = mean(b*(1-hb))/mean(1-hb)
let hi = (hia + hib)/2
let lo = (loa + lob)/2
set hold_hi = $&hi
set hold_lo = $&lo
echo "hold_hi_v = $hold_hi"
echo "hold_lo_v = $hold_lo"
alter vca dc = 1
alter vrfp acmag = 0.5
alter vrfn acmag = 0.5
alter vrfn acphase = 180
* phase A
alter vfa dc = $hold_hi
alter vfb dc = $hold_lo
ac lin 36 0.5e9 4e9
let id = (v(rfp_s) - v(RFP))/50
let zd = (v(RFP) - v(RFN))/id
let s11 = (zd - 100)/(zd + 100)
let yd = 1/zd
wrdata s11a_y.txt yd
let s11db = db(s11)
let s11a_max_db = vecmax(s11db)
wrdata s11a_curve.txt s11db
set s11a = $&s11a_max_db
echo "s11a_max_db = $s11a"
let hp = (i(vifp_meas) - i(vifn_meas))/(2*id)
let hpa = db(hp[0])
echo "hp_gain_a_db = $&hpa"
* phase B
alter vfa dc = $hold_lo
alter vfb dc = $hold_hi
ac lin 36 0.5e9 4e9
let id = (v(rfp_s) - v(RFP))/50
let zd = (v(RFP) - v(RFN))/id
let s11 = (zd - 100)/(zd + 100)
let yd = 1/zd
wrdata s11b_y.txt yd
let s11db = db(s11)
let s11b_max_db = vecmax(s11db)
wrdata s11b_curve.txt s11db
echo "s11b_max_db = $&s11b_max_db"
let hp = (i(vifp_meas) - i(vifn_meas))/(2*id)
let hpb = db(hp[0])
echo "hp_gain_b_db = $&hpb"
let s11_max_db = s11b_max_db
if $s11a > s11b_max_db
  let s11_max_db = $s11a
end
echo "s11_max_db = $&s11_max_db"
.endc
.end
