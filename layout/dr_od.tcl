source [file join [file dirname [info script]] common.tcl]
drc off

# DEVICE TABLE
# Finger width, length and finger count of each device in cells/dr_od.spice. M1 is drawn as two
# halves of m1_half fingers, each with a dummy at either end, and M2 sits between them.
array set size {
    m1  {0.75 0.15 50}
    m2  {0.75 0.15 1}
    m4  {10   0.25 14}
    m3  {5    1    4}
    mfc {1.0  0.5  1}
    mfl {0.42 4    1}
    mfs {5    0.26 16}
    m6  {1    0.15 1}
}

# FLOORPLAN
# The shunt row sits on y = 0 between the VDD rail above and the VSS rail below. The pfets sit in
# one n-well above the VDD rail and the nfets in a substrate ring below the VSS rail, each row with
# its drains facing the shunt row, so node A runs on short bars beside the rails.
set yp 14.5               ;# pfet row
set yn -12.5              ;# nfet row
set vdd_rail {2.0 6.0}
set vss_rail {-5.9 -1.9}
set abar {6.6 7.4}        ;# node A bars on m2, mirrored below
set supply_bar {21.4 22.2} ;# pfet sources above, nfet sources below
set xsupply -18.0         ;# supply bars to the rails on m3
set xfg 29.0              ;# floor gate FG on m3
set xgnd 31.0             ;# MFL gate to VSS on m3

foreach name [array names size] {
    lassign $size($name) w($name) l($name) nf($name)
}

# DEVICE CELLS
set half_nf [expr {$nf(m1) + 2}]
device dr_od_m1 sky130_fd_pr__nfet_01v8 [list w $w(m1) l $l(m1) nf $half_nf]

# Dummy gates: their m1 pads are removed so the node A strap can pass over them, and their li pads
# are tied to the outer contact, which is at VSS.
set p [pitch $l(m1)]
set yg [pad_offset nfet $w(m1)]
set half_w [expr {$w(m1) / 2.0}]
foreach {finger outer side} [list 0 0 -1  [expr {$half_nf - 1}] $half_nf 1] {
    set xg [contact_x 0 $l(m1) $half_nf [expr {$finger + 0.5}]]
    set xo [contact_x 0 $l(m1) $half_nf $outer]
    set ypad [expr {$yg * ($finger % 2 ? 1 : -1)}]
    unpaint m1 [expr {$xg - 0.2}] [expr {$ypad - 0.16}] [expr {$xg + 0.2}] [expr {$ypad + 0.16}]
    unpaint mcon [expr {$xg - 0.1}] [expr {$ypad - 0.1}] [expr {$xg + 0.1}] [expr {$ypad + 0.1}]
    rect li [expr {min($xo, $xg) - 0.085}] [expr {$ypad - 0.085}] [expr {max($xo, $xg) + 0.085}] [expr {$ypad + 0.085}]
    rect li [expr {$xo - 0.085}] [expr {min($ypad, 0)}] [expr {$xo + 0.085}] [expr {max($ypad, 0)}]
    # li across the dummy joins the outer contact to the first source contact
    set xi [contact_x 0 $l(m1) $half_nf [expr {$outer - $side}]]
    rect li [expr {min($xo, $xi) - 0.085}] -0.1 [expr {max($xo, $xi) + 0.085}] 0.1
}

foreach name {m2 m3 m6 mfc} {
    device dr_od_$name sky130_fd_pr__nfet_01v8 [list w $w($name) l $l($name) nf $nf($name)]
}
# M4 and MFS carry m1 over the lower half of each drain and the upper half of each source only, so
# the drain strips (node A) do not face the source strips (VDD) on m1.
foreach name {m4 mfs} {
    device dr_od_$name sky130_fd_pr__pfet_01v8 [list w $w($name) l $l($name) nf $nf($name) viadrn +50 viasrc -50]
}
device dr_od_mfl sky130_fd_pr__pfet_01v8 [list w $w(mfl) l $l(mfl) nf $nf(mfl)]

load dr_od -silent

# SHUNT ROW
# M2 between the halves, two finger pitches from each, so the poly stays on the array's grid
set xhalf [expr {[contact_x 0 $l(m2) 1 1] + 2 * $p + $half_nf * $p / 2.0}]
place dr_od_m1 -$xhalf 0
place dr_od_m2 0 0
place dr_od_m1 $xhalf 0

set ytop [lindex $vdd_rail 0]
set ybot [lindex $vss_rail 1]
foreach x0 [list -$xhalf $xhalf] {
    for {set k 1} {$k < $half_nf} {incr k} {
        set x [contact_x $x0 $l(m1) $half_nf $k]
        if {$k % 2} {
            rect m2 [expr {$x - 0.13}] $ybot [expr {$x + 0.13}] [expr {-$half_w + 0.13}]
            via1 $x [expr {-$half_w + 0.13}]
        } else {
            rect m2 [expr {$x - 0.13}] [expr {$half_w - 0.13}] [expr {$x + 0.13}] $ytop
            via1 $x [expr {$half_w - 0.13}]
        }
    }
}

# M2: drain and gate to the node A straps, source to VSS
set xd [contact_x 0 $l(m2) 1 0]
set xs [contact_x 0 $l(m2) 1 1]
rect m1 [expr {$xd - 0.115}] 0 [expr {$xd + 0.115}] [expr {$yg + 0.115}]
rect m2 [expr {$xs - 0.13}] $ybot [expr {$xs + 0.13}] [expr {-$half_w + 0.13}]
via1 $xs [expr {-$half_w + 0.13}]

# Node A straps on both rows of gate contacts, joined beyond the left dummy
set xend [expr {$xhalf + $half_nf * $p / 2.0 + 0.5}]
rect m1 [expr {-$xend - 0.3}] [expr {$yg - 0.115}] $xend [expr {$yg + 0.115}]
rect m1 [expr {-$xend - 0.3}] [expr {-$yg - 0.115}] $xend [expr {-$yg + 0.115}]
rect m1 [expr {-$xend - 0.3}] [expr {-$yg - 0.115}] -$xend [expr {$yg + 0.115}]

set xring [expr {$xend + 0.8}]
tap_ring p -$xring -2.2 $xring 1.3 bottom
via1_bar [expr {-$xring + 0.5}] -2.33 [expr {$xring - 0.5}] -2.07

# RAILS
# 4 um of m2 each, for the 20 mA peak of the shunt
set xleft [expr {-$xring - 0.5}]
rect m2 $xleft [lindex $vdd_rail 0] [expr {$xgnd + 0.5}] [lindex $vdd_rail 1]
rect m2 $xleft [lindex $vss_rail 0] [expr {$xgnd + 0.5}] [lindex $vss_rail 1]

# PFET ROW
set pos(m4) -12.0
set pos(mfs) 0.0
set pos(mfl) 20.0
foreach name {m4 mfs mfl} {
    place dr_od_$name $pos($name) $yp
}
set ybar [lindex $abar 1]
set ysup [lindex $supply_bar 0]
stubs $pos(m4) $yp $w(m4) $l(m4) $nf(m4) $ybar $ysup
stubs $pos(mfs) $yp $w(mfs) $l(mfs) $nf(mfs) $ybar $ysup
stubs $pos(mfl) $yp $w(mfl) $l(mfl) $nf(mfl) 9.0 $ysup

set xa0 [expr {[contact_x $pos(m4) $l(m4) $nf(m4) 0] - 0.13}]
set xa1 [expr {[contact_x $pos(mfs) $l(mfs) $nf(mfs) $nf(mfs)] + 0.13}]
rect m2 $xa0 [lindex $abar 0] $xa1 [lindex $abar 1]
rect m2 [expr {$xsupply - 0.5}] [lindex $supply_bar 0] [expr {$pos(mfl) + 4.5}] [lindex $supply_bar 1]

# M4 gate VBP: both rows of gate contacts, joined at the left end
set x4l [expr {[contact_x $pos(m4) $l(m4) $nf(m4) 0] - 0.6}]
set x4r [expr {[contact_x $pos(m4) $l(m4) $nf(m4) $nf(m4)] + 0.3}]
gate_strap pfet $pos(m4) $yp $w(m4) top [expr {$x4l - 0.3}] $x4r
gate_strap pfet $pos(m4) $yp $w(m4) bottom [expr {$x4l - 0.3}] $x4r
set yoff [pad_offset pfet $w(m4)]
rect m1 [expr {$x4l - 0.3}] [expr {$yp - $yoff}] $x4l [expr {$yp + $yoff}]
pin VBP 3 m1 [expr {$x4l - 0.3}] [expr {$yp - 1}] $x4l [expr {$yp + 1}]

# MFS gate and MFL drain, on the FG line; the bottom strap only gives the lower contacts m1 area
set xsr [expr {[contact_x $pos(mfs) $l(mfs) $nf(mfs) $nf(mfs)] + 0.8}]
set xsl [expr {[contact_x $pos(mfs) $l(mfs) $nf(mfs) 0] - 0.5}]
set yfs [gate_strap pfet $pos(mfs) $yp $w(mfs) top $xsl [expr {$xsr + 0.2}]]
gate_strap pfet $pos(mfs) $yp $w(mfs) bottom $xsl [expr {$xsr - 0.6}]
via12 $xsr $yfs
rect m3 [expr {$xsr - 0.19}] 8.81 [expr {$xsr + 0.19}] $yfs
via2 [contact_x $pos(mfl) $l(mfl) 1 0] 9.0
rect m3 [expr {$xsr - 0.19}] 8.83 [expr {$xfg + 0.19}] 9.17

# MFL gate to VSS
set yfl [gate_strap pfet $pos(mfl) $yp $w(mfl) top [expr {$pos(mfl) - 2}] [expr {$xgnd + 0.2}]]
via12 $xgnd $yfl
rect m3 [expr {$xgnd - 0.19}] [expr {[lindex $vss_rail 0] + 1}] [expr {$xgnd + 0.19}] $yfl
via2 $xgnd [expr {[lindex $vss_rail 0] + 1}]

tap_ring n [expr {$x4l - 1.2}] 8.2 [expr {$pos(mfl) + 4.0}] 21.8 top
via1_bar [expr {$x4l - 0.7}] 21.67 [expr {$pos(mfl) + 3.5}] 21.93

# NFET ROW
set pos(m3) -12.0
set pos(m6) -6.0
set pos(mfc) 4.0
foreach name {m3 m6 mfc} {
    place dr_od_$name $pos($name) $yn
}
stubs $pos(m3) $yn $w(m3) $l(m3) $nf(m3) -$ybar -$ysup
stubs $pos(m6) $yn $w(m6) $l(m6) $nf(m6) -$ybar -$ysup
# MFC drain is FG and its source node A
set xcd [contact_x $pos(mfc) $l(mfc) 1 0]
set xcs [contact_x $pos(mfc) $l(mfc) 1 1]
set yv [expr {$yn - $w(mfc) / 2.0 + 0.13}]
via1 $xcd $yv
via1 $xcs $yv
rect m2 [expr {$xcd - 0.13}] -17.5 [expr {$xcd + 0.13}] $yv
rect m2 [expr {$xcs - 0.13}] $yv [expr {$xcs + 0.13}] -$ybar
via2 $xcd -17.5
rect m3 [expr {$xcd - 0.19}] -17.67 [expr {$xfg + 0.19}] -17.33

set xn0 [expr {[contact_x $pos(m3) $l(m3) $nf(m3) 0] - 0.13}]
rect m2 $xn0 -[lindex $abar 1] [expr {$xcs + 0.13}] -[lindex $abar 0]
rect m2 [expr {$xsupply - 0.5}] -[lindex $supply_bar 1] [expr {$pos(mfc) + 2.5}] -[lindex $supply_bar 0]

# gates: VBN on M3, ENB on M6, VFL on MFC
set y3 [gate_strap nfet $pos(m3) $yn $w(m3) top [expr {$pos(m3) - 2.8}] [expr {$pos(m3) + 2.8}]]
pin VBN 4 m1 [expr {$pos(m3) - 2.8}] [expr {$y3 - 0.115}] [expr {$pos(m3) - 2.0}] [expr {$y3 + 0.115}]
set y6 [gate_strap nfet $pos(m6) $yn $w(m6) top [expr {$pos(m6) - 0.8}] [expr {$pos(m6) + 0.8}]]
gate_strap nfet $pos(m6) $yn $w(m6) bottom [expr {$pos(m6) - 0.4}] [expr {$pos(m6) + 0.4}]
pin ENB 5 m1 [expr {$pos(m6) - 0.8}] [expr {$y6 - 0.115}] [expr {$pos(m6) + 0.8}] [expr {$y6 + 0.115}]
set yc [gate_strap nfet $pos(mfc) $yn $w(mfc) top [expr {$pos(mfc) - 0.8}] [expr {$pos(mfc) + 0.8}]]
pin VFL 7 m1 [expr {$pos(mfc) - 0.8}] [expr {$yc - 0.115}] [expr {$pos(mfc) + 0.8}] [expr {$yc + 0.115}]

tap_ring p [expr {$pos(m3) - 4.0}] -21.8 [expr {$pos(mfc) + 2.5}] -8.2 bottom
via1_bar [expr {$pos(m3) - 3.5}] -21.93 [expr {$pos(mfc) + 2.0}] -21.67

# NODE A DROPS
# From each bar to the array's strap on m3, landing between the stubs that cross the strap
set xdrop [contact_x -$xhalf $l(m1) $half_nf 37]
via2 $xdrop [expr {[lindex $abar 0] + 0.4}]
via12 $xdrop $yg
rect m3 [expr {$xdrop - 0.19}] $yg [expr {$xdrop + 0.19}] [expr {[lindex $abar 0] + 0.4}]
set xdrop [contact_x -$xhalf $l(m1) $half_nf 38]
via2 $xdrop -[expr {[lindex $abar 0] + 0.4}]
via12 $xdrop -$yg
rect m3 [expr {$xdrop - 0.19}] -[expr {[lindex $abar 0] + 0.4}] [expr {$xdrop + 0.19}] -$yg

# SUPPLY BARS TO RAILS AND FG LINE
foreach {ybar_end yrail} [list [expr {[lindex $supply_bar 0] + 0.4}] 4.0 [expr {-[lindex $supply_bar 0] - 0.4}] -3.9] {
    foreach dx {-0.25 0.25} {
        via2 [expr {$xsupply + $dx}] $ybar_end
        via2 [expr {$xsupply + $dx}] $yrail
    }
    rect m3 [expr {$xsupply - 0.5}] [expr {min($ybar_end, $yrail) - 0.2}] [expr {$xsupply + 0.5}] [expr {max($ybar_end, $yrail) + 0.2}]
}
rect m3 [expr {$xfg - 0.19}] -17.67 [expr {$xfg + 0.19}] 9.17

# PORTS
pin VDD 1 m2 -20 [lindex $vdd_rail 0] -10 [lindex $vdd_rail 1]
pin VSS 2 m2 -20 [lindex $vss_rail 0] -10 [lindex $vss_rail 1]
pin ASENSE 6 m3 [expr {$xdrop - 0.19}] -5 [expr {$xdrop + 0.19}] -2

# OUTPUT
select top cell
gds write build/gds/dr_od.gds
