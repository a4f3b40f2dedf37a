# DRAWING HELPERS
# Coordinates are in um. Contact areas are drawn as Magic contact types, which already hold the
# cut and its minimum enclosure, so the helpers add only the extra enclosure on one axis.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# via1 on a vertical m2 wire: m1 gets the wider enclosure across, m2 along
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 on a vertical m2 wire and a horizontal m3 wire
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3 on a horizontal m3 wire and a vertical m4 wire
proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via1 with the wider enclosure along a vertical m2 wire on both metals, for tight contact rows
proc via1v {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m1 to m3 stack
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Magic cuts a long contact area into an array of cuts
proc via1_bar {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# TAP RING
# Drawn on the centre line x1 y1 x2 y2; kind p is a substrate ring, kind n an n-well ring.
# Its li is continuous; one side may carry an m1 strap with contacts along it.
proc tap_ring {kind x1 y1 x2 y2 {strap ""}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect $cont [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect $cont [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
    if {$strap ne ""} {
        set y [expr {$strap eq "bottom" ? $y1 : $y2}]
        rect m1 [expr {$x1 + 0.3}] [expr {$y - 0.165}] [expr {$x2 - 0.3}] [expr {$y + 0.165}]
        rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    }
}

# DEVICES
# One cell a device, drawn by the kit's generator at the cell origin, with no guard ring of its own
proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params {guard 0}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Finger pitch and gate-contact offset of the generator, rounded to the 10 nm grid as Magic draws them
proc pitch {l} {
    return [expr {ceil((max($l, 0.185) + 0.29) * 100.0 - 1e-6) / 100.0}]
}

proc pad_offset {type w} {
    return [expr {$w / 2.0 + ([string match *pfet* $type] ? 0.32 : 0.275)}]
}

# x of diffusion contact k (0 to nf) of a device centred at x0
proc contact_x {x0 l nf k} {
    if {$nf == 1} {
        return [expr {$x0 + ($k - 0.5) * ($l + 0.29)}]
    }
    return [expr {$x0 + ($k - $nf / 2.0) * [pitch $l]}]
}

# SOURCE AND DRAIN STUBS
# Even contacts are drains and odd ones sources, as the generator alternates them. Each contact
# gets a via1 in its upper or lower half and an m2 stub to the given y; drains and sources leave on
# opposite sides, so no two neighbouring vias share a row.
proc stubs {x0 y0 w l nf drain_to source_to} {
    set half [expr {$w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [contact_x $x0 $l $nf $k]
        set to [expr {$k % 2 == 0 ? $drain_to : $source_to}]
        if {$to eq ""} continue
        if {$to > $y0} {
            set yv [expr {$y0 + $half - 0.13}]
            rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $to
        } else {
            set yv [expr {$y0 - $half + 0.13}]
            rect m2 [expr {$x - 0.13}] $to [expr {$x + 0.13}] $yv
        }
        via1 $x $yv
    }
}

# m1 gate strap over the top (or bottom) row of gate contacts, from xa to xb
proc gate_strap {type x0 y0 w side xa xb} {
    set y [expr {$y0 + ($side eq "top" ? 1 : -1) * [pad_offset $type $w]}]
    rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    return $y
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
