* held-phase forcing network: a transient in the same deck measures the running high and low levels of LOA and
* LOB; the deck then closes these switches onto the top's nets xdut.loa and xdut.lob, with sources set to those
* levels; open (1e12 ohm) during the transient
vfa fa 0 dc 0
vfb fb 0 dc 0
vca ca 0 dc 0
sfa xdut.loa fa ca 0 swhold
sfb xdut.lob fb ca 0 swhold
.model swhold sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)
