* fusmir band sweep: 15 RF points, 0.50 to 4.00 GHz, 0.25 GHz apart (make band, outside CI)
* conditions as band.sp: LO = RF - 100 MHz, 100 MHz IF, -30 dBm available, 200 ns transient, IF tone from a
* single-bin DFT over 100..200 ns (whole periods of the IF, every RF and every LO of the sweep)
* writes: band_sweep_MMMM.txt, one a point (RF in MHz); each point its own run (alterparam and reset, as band.sp)
* figures (tools/post.py band_sweep): g_MMMM_db at each point, spread_db (largest less smallest), the RF of the
* lowest and of the highest gain
.param flo=0.4e9 frf=0.5e9 vrf=14.142e-3 frf2=1e9 vrf2=0 ten=-1 loamp=0.8
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IFP) v(IFN)
.control
foreach mhz 0500 0750 1000 1250 1500 1750 2000 2250 2500 2750 3000 3250 3500 3750 4000
  alterparam frf = {$mhz}e6
  let lo_hz = $mhz * 1e6 - 100e6
  alterparam flo = $&lo_hz
  reset
  tran 2p 200n 0 5p
  linearize v(IFP) v(IFN)
  let vif = v(IFP) - v(IFN)
  wrdata band_sweep_{$mhz}.txt vif
  destroy all
end
.endc
.end
