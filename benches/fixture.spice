* fusmir bench fixture (architecture, section 3: bench conditions). Shared by every deck.
* A deck sets, before including this file: flo (LO), frf and vrf (RF tone and its open-circuit amplitude per
* side), frf2 and vrf2 (a second tone, vrf2 = 0 for none), ten (EN rising edge; negative holds EN high from the
* start; beyond the run holds it low), toff (EN falling edge, optional), and loamp (LO open-circuit p-p per side; 0 holds the LO static).
* Available RF power of one tone: (2 vrf)^2 / (8 x 100 ohm); -30 dBm is vrf = 14.142 mV.
* Supply through a 0 V source (vdd_meas), so i(vdd_meas) is the supply current.
vsupply vdd_src 0 {vdd}
vdd_meas vdd_src VDD 0
* IREF: 50 uA into the pin from the chip's reference (not from this VDD).
iiref 0 IREF {iref}
* EN: 1.2 V CMOS, 100 ps edges; it falls at toff, 1 s unless a deck sets toff after including this file (the
* last .param wins).
.param toff=1
ven EN 0 pwl(0 {ten < 0 ? vdd : 0} {max(ten,0)} {ten < 0 ? vdd : 0} {max(ten,0)+100p} {vdd} {toff} {vdd} {toff+100p} 0)
* LO: square wave from 50 ohm per side, open-circuit loamp p-p, 30 ps 10-90 % edges, 50 % duty, LOP and LON in
* antiphase. Written as tanh(k sin(2 pi flo t)) with k = 2.197 / (2 pi flo 30 ps), which puts the 10-90 % points
* 30 ps apart at every LO frequency; unlike a pulse source it starts from its mean, so the AC-coupled buffer
* does not spend the first tens of ns recovering from a DC step that no real LO makes.
blop lop_s 0 v = {vdd/2} + {loamp/2}*tanh({2.197/(2*pi*flo*30e-12)}*sin({2*pi*flo}*time))
blon lon_s 0 v = {vdd/2} - {loamp/2}*tanh({2.197/(2*pi*flo*30e-12)}*sin({2*pi*flo}*time))
rlop lop_s LOP 50
rlon lon_s LON 50
* RF: sine from rsrc per side (50 ohm; the model's high-impedance check sets it after this file, the last .param
* wins), antiphase; the pins are AC-coupled inside the IP.
.param rsrc=50
vrfp rfp_s rfp_2 dc 0 ac 0 sin(0 {vrf} {frf})
vrfn rfn_s rfn_2 dc 0 ac 0 sin(0 {-vrf} {frf})
vrfp2 rfp_2 0 dc 0 sin(0 {vrf2} {frf2})
vrfn2 rfn_2 0 dc 0 sin(0 {-vrf2} {frf2})
rrfp rfp_s RFP {rsrc}
rrfn rfn_s RFN {rsrc}
* IF load: the filter's 100 ohm differential current-mode input, 50 ohm per side to its common mode VDD/2.
* Each side through its own 0 V source so the DC that enters the IF pins from the filter can be measured.
vcm cm 0 {vdd/2}
vifp_meas cm ifp_l 0
vifn_meas cm ifn_l 0
rifp ifp_l IFP 50
rifn ifn_l IFN 50
xdut VDD 0 RFP RFN LOP LON IFP IFN IREF EN fusmir
