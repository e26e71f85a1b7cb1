* fusmir IF pin current at the EN edges: EN rises at 10 ns, falls at 250 ns; LO 2.4 GHz running, no RF
* each pin's current as its mean over one LO period (80 points of the linearized run; the LO ripple is the leakage
* rows' concern), against its settled value: while on, the mean over the 30 ns before EN falls; in power-down, the
* mean over the run's last 10 ns
* figures (mA): if_wake_ma from EN rising to EN falling, if_off_ma from EN falling to the end, if_edge_ma the
* larger; if_on_ifp_ma, if_on_ifn_ma, the settled values while on (negative: out of the pin into the filter)
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=10n loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.param toff=250n
.options method=gear reltol=1e-4
.save i(vifp_meas) i(vifn_meas)
.control
* the step is 1/(80 flo), so that 80 linearized points make one LO period; the times below are ten and toff
tran 5.2083333p 280n 0 10p
linearize i(vifp_meas) i(vifn_meas)
let n = 80
let wake = 0
let off = 0
foreach pin ifp ifn
  let x = i(v{$pin}_meas)
  let len = length(x)
  let cs = avg(x) * (vector(len) + 1)
  let ma = (cs[n,len-1] - cs[0,len-1-n]) / n
  let tm = time[n,len-1]
  let won = (tm ge 220n) and (tm lt 250n)
  let ion = mean(ma * won) / mean(won)
  let wpd = tm ge 270n
  let ipd = mean(ma * wpd) / mean(wpd)
  let wake = max(wake, vecmax(abs(ma - ion) * ((tm ge 10n) and (tm lt 250n))))
  let off = max(off, vecmax(abs(ma - ipd) * (tm ge 250n)))
  let ion_ma = ion * 1e3
  echo "if_on_{$pin}_ma = $&ion_ma"
end
let if_wake_ma = wake * 1e3
let if_off_ma = off * 1e3
let if_edge_ma = max(if_wake_ma, if_off_ma)
echo "if_wake_ma = $&if_wake_ma"
echo "if_off_ma = $&if_off_ma"
echo "if_edge_ma = $&if_edge_ma"
.endc
.end
