source [file join [file dirname [info script]] common.tcl]
drc off
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# DEVICE TABLE
# Transistors of cells/dr_bias.spice: name, type, finger width, length, fingers, drain, gate,
# source. The forty XMS5 copies are drawn as two arrays of twenty 2 um fingers, which extract as
# forty devices of the same width, with the replica's own sink XMS1 between them.
set mos {
    XMP4R  pfet_01v8     3.5  0.25 1  VBPR   VBPR   VDD
    XMP4B  pfet_01v8     3.5  0.25 40 VBPB   VBPB   VDD
    XMP3C  pfet_01v8     10   0.25 9  VBNC   VBPB   VS3
    XSWP3  pfet_01v8     10   0.15 4  VS3    P1B    VDD
    XPUB   pfet_01v8     1    0.15 1  VBPB   P2     VDD
    XTP1   pfet_01v8     4    0.15 4  PC1    P1B    VBP
    XTP2   pfet_01v8     4    0.15 1  PC2    P2B    VBP
    XSWN3P pfet_01v8_lvt 4    0.35 4  VBNC   P1B    VBN
    XPUVBP pfet_01v8     1    0.15 1  VBP    ENI    VDD
    XMPD   pfet_01v8     4    1    1  PD     PD     VDD
    XPUPD  pfet_01v8     1    0.15 1  PD     ENI    VDD
    XMVBNU pfet_01v8     4    1    1  VBNU   PDU    VDD
    XMPDU  pfet_01v8     4    1    1  PDU    PDU    VDD
    XPUPDU pfet_01v8     1    0.15 1  PDU    ENI    VDD
    XMPT   pfet_01v8     4    1    2  PT     PT     VDD
    XPUPT  pfet_01v8     1    0.15 1  PT     TEST   VDD
    XMIBS  pfet_01v8     4    1    2  IBSTEP PT     VDD
    XMPR   pfet_01v8     2.8  1    1  VFLR   PD     VDD
    XMPRB  pfet_01v8     2.8  1    4  VFLB   PD     VDD
    XSWPRB pfet_01v8     1    0.15 1  VFLB   P1B    VFLR
    XSWFL  pfet_01v8     1    0.15 1  VFLR   ENB    VFL
    XMT    pfet_01v8     0.42 10   1  T      PD     VDD
    XMTB   pfet_01v8     1    1    1  TB     PD     VDD
    XSWTB  pfet_01v8     2    0.15 1  T      P2B    TB
    XP1    pfet_01v8     5    0.5  2  O1     AF     T
    XP2    pfet_01v8     5    0.5  2  O2     VREF   T
    XP3    pfet_01v8     1    1    1  O3     O3     VDD
    XP4    pfet_01v8     1    1    1  VBN    O3     VDD

    XSW1   nfet_01v8     1    0.15 1  VBPR   ENI    NS1
    XSW2   nfet_01v8     1    0.15 1  PD     ENI    NS2
    XSW3   nfet_01v8     1    0.15 1  VBPU   ENI    NS3
    XSWU   nfet_01v8     1    0.15 1  PDU    ENI    NSU
    XSW4   nfet_01v8     1    0.15 1  PT     TEST   NS4
    XSW5   nfet_01v8     5    0.15 4  VBPB   P2     NS5
    XTN1   nfet_01v8     4    0.15 2  PC1    P1     VBP
    XTN2   nfet_01v8     2    0.15 1  PC2    P2     VBP
    XMN3C  nfet_01v8     5    1    2  VBNC   VBNC   VSS
    XSWN3  nfet_01v8_lvt 4    0.35 4  VBNC   P1     VBN
    XPDN   nfet_01v8     0.42 4    1  VBN    ENN    VSS
    XMFR   nfet_01v8     4    0.15 2  VFLR   VFLR   VREF
    XMREF  nfet_01v8     0.75 0.15 10 VREF   VREF   VSS
    XPDFL  nfet_01v8     1    0.15 1  VFL    ENB    VSS
    XSWAR  nfet_01v8     1    0.15 1  VREF   P1     AF
    XSWAS  nfet_01v8     1    0.15 1  ASENSE P3     AF
    XN1    nfet_01v8     2    2    1  O1     O1     VSS
    XN2    nfet_01v8     2    2    1  O2     O2     VSS
    XN1O   nfet_01v8     0.42 8    1  VBN    O1     VSS
    XN2O   nfet_01v8     0.42 8    1  O3     O2     VSS
    XN1B   nfet_01v8     2    2    1  NB1    O1     VSS
    XSN1B  nfet_01v8     1    0.15 1  NB1    P2     VBN
    XN2B   nfet_01v8     2    2    1  NB2    O2     VSS
    XSN2B  nfet_01v8     1    0.15 1  NB2    P2     O3

    XMS5A  nfet_01v8     2    1    20 NS5    IBIAS  VSS
    XMS1   nfet_01v8     2    1    1  NS1    IBIAS  VSS
    XMS5B  nfet_01v8     2    1    20 NS5    IBIAS  VSS
    XMNB   nfet_01v8     2    1    1  IBIAS  IBIAS  VSS
    XMS2   nfet_01v8     2    1    1  NS2    IBIAS  VSS
    XMS3   nfet_01v8     2    1    1  NS3    IBIAS  VSS
    XMSU   nfet_01v8     2    1    1  NSU    IBIAS  VSS
    XMS4   nfet_01v8     4    1    1  NS4    IBIAS  VSS
}

# Poly resistors: name, type, length, segments in series, ends
set resistors {
    XRAS res_high_po_0p35 215 6 ASENSE AF
    XRD3 res_high_po_0p35 75  3 ENN    D3
    XRF  res_high_po_0p35 32  1 VBPR   VBP
    XRD2 res_high_po_0p35 39  2 ENN    D2
    XRD1 res_high_po_0p35 22.5 1 ENN    D1
    XR2  res_high_po_0p69 5   1 VBPB   PC2
    XR1  res_high_po_2p85 2   1 VBPB   PC1
}

# MIM capacitors: name, w, l, top plate; every bottom plate is VSS
set capacitors_1 {
    XCD1  16   16   D1
    XCD2  16   16   D2
    XCD3  16   16   D3
    XCVBN 15.5 15.5 VBN
}
set capacitors_2 {
    XCF   38   38   VBP
    XCIB  22   22   IBIAS
    XCAS  7    7    AF
}

# Kit cells: name, cell, then pin and net pairs. The reset pulse's cells come last, behind a tap of
# their own for the latch-up rules, so that the wake logic keeps its tracks.
set gates {
    XIEN inv_4   {A EN Y ENN}
    XIENI inv_4  {A ENN Y ENI}
    XAP1 and2_1  {A ENI B D1 X P1}
    XIP1 inv_4   {A P1 Y P1B}
    XNCL nand2_1 {A ENI B P1B Y ENB}
    XAP2 and2_1  {A ENI B D2 X P2}
    XIP2 inv_1   {A P2 Y P2B}
    XAP3 and2_1  {A P2 B P1B X P3}
    XXRD xor2_1  {A ENI B D3 X READY}
    XTAP1 tapvpwrvgnd_1 {}
    XDL1 dlygate4sd3_1 {A ENI X DL1}
    XDL2 dlygate4sd3_1 {A DL1 X DL2}
    XDL3 dlygate4sd3_1 {A DL2 X DL3}
    XDL4 dlygate4sd3_1 {A DL3 X DL4}
    XTAP2 tapvpwrvgnd_1 {}
    XDL5 dlygate4sd3_1 {A DL4 X DL5}
    XDL6 dlygate4sd3_1 {A DL5 X DL6}
    XDL7 dlygate4sd3_1 {A DL6 X DL7}
    XDL8 dlygate4sd3_1 {A DL7 X DL8}
    XRSN nand2_1 {A ENN B DL8 Y RSB}
    XTAP3 tapvpwrvgnd_1 {}
    XRSD1 einvn_8 {A ENI TE_B RSB Z D1}
    XRSD2 einvn_8 {A ENI TE_B RSB Z D2}
    XRSD3 einvn_8 {A ENI TE_B RSB Z D3}
}

# pin centres and widths of the kit cells, from their own views
array set cell_pin {
    inv_1,A {0.445 1.19}   inv_1,Y {0.905 1.53}
    inv_4,A {0.445 1.19}   inv_4,Y {1.57 1.9}
    and2_1,A {0.69 1.19}   and2_1,B {1.15 1.19}   and2_1,X {2.07 1.53}
    xor2_1,A {1.15 1.19}   xor2_1,B {0.69 1.53}   xor2_1,X {2.99 1.53}
    nand2_1,A {1.145 1.19} nand2_1,B {0.225 1.19} nand2_1,Y {0.685 0.85}
    dlygate4sd3_1,A {0.43 1.335} dlygate4sd3_1,X {3.40 1.98}
    einvn_8,A {7.0 1.14} einvn_8,TE_B {0.215 1.16} einvn_8,Z {5.0 0.72}
}
array set cell_width {inv_1 1.38 inv_4 2.3 and2_1 2.3 xor2_1 3.22 nand2_1 1.38 dlygate4sd3_1 3.68 einvn_8 8.28 tapvpwrvgnd_1 0.46}

set ports {VDD VDDIO VSS IBIAS EN TEST VBP VBN ENB ASENSE VBPU VBNU IBSTEP READY VFL}

# ROW ORDER
set rows {
    p  {XMP4R XMP4B XMP3C XSWP3 XPUB XTP1 XTP2 XSWN3P XPUVBP XMPD XPUPD XMVBNU XMPDU XPUPDU XMPT XPUPT XMIBS
        XMPR XMPRB XSWPRB XSWFL XMT XMTB XSWTB XP1 XP2 XP3 XP4}
    n1 {XSW1 XSW2 XSW3 XSWU XSW4 XSW5 XTN1 XTN2 XMN3C XSWN3 XPDN XMFR XMREF XPDFL XSWAR
        XN1 XN2 XN1O XN2O XN1B XSN1B XN2B XSN2B}
    n2 {XMS5A XMS1 XMS5B XMNB XMS2 XMS3 XMSU XMS4}
}

set track_pitch 0.7
set gap 0.6

foreach {name type w l nf d g s} $mos {
    set dev($name) [list $type $w $l $nf $d $g $s]
}

# ROW PLACERS
# Each placer returns the x where the next item may start, and adds each terminal to the row's
# list as {x y net layer}; a terminal is then taken down to its net's m3 bar in the channel below.

proc mos_cell {type w l nf} {
    set cell [string map {. p} "dr_bias_${type}_${w}_${l}_${nf}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell sky130_fd_pr__$type [list w $w l $l nf $nf]
    }
    return $cell
}

proc place_mos {name x yb} {
    global dev terms
    lassign $dev($name) type w l nf d g s
    set cell [mos_cell $type $w $l $nf]
    load dr_bias -silent
    set c0 [expr {$x + 0.3}]
    set x0 [expr {$c0 - [contact_x 0 $l $nf 0]}]
    place $cell $x0 [expr {$yb + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [contact_x $x0 $l $nf $k]
        via1v $xc [expr {$yb + 0.16}]
        lappend terms [list $xc [expr {$yb + 0.16}] [expr {$k % 2 ? $s : $d}] m2]
    }
    set xg [expr {$xc + 0.6}]
    set off [expr {[pad_offset $type $w] - $w / 2.0}]
    foreach y [list [expr {$yb - $off}] [expr {$yb + $w + $off}]] {
        rect m1 $c0 [expr {$y - 0.115}] [expr {$xg + 0.115}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$xg - 0.115}] [expr {$yb - $off}] [expr {$xg + 0.115}] [expr {$yb + $w + $off}]
    via1 $xg [expr {$yb - $off}]
    lappend terms [list $xg [expr {$yb - $off}] $g m2]
    return [expr {$xg + 0.3}]
}

proc place_gate {cell pins x yb} {
    global cell_pin cell_width terms
    place sky130_fd_sc_hd__$cell $x $yb
    foreach {pin net} $pins {
        lassign $cell_pin($cell,$pin) px py
        set xp [expr {$x + $px}]
        set yp [expr {$yb + $py}]
        rect mcon [expr {$xp - 0.085}] [expr {$yp - 0.085}] [expr {$xp + 0.085}] [expr {$yp + 0.085}]
        via1 $xp $yp
        lappend terms [list $xp $yp $net m2]
    }
    return [expr {$x + $cell_width($cell)}]
}

proc place_res {name type l nseg a b x yb} {
    global terms
    set seg [expr {round($l / double($nseg) * 100) / 100.0}]
    set cell [string map {. p} "dr_bias_${type}_${seg}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell sky130_fd_pr__$type [list l $seg]
    }
    load dr_bias -silent
    set w [dict get [sky130::sky130_fd_pr__${type}_defaults] w]
    set pitch [expr {$w + 1.4}]
    set ybot [expr {$yb + 1.08}]
    set ytop [expr {$yb + $seg + 3.24}]
    for {set i 0} {$i < $nseg} {incr i} {
        set xi [expr {$x + $w / 2.0 + 0.3 + $i * $pitch}]
        place $cell $xi [expr {$yb + $seg / 2.0 + 2.16}]
        if {$i > 0} {
            set yj [expr {$i % 2 ? $ytop : $ybot + 0.4}]
            rect m1 [expr {$xi - $pitch - 0.125}] [expr {$yj - 0.2}] [expr {$xi + 0.125}] [expr {$yj + 0.2}]
        }
    }
    set x0 [expr {$x + $w / 2.0 + 0.3}]
    via1 $x0 [expr {$yb + 0.4}]
    lappend terms [list $x0 [expr {$yb + 0.4}] $a m2]
    if {$nseg % 2} {
        set xb [expr {$xi + $w / 2.0 + 0.8}]
        rect m1 $xi [expr {$ytop - 0.2}] [expr {$xb + 0.16}] [expr {$ytop + 0.2}]
        via1 $xb $ytop
        lappend terms [list $xb $ytop $b m2]
        return [expr {$xb + 0.6}]
    }
    via1 $xi [expr {$yb + 0.4}]
    lappend terms [list $xi [expr {$yb + 0.4}] $b m2]
    return [expr {$xi + $w / 2.0 + 0.6}]
}

# The top plate leaves on m4 at its left side; the bottom plate joins the VSS bar on m3. Bars and
# other plates keep 1.34 um from the MIM layer of a capacitor.
proc place_cap {name w l top x yb ytrack0} {
    global terms
    set cell [string map {. p} "dr_bias_cap_${w}_${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    }
    load dr_bias -silent
    set xc [expr {$x + $w / 2.0 + 0.93}]
    place $cell $xc [expr {$yb + $l / 2.0 + 0.2}]
    set xt [expr {$x + 1.6}]
    lappend terms [list $xt [expr {$yb + 0.6}] $top m4]
    lappend terms [list [expr {$xc + 1.5}] $ytrack0 VSS m3]
    rect m3 [expr {$xc}] [expr {$ytrack0 - 0.15}] [expr {$xc + 3}] [expr {$yb + 0.1}]
    return [expr {$x + $w + 1.86}]
}

# CHANNEL
# Every net of the row gets an m3 bar, VSS and VDD first; each terminal drops an m2 stub (or an
# m4 one from a capacitor plate) to its bar. Bars of nets that other channels share run on to
# the m4 column of the net at the right.
proc channel {ytrack0} {
    global terms track_pitch bars
    set nets {VSS VDD}
    foreach t $terms {
        set net [lindex $t 2]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set index 0
    foreach net $nets {
        set xs {}
        foreach t $terms {
            if {[lindex $t 2] eq $net} {lappend xs [lindex $t 0]}
        }
        if {$xs eq ""} continue
        set y [expr {$ytrack0 - $index * $track_pitch}]
        incr index
        foreach t $terms {
            lassign $t x yt tnet layer
            if {$tnet ne $net} continue
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $yt
                via3 $x $y
            } elseif {$layer eq "m2"} {
                rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
                via2 $x $y
            }
        }
        set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set xmax [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $xmin + 1.0)}]
        lappend bars($net) [list $xmin $xmax $y]
    }
    set terms {}
    return [expr {$ytrack0 - $index * $track_pitch}]
}

# BUILD
load dr_bias -silent
set terms {}
set ytop 0.0
set right 0.0

# transistor rows, each in its own tap ring
foreach {row names} $rows {
    set wmax 0
    foreach name $names {
        set wmax [expr {max($wmax, [lindex $dev($name) 1])}]
    }
    set yb [expr {$ytop - $wmax - 1.8}]
    set x 1.5
    foreach name $names {
        set x [expr {[place_mos $name $x $yb] + $gap}]
    }
    set kind [expr {$row eq "p" ? "n" : "p"}]
    tap_ring $kind 0.3 [expr {$yb - 1.1}] [expr {$x + 0.3}] [expr {$yb + $wmax + 1.0}] bottom
    via1 0.9 [expr {$yb - 1.1}]
    lappend terms [list 0.9 [expr {$yb - 1.1}] [expr {$row eq "p" ? "VDD" : "VSS"}] m2]
    set right [expr {max($right, $x + 1.0)}]
    set ytop [expr {[channel [expr {$yb - 2.2}]] - 1.2}]
}

# kit cells, between two taps
set yb [expr {$ytop - 3.5}]
set x 1.0
place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $yb
via1 [expr {$x + 0.23}] [expr {$yb + 2.72}]
lappend terms [list [expr {$x + 0.23}] [expr {$yb + 2.72}] VDD m2]
set x [expr {$x + 0.46}]
foreach {name cell pins} $gates {
    set x [place_gate $cell $pins $x $yb]
}
place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $yb
via1 [expr {$x + 0.23}] $yb
lappend terms [list [expr {$x + 0.23}] $yb VSS m2]
set right [expr {max($right, $x + 1.0)}]
set ytop [expr {[channel [expr {$yb - 1.0}]] - 1.2}]

# resistors in a substrate ring, with the node A switch beside the filter resistor, so node A
# has one short bar in this block and no column
set lmax 0
foreach {name type l nseg a b} $resistors {
    set lmax [expr {max($lmax, $l / double($nseg))}]
}
set yb [expr {$ytop - $lmax - 6.0}]
set x [expr {[place_mos XSWAS 1.5 $yb] + $gap}]
foreach {name type l nseg a b} $resistors {
    set x [expr {[place_res $name $type $l $nseg $a $b $x $yb] + $gap}]
}
tap_ring p 0.3 [expr {$yb - 0.9}] [expr {$x + 0.3}] [expr {$yb + $lmax + 5.2}] bottom
via1 0.9 [expr {$yb - 0.9}]
lappend terms [list 0.9 [expr {$yb - 0.9}] VSS m2]
set right [expr {max($right, $x + 1.0)}]
set ytop [expr {[channel [expr {$yb - 2.0}]] - 1.2}]

# capacitors, two rows
foreach caps [list $capacitors_1 $capacitors_2] {
    set lmax 0
    foreach {name w l top} $caps {
        set lmax [expr {max($lmax, $l)}]
    }
    set yb [expr {$ytop - $lmax - 1.0}]
    set x 1.0
    foreach {name w l top} $caps {
        set x [expr {[place_cap $name $w $l $top $x $yb [expr {$yb - 1.6}]] + 1.6}]
    }
    set right [expr {max($right, $x)}]
    set ytop [expr {[channel [expr {$yb - 1.6}]] - 1.2}]
}

# NET COLUMNS
# One m4 column a net that more than one channel holds
set column 0
foreach net [lsort [array names bars]] {
    set pieces $bars($net)
    if {[llength $pieces] < 2} {
        lassign [lindex $pieces 0] xmin xmax y
        rect m3 $xmin [expr {$y - 0.17}] $xmax [expr {$y + 0.17}]
        continue
    }
    set xcol [expr {$right + 1.0 + $column * 0.8}]
    incr column
    set ys {}
    foreach piece $pieces {
        lassign $piece xmin xmax y
        rect m3 $xmin [expr {$y - 0.17}] [expr {$xcol + 0.21}] [expr {$y + 0.17}]
        via3 $xcol $y
        lappend ys $y
    }
    rect m4 [expr {$xcol - 0.17}] [tcl::mathfunc::min {*}$ys] [expr {$xcol + 0.17}] [tcl::mathfunc::max {*}$ys]
}

# PORTS
# VDDIO has no device in this block; its pin is a lone piece of m3 for the level above.
set index 0
foreach net $ports {
    incr index
    if {$net eq "VDDIO"} {
        rect m3 -3.0 -2.0 -2.0 -1.0
        pin VDDIO $index m3 -3.0 -2.0 -2.0 -1.0
        continue
    }
    lassign [lindex $bars($net) 0] xmin xmax y
    pin $net $index m3 $xmin [expr {$y - 0.17}] [expr {$xmin + 0.4}] [expr {$y + 0.17}]
}

select top cell
gds write build/gds/dr_bias.gds
