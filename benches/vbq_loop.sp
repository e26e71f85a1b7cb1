* fusmir VBQ amplifier: loop gain and phase margin (row vbq_stability)
* the loop (VBQ, RA, QN, M1, the mirror load, QG, MO, back to VBQ) is broken at VLP, the 0 V source in fusmir_bias
* between VBQ and RA, every load in place: MO, MS, CQ, the Miller branch CC + RZ, and the LO buffer's RB and gates
* stay on VBQ, RA + RB and MKC on QF
* Tian's method (Middlebrook's double injection): two AC runs at the whole mixer's operating point (EN high, LO
* static), 1 V in VLP (Tv = -v(VBQ)/v(QF)) and 1 A into VBQ (Ti = i into VBQ's side / i into RA's side);
* T = (Tv Ti - 1)/(Tv + Ti + 2), exact whatever the impedances either side of the break
* figures: phase_margin_deg (180 + phase of T where |T| first falls through 1), ugf_mhz (that frequency),
* dc_gain_db (|T| at 1 kHz), phase_dc_deg (T's phase there: near 0 for negative feedback)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0
.include netlist/fusmir.spice
.include benches/fixture.spice
iinj 0 xdut.vbq dc 0 ac 0
.options method=gear reltol=1e-4
.control
alter v.xdut.xbias.vlp acmag = 1
ac dec 50 1k 10g
alter v.xdut.xbias.vlp acmag = 0
alter iinj acmag = 1
ac dec 50 1k 10g
let tv = -ac1.v(xdut.vbq)/ac1.v(xdut.xbias.qf)
let iy = -ac2.i(v.xdut.xbias.vlp)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
* first fall of |T| through 1, interpolated in log frequency; where |T| stays under 1 at every frequency (the
* amplifier saturated at its ceiling, slow silicon at 1.08 V) the loop cannot ring: phase_margin_deg = 180, ugf 0
let f = frequency
let n = length(tdb)
let k = 0
let kx = -1
while k < n - 1
  if tdb[k] >= 0
    if tdb[k+1] < 0
      let kx = k
      break
    end
  end
  let k = k + 1
end
let phase_margin_deg = 180
let ugf_mhz = 0
if kx >= 0
  let a = tdb[kx]/(tdb[kx] - tdb[kx+1])
  let ugf = real(f[kx])*(real(f[kx+1])/real(f[kx]))^a
  let phu = tph[kx] + a*(tph[kx+1] - tph[kx])
  let phase_margin_deg = 180 + phu
  let ugf_mhz = ugf/1e6
end
let ph0 = tph[0]
let dc_gain_db = tdb[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "phase_dc_deg = $&ph0"
.endc
.end
