# fusmir_core, the drawn core of the fusmir mixer on IHP SG13G2: input diodes M1 and sources M7, the switching
# quad with its keepers, the output mirror M2 with cascodes M2C and loads M8, and the power-down pulls MPD.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Every device is the kit's own generator (magic::gencell_makecell sg13g2::...); this script only places them,
# straps them with paint and labels the ports. It writes build/layout/fusmir_core.gds.
#
# Wiring plan: Metal1 stays inside the devices and rings; Metal2 is the generators' strips and gate straps plus
# vertical gate stubs; Metal3 runs one strap a net along each row (via2 on that net's strips) and the channel
# buses; Metal4 the vertical trunks between rows; Metal5 the VDD and VSS plates. INP and GP set the mirror's input
# pole (GP's capacitance counts about 1 + gm1 Ron times), so their straps reach only as far as their devices and
# trunks, and every P net has the mirror image of its N net's neighbours (design notes, layout of the core).

# ---- Sizes (um), as in the schematics; the arrangement follows from them ----
set WM1 50.0; set WM2 200.0; set L1 0.13  ;# M1 (diode) and M2 (= 4 x M1 by width), per side
set WU 5.0;   set NFU 5                   ;# mirror unit: 5 fingers of 5u; M2C (200u) uses the same unit
set WSW 20.0; set LS 0.2;   set NFS 2     ;# switch 20u/0.2u, drawn as halves of 2 fingers of 5u
set WMD 5.0                               ;# quad end dummies MD1/MD2: 5u/0.2u, one finger
set WP 10.0;  set LP 0.5                  ;# M7/M8 finger width and length
set NF7 26;   set NF8 86                  ;# fingers per side: M7 260u, M8 860u
set WPD 1.0;  set LPD 0.13                ;# MPD 1u/0.13u
set RW 0.5;   set RL 96.0                 ;# keepers RKP/RKN, rppd
set NM1 [expr {int($WM1/($WU*$NFU))}]     ;# M1 units per side (2)
set NM2 [expr {int($WM2/($WU*$NFU))}]     ;# M2 units per side (8); the row pattern wants NM2 a multiple of 4
set NSH [expr {int($WSW/($WU*$NFS))}]     ;# halves per switch (2)
set NFP [expr {$NF7 + $NF8}]              ;# fingers per PMOS row: two rows hold both sides' M7 and M8

# ---- Helpers ----
proc R {v} {expr {round($v*200.0)/200.0}}                       ;# the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
  box [R [expr {min($x1,$x2)}]] [R [expr {min($y1,$y2)}]] [R [expr {max($x1,$x2)}]] [R [expr {max($y1,$y2)}]]; paint $layer
}
proc place {name cell x y {orient 0}} {box 0 0 0 0; getcell $cell $orient child 0 0 parent [R $x] [R $y]; identify $name}
proc pin {name layer x1 y1 x2 y2} {rect $layer $x1 $y1 $x2 $y2; label $name c $layer; port make}
proc gen {type args} {magic::gencell_makecell sg13g2::$type {*}$args}
# Generator geometry: strip pitch l + 0.38; ring centre 0.51 beyond the outer strip and w/2 + 0.59 from the middle;
# gate straps (metal2) from w/2 + 0.12 to w/2 + 0.32 off the middle, with via tabs to w/2 + 0.075 .. 0.365.
proc pitch {l} {expr {$l + 0.38}}
proc halfw {nf l} {expr {$nf/2.0*[pitch $l] + 0.51}}
proc halfh {w} {expr {$w/2.0 + 0.59}}

box 0 0 0 0
load fusmir_core

# ---- Devices: one generated unit per kind, each in its own substrate (or n-well) ring ----
set cU  [gen sg13_lv_nmos w $WU l $L1 nf $NFU guard 1 conn_gates 1]
set cS  [gen sg13_lv_nmos w [expr {$WSW/$NSH/$NFS}] l $LS nf $NFS guard 1 conn_gates 1]
set cMD [gen sg13_lv_nmos w $WMD l $LS nf 1 guard 1 conn_gates 1]
set cPD [gen sg13_lv_nmos w $WPD l $LPD nf 1 guard 1 conn_gates 1]
set cP  [gen sg13_lv_pmos w $WP l $LP nf $NFP guard 1 conn_gates 1 viasrc 90 viadrn 90]   ;# full-length vias: strips 0.1 um off the gate straps (M2.b)
set cR  [gen rppd w $RW l $RL bar 0]
set hU [halfh $WU]; set wU [expr {2*[halfw $NFU $L1]}]; set hP [halfh $WP]; set hS [halfh $WMD]
set hPD [halfh $WPD]; set hR [expr {$RW/2.0 + 0.56}]; set xP [halfw $NFP $LP]

# ---- Patterns ----
# Mirror row, left to right: X end dummy, A/B = M1P/M1N, C/D = M2P/M2N. The row is mirror-symmetric, so M1P, M1N,
# M2P and M2N share one centroid (the row's middle); M2 units alternate P/N and the M1 pair sits between them.
# The end dummies give the outer units the neighbours the inner ones have; the cascode row above repeats the
# pattern (M2C over each M2 unit, dummies over the M1 and end units), so it is matched the same way.
set m2h  [string repeat CD [expr {$NM2/4}]]
set half "$m2h[string repeat AB [expr {$NM1/2}]]$m2h"
set mrow "X$half[string reverse $half]X"
set NC [string length $mrow]
proc xcol {j} {global NC wU; expr {($j - ($NC-1)/2.0)*$wU}}
set xT [expr {abs([xcol [string first A $mrow]]) + 0.7}]   ;# INP/INN trunks: beside the outer M1 columns
set xS [expr {abs([xcol [string first A $mrow]]) + $NFU/2.0*[pitch $L1] + 0.2}]   ;# reach of INP/INN straps
# Quad, left to right: MD1, halves of MSA1 MSB1 MSA2 MSB2, mirrored, MD2 (the schematic's end dummies): each
# switch's two halves sit at mirrored places, so all four share the middle, and LOA (SA*) and LOB (SB*) each gate
# four halves along equal buses, every gate stub crossing both.
set qrow [concat MD SA1 SB1 SA2 SB2 SB2 SA2 SB1 SA1 MD]
# PMOS: both rows hold M7 and M8 in one diffusion (all share gate VBP and source VDD); each drain strip (two
# fingers) goes to M8P (p), M8N (n), M7P (a) or M7N (b). Row 1 spreads M7's strips evenly over the middle (between
# the INP/INN trunks, so INP's straps stay short) and alternates P/N; row 2 is row 1 turned by 180 degrees with P
# and N exchanged, so every device's centroid is the array's middle.
set n7 [expr {$NF7/2}]; set ns [expr {$NFP/2}]
set nw [expr {int(($xT - 0.3)/[pitch $LP])}]; set s0 [expr {($ns - $nw)/2}]
set prow1 ""; set k7 0; set k8 0
for {set s 0} {$s < $ns} {incr s} {
  if {$k7 < $n7 && $s == $s0 + round(($k7 + 0.5)*$nw/$n7 - 0.5)} {append prow1 [lindex {a b} [expr {$k7 % 2}]]; incr k7
  } else {append prow1 [lindex {p n} [expr {$k8 % 2}]]; incr k8}
}
set prow2 [string map {p n n p a b b a} [string reverse $prow1]]
puts "mirror row: $mrow; quad: $qrow\nPMOS row 1: $prow1\nPMOS row 2: $prow2"
# Nets of each unit kind: {even strips, odd strips, gate}
array set net {A {VSS INP INP} B {VSS INN INN} C {VSS XP GP} D {VSS XN GN} E {XP IFP VCAS} F {XN IFN VCAS}
               SA1 {GP INP LOA} SB1 {GN INP LOB} SA2 {GN INN LOA} SB2 {GP INN LOB}
               p IFP n IFN a INP b INN}

# ---- Rows and channels (centres, um); buses are 0.4 wide, 1 um apart ----
set yM  0                                 ;# M1/M2 row
set yC  [expr {2*$hU}]                    ;# M2C row over it, rings shared; M2C units stand over their M2 units
set yVC [expr {$yC + $hU + 1.0}]          ;# VCAS bus
set yP2 [expr {$yC + $hU + 2.61 + $hP}]   ;# PMOS rows: 2 um of substrate between the M2C ring and the n-well
set yP1 [expr {$yP2 + 2*$hP}]
set yGP [expr {$yM - $hU - 0.75}]; set yGN [expr {$yGP - 1.4}]   ;# GP/GN buses
set yPD [expr {$yGN - 0.45 - $hPD}]       ;# MPD, beside the quad
set yQ  [expr {$yGN - 0.6 - $hS}]         ;# quad
set yLA [expr {$yQ - $hS - 0.75}]; set yLB [expr {$yLA - 1.4}]; set yEN [expr {$yLB - 2.0}]
set yK1 [expr {$yEN - 1.2}]; set yK2 [expr {$yK1 - 2*$hR}]       ;# keepers RKP, RKN (rings shared)
set xO  [expr {$xP + 1.66}]; set yOt [expr {$yP1 + $hP + 1.66}]; set yOb [expr {$yK2 - $hR - 1.2}]

# ---- Straps and wiring helpers ----
# straps: nets top to bottom with relative widths, 0.4 apart, in the middle 84 % of the fingers (inside the metal2)
proc straps {row yc w spec {gap 0.4}} {
  global sy; set z [expr {0.42*$w}]; set n [expr {[llength $spec]/2}]; set sum 0
  foreach {nt f} $spec {set sum [expr {$sum + $f}]}
  set t [expr {$yc + $z}]; set u [expr {(2*$z - ($n - 1)*$gap)/$sum}]
  foreach {nt f} $spec {set sy($row,$nt) [list [R [expr {$t - $f*$u}]] [R $t]]; set t [expr {$t - $f*$u - $gap}]}
}
proc strap {row nt x1 x2} {global sy; lassign $sy($row,$nt) a b; rect m3 $x1 $a $x2 $b}
proc v2s {row nt xs} {global sy; lassign $sy($row,$nt) a b; rect via2 [expr {$xs - 0.1}] $a [expr {$xs + 0.1}] $b}
proc v3 {row nt x w} {global sy; lassign $sy($row,$nt) a b; rect via3 [expr {$x - $w/2 + 0.05}] $a [expr {$x + $w/2 - 0.05}] $b}
proc m4 {x y1 y2 w} {rect m4 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2}
proc top {row nt} {global sy; lindex $sy($row,$nt) 1}
proc bot {row nt} {global sy; lindex $sy($row,$nt) 0}
proc unitstraps {row x nf l s d} {   ;# via2 from every strip onto its strap: even strips to net s, odd to net d
  for {set k 0} {$k <= $nf} {incr k} {v2s $row [expr {$k % 2 ? $d : $s}] [expr {$x + ($k - $nf/2.0)*[pitch $l]}]}
}
proc srcring {x y nf l w {side -1}} {   ;# the outer source strip to the unit's ring (the sources are the ring's net)
  set xs [expr {$x + $side*$nf/2.0*[pitch $l]}]; set xr [expr {$x + $side*[halfw $nf $l]}]; set h [expr {min(0.5, $w/4.0)}]
  rect m1 $xs [expr {$y - $h}] $xr [expr {$y + $h}]
}
proc dummy {x y nf l w} {   ;# dummy: strips and gate straps joined in metal2, tied to the ring (VSS)
  set hx [expr {$nf/2.0*[pitch $l] + 0.1}]; set hy [expr {$w/2 + 0.365}]
  rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]; srcring $x $y $nf $l $w
}
proc gstub {x y1 y2} {rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc bus {x1 x2 yb {h 0.4}} {rect m3 $x1 [expr {$yb - $h/2}] $x2 [expr {$yb + $h/2}]}
proc v2bus {x yb} {rect via2 [expr {$x - 0.1}] [expr {$yb - 0.2}] [expr {$x + 0.1}] [expr {$yb + 0.2}]}
proc v3bus {x yb w} {rect via3 [expr {$x - $w/2 + 0.05}] [expr {$yb - 0.2}] [expr {$x + $w/2 - 0.05}] [expr {$yb + 0.2}]}

# ---- PMOS: M7 and M8 in two rows, abutting (one n-well, rings shared) ----
# INP/INN on the inner tracks beside VDD and their own side's IF, short: only over M7's middle stretch
set pspec {IFP 3 INP 1 VDD 3.4 INN 1 IFN 3}
foreach r {1 2} {
  set y [set yP$r]; place P$r $cP 0 $y
  straps P$r $y $WP $pspec
  foreach nt {IFP VDD IFN} {strap P$r $nt [expr {-$xP + 0.31}] [expr {$xP - 0.31}]}
  foreach nt {INP INN} {strap P$r $nt -$xS $xS}
  set pat [set prow$r]
  for {set k 0} {$k <= $NFP} {incr k} {   ;# even strips are sources (VDD), odd strips drains by the pattern
    v2s P$r [expr {$k % 2 ? $net([string index $pat [expr {$k/2}]]) : "VDD"}] [expr {($k - $NFP/2.0)*[pitch $LP]}]
  }
  srcring 0 $y $NFP $LP $WP -1; srcring 0 $y $NFP $LP $WP 1   ;# end sources to the n-well ring: the body is VDD
}
# VBP: the two rows' facing gate straps joined over the shared ring
rect m2 [expr {-$xP + 0.51}] [expr {$yP2 + $WP/2 + 0.075}] [expr {$xP - 0.51}] [expr {$yP1 - $WP/2 - 0.075}]
pin VBP m2 [expr {-$xP + 0.51}] [expr {$yP2 + $WP/2 + 0.075}] [expr {-$xP + 2}] [expr {$yP1 - $WP/2 - 0.075}]

# ---- Mirror row (M1/M2) and cascode row (M2C) ----
straps M $yM $WU {XP 1.2 INP 0.7 INN 0.7 XN 1.2 VSS 1.6}   ;# INP and INN see mirrored neighbours
straps C $yC $WU {XP 1 IFP 1 IFN 1 XN 1}
set xU [expr {abs([xcol 1]) + $NFU/2.0*[pitch $L1] + 0.2}]  ;# reach of the straps over the active columns
foreach nt {XP XN VSS} {strap M $nt -$xU $xU}
foreach nt {INP INN} {strap M $nt -$xS $xS}
foreach nt {XP IFP IFN XN} {strap C $nt -$xU $xU}
set gM [expr {$WU/2 + 0.12}]              ;# inner edge of the gate straps
for {set j 0} {$j < $NC} {incr j} {
  set k [string index $mrow $j]; set x [xcol $j]; set in [expr {$x < 0 ? 1 : -1}]   ;# towards the middle
  place M$j $cU $x $yM; place C$j $cU $x $yC
  if {$k eq "X"} {dummy $x $yM $NFU $L1 $WU; dummy $x $yC $NFU $L1 $WU; continue}
  lassign $net($k) s d g
  unitstraps M $x $NFU $L1 $s $d; srcring $x $yM $NFU $L1 $WU
  if {$k in {A B}} {
    # diode: its top gate strap (at the middle contact) up to M3 and M4, down beside it onto its own drain strap
    dummy $x $yC $NFU $L1 $WU                                      ;# M2C-row dummy over each M1 unit
    set ya [expr {$yM + $gM - 0.045}]; set yb [expr {$yM + $gM + 0.245}]; set xs [expr {$x + $in*0.6}]
    rect via2 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb; rect m3 [expr {$x - $in*0.25}] $ya [expr {$x + $in*1.05}] $yb
    rect via3 [expr {$xs - 0.2}] $ya [expr {$xs + 0.2}] $yb; m4 $xs [bot M $d] $yb 1.0; v3 M $d $xs 1.0
  } else {
    # M2: bottom gate strap down to the GP/GN buses (every stub crosses both); M2C over it: drain to IF, source to X
    gstub $x [expr {$yM - $gM}] [expr {$yGN - 0.3}]; v2bus $x [set y$g]
    lassign $net([string map {C E D F} $k]) cs cd
    unitstraps C $x $NFU $L1 $cs $cd
    gstub $x [expr {$yC + $gM}] [expr {$yVC + 0.3}]; v2bus $x $yVC
    set xs [expr {$x + 0.6}]; set xt [expr {$x - 0.6}]               ;# side by side in the column
    m4 $xs [bot M $d] [top C $cs] 0.8; v3 M $d $xs 0.8; v3 C $cs $xs 0.8 ;# X: M2's drain straight up to M2C's source
    m4 $xt [bot C $cd] [top P1 $cd] 0.8; foreach r {P1 P2 C} {v3 $r $cd $xt 0.8} ;# IF trunk, M8's strips to M2C's drains
  }
}
bus -$xU $xU $yVC; pin VCAS m3 -$xU [expr {$yVC - 0.2}] [expr {-$xU + 1}] [expr {$yVC + 0.2}]

# ---- Quad and its LO buses ----
straps Q $yQ [expr {$WSW/$NSH/$NFS}] {GP 1 INP 1 INN 1 GN 1} 0.9   ;# no DC here: thin straps, wide gaps
set wS [expr {2*[halfw $NFS $LS]}]; set wMD [expr {2*[halfw 1 $LS]}]
set x [expr {-(($NSH*4)*$wS + 2*$wMD)/2.0}]                       ;# the row abuts: rings shared
set xq {}
foreach k $qrow {
  set w [expr {$k eq "MD" ? $wMD : $wS}]; set x [expr {$x + $w/2}]; lappend xq $x
  if {$k eq "MD"} {place Q[llength $xq] $cMD $x $yQ; dummy $x $yQ 1 $LS $WMD
  } else {
    place Q[llength $xq] $cS $x $yQ; lassign $net($k) s d g
    unitstraps Q $x $NFS $LS $s $d
    set xg [expr {$x + ($NFS % 2 ? 0 : [pitch $LS]/2)}]             ;# stub on a gate contact, not a strip
    gstub $xg [expr {$yQ - $WMD/2 - 0.12}] [expr {$yLB - 0.3}]; v2bus $xg [set y[string map {LOA LA LOB LB} $g]]
    m4 $x [bot Q $s] [expr {[set y$s] + 0.2}] 0.8; v3 Q $s $x 0.8; v3bus $x [set y$s] 0.8   ;# source up to its bus
  }
  set x [expr {$x + $w/2}]
}
set xQ [expr {abs([lindex $xq 1]) + $NFS/2.0*[pitch $LS] + 0.2}]
foreach nt {GP GN} {strap Q $nt -$xQ $xQ}
foreach nt {INP INN} {strap Q $nt -$xS $xS}
foreach {b nm} {LA LOA LB LOB} {bus [expr {-$xQ - 0.8}] [expr {$xQ + 0.8}] [set y$b]
  pin $nm m3 [expr {-$xQ - 0.8}] [expr {[set y$b] - 0.2}] [expr {-$xQ + 0.2}] [expr {[set y$b] + 0.2}]}
# quad ring to the mirror row's ring, beside the end dummies
foreach x [list [lindex $xq 0] [lindex $xq end]] {rect m1 [expr {$x - 0.4}] [expr {$yQ + $hS}] [expr {$x + 0.4}] [expr {$yM - $hU}]}

# ---- MPD: under the M1N columns, mirrored; drain up to GP (GN), gate down to the ENB bus ----
set xPD [expr {abs([xcol [string first B $mrow]])}]
foreach {nm side g} {MPDP -1 GP MPDN 1 GN} {
  set x [expr {$side*$xPD}]; place $nm $cPD $x $yPD
  srcring $x $yPD 1 $LPD $WPD $side                                ;# source: the outer strip, to the ring
  set xd [expr {$x - $side*[pitch $LPD]/2}]; set yb [set y$g]      ;# drain: via2, via3 and metal4 up to its bus
  rect via2 [expr {$xd - 0.1}] [expr {$yPD - 0.3}] [expr {$xd + 0.1}] [expr {$yPD + 0.3}]
  rect m3 [expr {$xd - 0.3}] [expr {$yPD - 0.3}] [expr {$xd + 0.3}] [expr {$yPD + 0.3}]
  rect via3 [expr {$xd - 0.25}] [expr {$yPD - 0.2}] [expr {$xd + 0.25}] [expr {$yPD + 0.2}]
  m4 $xd [expr {$yPD - 0.3}] [expr {$yb + 0.2}] 0.6; v3bus $xd $yb 0.6
  gstub $x [expr {$yPD - $WPD/2 - 0.12}] [expr {$yEN - 0.3}]; v2bus $x $yEN
  rect m2 [expr {$x - 0.35}] [expr {$yPD + $WPD/2 + 0.075}] [expr {$x + 0.35}] [expr {$yPD + $WPD/2 + 0.365}] ;# unused top strap: M2.d
  rect m1 [expr {$x - 0.2}] [expr {$yPD + $hPD}] [expr {$x + 0.2}] [expr {$yM - $hU}]   ;# its ring to the mirror row's
}
bus [expr {-$xPD - 0.8}] [expr {$xPD + 0.8}] $yEN
pin ENB m3 [expr {-$xPD - 0.8}] [expr {$yEN - 0.2}] [expr {-$xPD + 0.2}] [expr {$yEN + 0.2}]

# ---- Keepers: RKP (INP at the left end, GP at the right) and RKN mirrored (GN left, INN right) ----
# A DC path only: thin links, kept clear of the signal buses.
set xe [expr {$RL/2 + 0.24}]             ;# end contacts
place RKP $cR 0 $yK1 90; place RKN $cR 0 $yK2 90
foreach x [list -$xe $xe] { foreach y [list $yK1 $yK2] {
  rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}] }}
bus -$xe [expr {-$xT + 0.4}] $yK1; bus [expr {$xT - 0.4}] $xe $yK2        ;# to the INP and INN trunks
bus -$xU $xU $yGP; bus -$xU $xU $yGN
bus $xU [expr {$xe + 0.3}] $yGP 0.3; bus [expr {-$xe - 0.3}] -$xU $yGN 0.3 ;# GP right, GN left, to the keepers
foreach {x yk yb} [list $xe $yK1 $yGP -$xe $yK2 $yGN] {
  m4 $x [expr {$yk - 0.2}] [expr {$yb + 0.15}] 0.5
  rect via3 [expr {$x - 0.2}] [expr {$yk - 0.15}] [expr {$x + 0.2}] [expr {$yk + 0.15}]
  rect via3 [expr {$x - 0.2}] [expr {$yb - 0.15}] [expr {$x + 0.2}] [expr {$yb + 0.15}]
}
units internal                           ;# Magic writes rppd without EXTBlock (111/0): give it over each body
set eb {}
foreach y [list $yK1 $yK2] {lappend eb [expr {-($RL/2 + 0.65)}] [expr {$y - $RW/2 - 0.2}] [expr {$RL/2 + 0.65}] [expr {$y + $RW/2 + 0.2}]}
property MASKHINTS_EXTBLOCK [join [lmap v $eb {expr {int(round($v/0.005))}}]]
units microns

# ---- INP/INN trunks beside the outer M1 columns: M7's strips, M1, the quad and the keepers ----
foreach {x nt yk} [list -$xT INP $yK1 $xT INN $yK2] {
  m4 $x [expr {$yk - 0.2}] [top P1 $nt] 0.8; foreach r {P1 P2 M Q} {v3 $r $nt $x 0.8}; v3bus $x $yk 0.8
  pin $nt m4 [expr {$x - 0.4}] [expr {[top P1 $nt] - 1}] [expr {$x + 0.4}] [top P1 $nt]
}
foreach {nt k} {IFP C IFN D} {set x [expr {[xcol [string first $k $mrow]] - 0.6}]
  pin $nt m4 [expr {$x - 0.4}] [expr {[top P1 $nt] - 1}] [expr {$x + 0.4}] [top P1 $nt]}

# ---- Supplies: VDD and VSS straps up to Metal5 plates through pads between the trunks ----
set pads {}
for {set j 0} {$j <= $NC} {incr j} {lappend pads [expr {[xcol $j] - $wU/2}]}
foreach x [list 42.5 46.0] {lappend pads -$x $x}
foreach x $pads { foreach r {P1 P2} {
  v3 $r VDD $x 0.6; lassign $sy($r,VDD) a b; rect m4 [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
  rect via4 [expr {$x - 0.25}] $a [expr {$x + 0.25}] $b }}
rect m5 [expr {-$xP + 0.41}] [expr {$yP2 - 0.42*$WP}] [expr {$xP - 0.41}] [expr {$yP1 + 0.42*$WP}]
pin VDD m5 [expr {-$xP + 0.41}] [expr {$yP1 + 0.42*$WP - 1}] [expr {-$xP + 1.41}] [expr {$yP1 + 0.42*$WP}]
for {set j 1} {$j < $NC - 1} {incr j} {
  if {[string index $mrow $j] eq "A"} continue                      ;# the INP/INN trunks pass there
  set x [xcol $j]; v3 M VSS $x 1.2; lassign $sy(M,VSS) a b
  rect m4 [expr {$x - 0.6}] $a [expr {$x + 0.6}] $b; rect via4 [expr {$x - 0.55}] $a [expr {$x + 0.55}] $b
}
rect m5 -$xU [expr {$yM - 0.42*$WU}] $xU [expr {$yM + 0.42*$WU}]
pin VSS m5 -$xU [expr {$yM - 0.42*$WU}] [expr {-$xU + 1}] [expr {$yM - 0.42*$WU + 1}]

# ---- Guard ring: p+ around the whole core; the NMOS rows' and keepers' rings tie to it in Metal1 ----
foreach {x1 y1 x2 y2} [list -$xO $yOb $xO $yOb  -$xO $yOt $xO $yOt  -$xO $yOb -$xO $yOt  $xO $yOb $xO $yOt] {
  rect psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
  rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
  rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
set xR [expr {abs([xcol 0]) + $wU/2}]
foreach s {-1 1} {
  foreach y [list $yM $yC] {rect m1 [expr {$s*$xR}] [expr {$y - 0.5}] [expr {$s*$xO}] [expr {$y + 0.5}]}
  foreach y [list $yK1 $yK2] {rect m1 [expr {$s*($RL/2 + 0.99)}] [expr {$y - 0.3}] [expr {$s*$xO}] [expr {$y + 0.3}]}
}

# ---- Write (the top cell loaded; writeall trips on the generated cells' timestamps) ----
file mkdir build/layout
select top cell
puts "fusmir_core: [box values] um"
gds write build/layout/fusmir_core.gds
quit -noprompt
