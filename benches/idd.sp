* fusmir supply current, LO buffer running: LO 0.4, 2.4 and 3.9 GHz, RF -30 dBm at LO + 100 MHz
* mean over whole LO periods after settling (20 ns from 80 ns); the DC that the filter feeds into IFP and IFN (when
* the output mirror sinks more than its loads supply) is drawn by the mixer too: idd = I(VDD) + max(0, I into
* IFP + IFN)
* figure: idd_ma, the highest of the three
.param flo=0.4e9 frf=0.5e9 vrf=14.142e-3 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save i(vdd_meas) i(vifp_meas) i(vifn_meas)
.control
alterparam flo = 0.4e9
alterparam frf = 0.4e9+100e6
reset
tran 2p 100n 0 5p
meas tran ivdd avg i(vdd_meas) from=80n to=100n
meas tran iifp avg i(vifp_meas) from=80n to=100n
meas tran iifn avg i(vifn_meas) from=80n to=100n
let vdd_ma = ivdd*1e3
let if_ma = (iifp + iifn)*1e3
let tot_ma = vdd_ma + if_ma*(if_ma gt 0)
echo "lo0g4_vdd_ma = $&vdd_ma"
echo "lo0g4_if_in_ma = $&if_ma"
echo "lo0g4_ma = $&tot_ma"
set lo0g4 = $&tot_ma
destroy all
alterparam flo = 2.4e9
alterparam frf = 2.4e9+100e6
reset
tran 2p 100n 0 5p
meas tran ivdd avg i(vdd_meas) from=80n to=100n
meas tran iifp avg i(vifp_meas) from=80n to=100n
meas tran iifn avg i(vifn_meas) from=80n to=100n
let vdd_ma = ivdd*1e3
let if_ma = (iifp + iifn)*1e3
let tot_ma = vdd_ma + if_ma*(if_ma gt 0)
echo "lo2g4_vdd_ma = $&vdd_ma"
echo "lo2g4_if_in_ma = $&if_ma"
echo "lo2g4_ma = $&tot_ma"
set lo2g4 = $&tot_ma
destroy all
alterparam flo = 3.9e9
alterparam frf = 3.9e9+100e6
reset
tran 2p 100n 0 5p
meas tran ivdd avg i(vdd_meas) from=80n to=100n
meas tran iifp avg i(vifp_meas) from=80n to=100n
meas tran iifn avg i(vifn_meas) from=80n to=100n
let vdd_ma = ivdd*1e3
let if_ma = (iifp + iifn)*1e3
let tot_ma = vdd_ma + if_ma*(if_ma gt 0)
echo "lo3g9_vdd_ma = $&vdd_ma"
echo "lo3g9_if_in_ma = $&if_ma"
echo "lo3g9_ma = $&tot_ma"
set lo3g9 = $&tot_ma
destroy all
let idd_ma = $lo0g4
if $lo2g4 > idd_ma
  let idd_ma = $lo2g4
end
if $lo3g9 > idd_ma
  let idd_ma = $lo3g9
end
echo "idd_ma = $&idd_ma"
.endc
.end
