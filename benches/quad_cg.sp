* fusmir quad switches' gate capacitance in the held phase (input-node sweep, outside CI)
* why: the LO buffer's gate swing is the divider of CLO against what hangs on LOA/LOB, so the switch width moves
* the gate peak; this deck gives the switches' share
* a 100 ns transient (LO 2.4 GHz, no RF) gives the running high and low levels of LOA and LOB over 80..100 ns, as
* s11.sp; the deck forces phase A (LOA high, LOB low) and reads the kit's capacitances of one on switch (MSA1) and
* one off switch (MSB1) there: the intrinsic cgg plus both gate overlaps
* names are the schematic's: run with --schematic
* figures: cg_on_ff, cg_off_ff (one switch), cg_net_on_ff, cg_net_off_ff (the two switches on one LO net)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.include benches/hold.inc
.options method=gear reltol=1e-4
.save v(xdut.loa) v(xdut.lob)
.control
tran 2p 100n 80n 5p
linearize v(xdut.loa) v(xdut.lob)
let a = v(xdut.loa)
let b = v(xdut.lob)
let ha = a gt mean(a)
let hb = b gt mean(b)
let hi = (mean(a*ha)/mean(ha) + mean(b*hb)/mean(hb))/2
let lo = (mean(a*(1-ha))/mean(1-ha) + mean(b*(1-hb))/mean(1-hb))/2
set hold_hi = $&hi
set hold_lo = $&lo
echo "hold_hi_v = $hold_hi"
echo "hold_lo_v = $hold_lo"
alter vca dc = 1
alter vfa dc = $hold_hi
alter vfb dc = $hold_lo
op
let con = @n.xdut.xcore.xq.xmsa1.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xq.xmsa1.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xq.xmsa1.nsg13_lv_nmos[cgdol]
let coff = @n.xdut.xcore.xq.xmsb1.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xq.xmsb1.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xq.xmsb1.nsg13_lv_nmos[cgdol]
let cg_on_ff = con*1e15
let cg_off_ff = coff*1e15
let cg_net_on_ff = 2*cg_on_ff
let cg_net_off_ff = 2*cg_off_ff
echo "cg_on_ff = $&cg_on_ff"
echo "cg_off_ff = $&cg_off_ff"
echo "cg_net_on_ff = $&cg_net_on_ff"
echo "cg_net_off_ff = $&cg_net_off_ff"
.endc
.end
