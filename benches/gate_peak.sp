* fusmir LO gate drive: LO 0.4 and 3.9 GHz, over 80..100 ns once the coupling capacitors have settled
* peak_v: the highest LOA/LOB value of both runs (project row gate_peak, at most 1.6 V: every oxide touching these
* nets stays under the kit's 1.65 V); the transient peak at wake is wake.sp's
* trough_v: the lowest
* cross_vgs_v: LOA = LOB crossing less VG (below the switch threshold the pairs underlap, above it they overlap)
* ron_ohm: a replica of one quad switch, gate at the running high level, source at VG, 10 mV across it
* vth_sw_v: that replica's threshold, source at VG, bulk at VSS, gate at 1 V
* overlap_pct: share of a 3.9 GHz LO period in which LOA and LOB both stand above VG + vth_sw_v (both pairs conduct)
* underlap_pct: both below (neither pair conducts and M2's gates hold their charge, the keepers aside)
.param flo=0.4e9 frf=0.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
* quad switch replica (not part of the IP)
vrg rg 0 dc 1
ers rs 0 xdut.inp 0 1
vrd rd rs dc 10m
xswrep rd rg rs 0 sg13_lv_nmos w=20u l=0.2u ng=4
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob) v(xdut.inp) i(vrd) @n.xswrep.nsg13_lv_nmos[vth]
.control
tran 2p 100n 80n 5p
meas tran pk1 max v(xdut.loa)
meas tran pk2 max v(xdut.lob)
meas tran tr1 min v(xdut.loa)
meas tran tr2 min v(xdut.lob)
meas tran tx1 when v(xdut.loa)=v(xdut.lob) cross=2
meas tran vx1 find v(xdut.loa) at=tx1
meas tran vg1 avg v(xdut.inp)
set p1 = $&pk1
set p2 = $&pk2
set t1 = $&tr1
set t2 = $&tr2
set x1 = $&vx1
set g1 = $&vg1
linearize v(xdut.loa)
let a = v(xdut.loa)
let ha = a gt mean(a)
let hi1 = mean(a*ha)/mean(ha)
set h1 = $&hi1
destroy all
alterparam flo=3.9e9
alterparam frf=4.0e9
reset
tran 2p 100n 80n 5p
meas tran pk3 max v(xdut.loa)
meas tran pk4 max v(xdut.lob)
meas tran tr3 min v(xdut.loa)
meas tran tr4 min v(xdut.lob)
meas tran tx2 when v(xdut.loa)=v(xdut.lob) cross=2
meas tran vx2 find v(xdut.loa) at=tx2
meas tran vg2 avg v(xdut.inp)
meas tran vtsw avg @n.xswrep.nsg13_lv_nmos[vth]
set vt = $&vtsw
set x2 = $&vx2
set g2 = $&vg2
set q3 = $&pk3
set q4 = $&pk4
set r3 = $&tr3
set r4 = $&tr4
linearize v(xdut.loa) v(xdut.lob)
let a = v(xdut.loa)
let b = v(xdut.lob)
let both = (a gt ($g2 + $vt)) * (b gt ($g2 + $vt))
let overlap_pct = mean(both)*100
let none = (a lt ($g2 + $vt)) * (b lt ($g2 + $vt))
let underlap_pct = mean(none)*100
echo "vth_sw_v = $vt"
echo "overlap_pct = $&overlap_pct"
echo "underlap_pct = $&underlap_pct"
let peak_v = max(max($p1, $p2), max($q3, $q4))
let trough_v = min(min($t1, $t2), min($r3, $r4))
let cross_vgs_v = min($x1, $x2) - $g1
echo "peak_lo0g4_v = $p1"
echo "peak_lo3g9_v = $q3"
echo "cross_lo3g9_v = $x2"
echo "peak_v = $&peak_v"
echo "trough_v = $&trough_v"
echo "cross_vgs_v = $&cross_vgs_v"
alter vrg dc = $h1
op
let ron_ohm = 10e-3/abs(i(vrd))
echo "ron_ohm = $&ron_ohm"
.endc
.end
