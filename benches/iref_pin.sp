* fusmir IREF pin in power-down (diagnostic, no row; the datasheet's note on the reference): EN low, LO static
* figures: iref_pin_pd_v (the pin's voltage with the bench's 50 uA reference flowing in), iref_pin_open_v (no
* reference), each the mean over the last 50 ns of a 200 ns run
.param flo=2.4e9 frf=2.5e9 vrf=0 frf2=1e9 vrf2=0 ten=1 loamp=0
.include netlist/fusmir.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.save v(IREF)
.control
tran 1n 200n 0 1n
meas tran iref_pin_pd_v avg v(IREF) from=150n to=200n
echo "iref_pin_pd_v = $&iref_pin_pd_v"
alter iiref dc=0
tran 1n 200n 0 1n
meas tran iref_pin_open_v avg v(IREF) from=150n to=200n
echo "iref_pin_open_v = $&iref_pin_open_v"
.endc
.end
