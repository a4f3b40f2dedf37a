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
    mfc {0.84 0.5  1}
    mfl {0.42 4    1}
    mfs {5    0.35 8}
    m6  {1    0.15 1}
}

# FLOORPLAN
# The shunt row sits on y = 0 between the VDD rail above and the VSS rail below; the pfets sit in
# one n-well above the VDD rail, the nfets in a substrate ring below the VSS rail.
set yp 12.5               ;# pfet row
set yn -12.5              ;# nfet row
set vdd_rail {2.0 6.0}
set vss_rail {-5.9 -1.9}
set abar {19.5 20.3}      ;# m2 bars above and below the device rows
set xa -30.0              ;# node A trunk on m3
set xgnd 29.0             ;# MFL gate to VSS on m3
set xfg 31.0              ;# floor gate FG on m3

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
foreach name {m4 mfs mfl} {
    device dr_od_$name sky130_fd_pr__pfet_01v8 [list w $w($name) l $l($name) nf $nf($name)]
}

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

# Node A straps on both rows of gate contacts, joined beyond the left dummy and taken to the trunk
set xend [expr {$xhalf + $half_nf * $p / 2.0 + 0.5}]
rect m1 [expr {-$xend - 0.3}] [expr {$yg - 0.115}] $xend [expr {$yg + 0.115}]
rect m1 [expr {-$xend - 0.3}] [expr {-$yg - 0.115}] $xend [expr {-$yg + 0.115}]
rect m1 [expr {-$xend - 0.3}] [expr {-$yg - 0.115}] -$xend [expr {$yg + 0.115}]
rect m1 $xa -0.15 -$xend 0.15
via12 $xa 0

set xring [expr {$xend + 0.8}]
tap_ring p -$xring -2.2 $xring 1.3 bottom
via1_bar [expr {-$xring + 0.5}] -2.33 [expr {$xring - 0.5}] -2.07

# RAILS
# 4 um of m2 each, for the 20 mA peak of the shunt
rect m2 [expr {$xa - 0.5}] [lindex $vdd_rail 0] [expr {$xfg + 0.5}] [lindex $vdd_rail 1]
rect m2 [expr {$xa - 0.5}] [lindex $vss_rail 0] [expr {$xfg + 0.5}] [lindex $vss_rail 1]

# PFET ROW
set pos(m4) -12.0
set pos(mfs) 0.0
set pos(mfl) 20.0
foreach name {m4 mfs mfl} {
    place dr_od_$name $pos($name) $yp
}
stubs $pos(m4) $yp $w(m4) $l(m4) $nf(m4) [lindex $abar 0] [lindex $vdd_rail 1]
stubs $pos(mfs) $yp $w(mfs) $l(mfs) $nf(mfs) [lindex $abar 0] [lindex $vdd_rail 1]
stubs $pos(mfl) $yp $w(mfl) $l(mfl) $nf(mfl) [lindex $abar 0] [lindex $vdd_rail 1]

# node A bar over M4 and MFS, FG bar over MFL
rect m2 [expr {$xa - 0.19}] [lindex $abar 0] [expr {[contact_x $pos(mfs) $l(mfs) $nf(mfs) $nf(mfs)] + 0.13}] [lindex $abar 1]
via2 $xa [expr {[lindex $abar 1] - 0.19}]
set xfl0 [expr {[contact_x $pos(mfl) $l(mfl) 1 0] - 0.13}]
rect m2 $xfl0 [lindex $abar 0] [expr {$xfl0 + 0.26}] 21.3
via2 [expr {$xfl0 + 0.13}] 21.0

# M4 gate VBP: both rows of gate contacts, joined at the left end
set x4l [expr {[contact_x $pos(m4) $l(m4) $nf(m4) 0] - 0.6}]
set x4r [expr {[contact_x $pos(m4) $l(m4) $nf(m4) $nf(m4)] + 0.3}]
gate_strap pfet $pos(m4) $yp $w(m4) top [expr {$x4l - 0.3}] $x4r
gate_strap pfet $pos(m4) $yp $w(m4) bottom [expr {$x4l - 0.3}] $x4r
set yoff [pad_offset pfet $w(m4)]
rect m1 [expr {$x4l - 0.3}] [expr {$yp - $yoff}] $x4l [expr {$yp + $yoff}]
pin VBP 3 m1 [expr {$x4l - 0.3}] [expr {$yp - 1}] $x4l [expr {$yp + 1}]

# MFS gate FG, up to the FG line on m3; the bottom strap only gives the lower contacts m1 area
set xsr [expr {[contact_x $pos(mfs) $l(mfs) $nf(mfs) $nf(mfs)] + 0.8}]
set yfs [gate_strap pfet $pos(mfs) $yp $w(mfs) top [expr {$pos(mfs) - 2.5}] [expr {$xsr + 0.2}]]
gate_strap pfet $pos(mfs) $yp $w(mfs) bottom [expr {$pos(mfs) - 2.5}] [expr {$xsr - 0.6}]
via12 $xsr $yfs
rect m3 [expr {$xsr - 0.19}] $yfs [expr {$xsr + 0.19}] 21.19
rect m3 [expr {$xsr - 0.19}] 20.81 [expr {$xfg + 0.19}] 21.19

# MFL gate to VSS
set yfl [gate_strap pfet $pos(mfl) $yp $w(mfl) top [expr {$pos(mfl) - 2}] [expr {$xgnd + 0.2}]]
via12 $xgnd $yfl
rect m3 [expr {$xgnd - 0.19}] [expr {[lindex $vss_rail 0] + 1}] [expr {$xgnd + 0.19}] $yfl
via2 $xgnd [expr {[lindex $vss_rail 0] + 1}]

tap_ring n [expr {$x4l - 1.2}] 5.7 [expr {$pos(mfl) + 4.0}] 18.8 bottom
via1_bar [expr {$x4l - 0.7}] 5.57 [expr {$pos(mfl) + 3.5}] 5.83

# NFET ROW
set pos(m3) -12.0
set pos(m6) -6.0
set pos(mfc) 4.0
foreach name {m3 m6 mfc} {
    place dr_od_$name $pos($name) $yn
}
set ya [expr {-[lindex $abar 0]}]
stubs $pos(m3) $yn $w(m3) $l(m3) $nf(m3) $ya [lindex $vss_rail 0]
stubs $pos(m6) $yn $w(m6) $l(m6) $nf(m6) $ya [lindex $vss_rail 0]
stubs $pos(mfc) $yn $w(mfc) $l(mfc) $nf(mfc) $ya -17.0
rect m2 [expr {$xa - 0.19}] -[lindex $abar 1] [expr {[contact_x $pos(m6) $l(m6) 1 0] + 0.13}] $ya
via2 $xa [expr {-[lindex $abar 1] + 0.19}]
rect m2 [expr {[contact_x $pos(mfc) $l(mfc) 1 0] - 0.13}] -[lindex $abar 1] [expr {$xfg + 0.19}] $ya
via2 $xfg [expr {-[lindex $abar 1] + 0.19}]

# MFC source to node A
set xcs [contact_x $pos(mfc) $l(mfc) 1 1]
via2 $xcs -17.0
rect m3 [expr {$xa - 0.19}] -17.19 [expr {$xcs + 0.19}] -16.81

# gates: VBN on M3, ENB on M6, VFL on MFC
set y3 [gate_strap nfet $pos(m3) $yn $w(m3) top [expr {$pos(m3) - 2.8}] [expr {$pos(m3) + 2.8}]]
pin VBN 4 m1 [expr {$pos(m3) - 2.8}] [expr {$y3 - 0.115}] [expr {$pos(m3) - 2.0}] [expr {$y3 + 0.115}]
set y6 [gate_strap nfet $pos(m6) $yn $w(m6) top [expr {$pos(m6) - 0.8}] [expr {$pos(m6) + 0.8}]]
gate_strap nfet $pos(m6) $yn $w(m6) bottom [expr {$pos(m6) - 0.4}] [expr {$pos(m6) + 0.4}]
pin ENB 5 m1 [expr {$pos(m6) - 0.8}] [expr {$y6 - 0.115}] [expr {$pos(m6) + 0.8}] [expr {$y6 + 0.115}]
set yc [gate_strap nfet $pos(mfc) $yn $w(mfc) top [expr {$pos(mfc) - 0.8}] [expr {$pos(mfc) + 0.8}]]
pin VFL 7 m1 [expr {$pos(mfc) - 0.8}] [expr {$yc - 0.115}] [expr {$pos(mfc) + 0.8}] [expr {$yc + 0.115}]

tap_ring p [expr {$pos(m3) - 4.0}] -18.8 [expr {$pos(mfc) + 2.5}] -5.6 top
via1_bar [expr {$pos(m3) - 3.5}] -5.73 [expr {$pos(mfc) + 2.0}] -5.47

# TRUNKS
rect m3 [expr {$xa - 0.19}] [expr {-[lindex $abar 1]}] [expr {$xa + 0.19}] [lindex $abar 1]
rect m3 [expr {$xfg - 0.19}] [expr {-[lindex $abar 1]}] [expr {$xfg + 0.19}] 21.19

# PORTS
pin VDD 1 m2 -20 [lindex $vdd_rail 0] -10 [lindex $vdd_rail 1]
pin VSS 2 m2 -20 [lindex $vss_rail 0] -10 [lindex $vss_rail 1]
pin ASENSE 6 m3 [expr {$xa - 0.19}] -5 [expr {$xa + 0.19}] 5

# OUTPUT
select top cell
gds write build/gds/dr_od.gds
