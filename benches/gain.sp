* fusmir gain: 2.5 GHz RF, 2.4 GHz LO, 100 MHz IF, -30 dBm, 100 ohm source and load
* pcg_db: P(IF into 100 ohm) over available RF power; tools/post.py gain, single-bin DFT of gain_if.txt over 100 ns
* of whole periods
* vg_v, m7_margin_v: VG; M7's VSD - Vdsat, from a replica of M7 at the same VBP and VSD
* rout_ohm: output node resistance per side at 100 MHz, differential
* if_dc_ma: the larger DC through either IF pin between the mixer and the filter's common mode, either way, over
* the gain window (the loads are meant to supply M2's DC, the filter only the imbalance)
* underlap_pct: share of the 2.4 GHz LO period, over the gain window, in which LOA and LOB both stand below VG + Vth
* of a switch: neither pair conducts, M2's gates hold their charge and the mixer partly samples (gate_peak.sp: the
* same at 3.9 GHz)
* vcas_v, m2_margin_v, m2c_margin_v: VCAS's mean over the gain window; the worse side's VDS - Vdsat of M2 and of
* its cascode M2C, from one-finger replicas held at the mean levels of that side's gate, drain and source there
.param flo=2.4e9 frf=2.5e9 vrf=14.142e-3 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
* replica of M7 (not part of the IP; M7's size in fusmir_input): M7's Vdsat at the circuit's own VBP and VG
e7g g7 0 xdut.vbp 0 1
e7d d7 0 xdut.inp 0 1
e7s s7 0 VDD 0 1
xm7rep d7 g7 s7 s7 sg13_lv_pmos w=260u l=0.5u ng=26
* replica of a quad switch (not part of the IP; the quad's size): its threshold, source at VG, gate at 1 V
vrg rg 0 dc 1
ers rs 0 xdut.inp 0 1
xswrep rs rg rs 0 sg13_lv_nmos w=20u l=0.2u ng=4
* replicas of M2 and M2C (not part of the IP): one 5 um finger of each, as drawn, on sources at 0 V until the
* transient has run, then each at the mean over the gain window of its own side's gate, drain and source; an op
* reads the kit's vdss
* M2's drain (M2C's source): xout_xp / xout_xn in the extracted core, xout.xp / xout.xn in the schematic; each name
* is tied to ground through 1 Tohm, so the absent one reads 0 V and the sum of the two is the drain in either view
rxpe xdut.xcore.xout_xp 0 1e12
rxps xdut.xcore.xout.xp 0 1e12
rxne xdut.xcore.xout_xn 0 1e12
rxns xdut.xcore.xout.xn 0 1e12
v2pg r2pg 0 dc 0
v2pd r2pd 0 dc 0
v2ng r2ng 0 dc 0
v2nd r2nd 0 dc 0
vcpg rcpg 0 dc 0
vcpd rcpd 0 dc 0
vcng rcng 0 dc 0
vcnd rcnd 0 dc 0
xm2prep r2pd r2pg 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xm2nrep r2nd r2ng 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xmcprep rcpd rcpg r2pd 0 sg13_lv_nmos w=5u l=0.13u ng=1
xmcnrep rcnd rcng r2nd 0 sg13_lv_nmos w=5u l=0.13u ng=1
* output resistance probe, differential as the IF signal: 1 A AC into IFP and out of IFN, in the ac analysis only
iprobe 0 IFP dc 0 ac 0
iprobn IFN 0 dc 0 ac 0
.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(xdut.inp) v(VDD) @n.xm7rep.nsg13_lv_pmos[vdss] @n.xswrep.nsg13_lv_nmos[vth] i(vifp_meas) i(vifn_meas)
+ v(xdut.loa) v(xdut.lob) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.vcas)
+ v(xdut.xcore.xout_xp) v(xdut.xcore.xout.xp) v(xdut.xcore.xout_xn) v(xdut.xcore.xout.xn)
+ @n.xm2prep.nsg13_lv_nmos[vdss] @n.xm2nrep.nsg13_lv_nmos[vdss] @n.xmcprep.nsg13_lv_nmos[vdss]
+ @n.xmcnrep.nsg13_lv_nmos[vdss]
.control
op
let vg_v = v(xdut.inp)
let vsd = v(VDD) - v(xdut.inp)
let m7_margin_v = vsd - @n.xm7rep.nsg13_lv_pmos[vdss]
echo "vg_v = $&vg_v"
echo "m7_margin_v = $&m7_margin_v"
let vth_sw = @n.xswrep.nsg13_lv_nmos[vth]
set vthsw = $&vth_sw
alter iprobe acmag=1
alter iprobn acmag=1
ac lin 1 100e6 100e6
let zp = mag(v(IFP) - v(IFN))/2
let rout_ohm = 1/(1/zp - 1/50)
echo "rout_ohm = $&rout_ohm"
alter iprobe acmag=0
alter iprobn acmag=0
tran 2p 200n 0 5p
meas tran idcp avg i(vifp_meas) from=100n to=200n
meas tran idcn avg i(vifn_meas) from=100n to=200n
let if_dc_ma = max(abs(idcp), abs(idcn))*1e3
echo "if_dc_ma = $&if_dc_ma"
let xdp = v(xdut.xcore.xout_xp) + v(xdut.xcore.xout.xp)
let xdn = v(xdut.xcore.xout_xn) + v(xdut.xcore.xout.xn)
meas tran gpm avg v(xdut.xcore.gp) from=100n to=200n
meas tran gnm avg v(xdut.xcore.gn) from=100n to=200n
meas tran xpm avg xdp from=100n to=200n
meas tran xnm avg xdn from=100n to=200n
meas tran ifpm avg v(IFP) from=100n to=200n
meas tran ifnm avg v(IFN) from=100n to=200n
meas tran vcasm avg v(xdut.vcas) from=100n to=200n
if xpm < 0.02 or xnm < 0.02
  echo "error: M2's drain not found (xout_xp / xout.xp)"
  quit 1
end
let vcas_v = vcasm
echo "vcas_v = $&vcas_v"
set xpd = $&xpm
set xnd = $&xnm
set ifpv = $&ifpm
set ifnv = $&ifnm
set gpv = $&gpm
set gnv = $&gnm
set vcv = $&vcasm
linearize v(IFP) v(IFN) v(xdut.loa) v(xdut.lob) v(xdut.inp)
let tt = time
let win = (tt ge 100e-9)
let von = v(xdut.inp) + $vthsw
let none = (v(xdut.loa) lt von) * (v(xdut.lob) lt von)
let underlap_pct = 100*mean(none*win)/mean(win)
echo "underlap_pct = $&underlap_pct"
let vif = v(IFP) - v(IFN)
wrdata gain_if.txt vif
alter v2pg dc = $gpv
alter v2pd dc = $xpd
alter v2ng dc = $gnv
alter v2nd dc = $xnd
alter vcpg dc = $vcv
alter vcpd dc = $ifpv
alter vcng dc = $vcv
alter vcnd dc = $ifnv
op
let m2p = $xpd - @n.xm2prep.nsg13_lv_nmos[vdss]
let m2n = $xnd - @n.xm2nrep.nsg13_lv_nmos[vdss]
let mcp = $ifpv - $xpd - @n.xmcprep.nsg13_lv_nmos[vdss]
let mcn = $ifnv - $xnd - @n.xmcnrep.nsg13_lv_nmos[vdss]
let m2_margin_v = m2p
if m2n < m2p
  let m2_margin_v = m2n
end
let m2c_margin_v = mcp
if mcn < mcp
  let m2c_margin_v = mcn
end
echo "m2_margin_v = $&m2_margin_v"
echo "m2c_margin_v = $&m2c_margin_v"
.endc
.end
