namespace path {::tcl::mathop ::tcl::mathfunc}

# HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {type x0 y0 x1 y1} {
    box values [um [min $x0 $x1]] [um [min $y0 $y1]] [um [max $x0 $x1]] [um [max $y0 $y1]]
    paint $type
}

proc pin {name type x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $type
}

# Tap along a path of centre points, strapped on metal1
proc tap_path {tap contact points} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [+ $i 3]] x0 y0 x1 y1
        foreach {type half} [list $tap 0.205 li 0.165 $contact 0.085 m1 0.145 mcon 0.085] {
            rect $type [- [min $x0 $x1] $half] [- [min $y0 $y1] $half] [+ [max $x0 $x1] $half] [+ [max $y0 $y1] $half]
        }
    }
}

# STRIPES
# Every stripe and tap runs the full length, contacted and covered by metal1 all along. x is the left
# edge. A diode stripe has a narrow li and metal1 over its contacts, because each edge of pad metal
# adds fringe capacitance to the well under it. A tap has three contact columns.
set length 20.0
set tap_width 0.97
set n_width 0.45
set p_width 0.63

proc tap {diffusion contact x} {
    global length tap_width
    rect $diffusion $x 0 [+ $x $tap_width] $length
    rect li [+ $x 0.04] 0.04 [+ $x 0.93] [- $length 0.04]
    rect $contact [+ $x 0.06] 0.12 [+ $x 0.91] [- $length 0.12]
    rect m1 [+ $x 0.005] 0 [+ $x 0.965] $length
    rect mcon [+ $x 0.04] 0.06 [+ $x 0.93] [- $length 0.06]
}

proc n_stripe {x} {
    global length
    rect ndiode $x 0 [+ $x 0.45] $length
    rect li [+ $x 0.14] -0.02 [+ $x 0.31] [+ $length 0.02]
    rect ndic [+ $x 0.14] 0.06 [+ $x 0.31] [- $length 0.06]
    rect m1 [+ $x 0.08] 0 [+ $x 0.37] $length
    rect mcon [+ $x 0.14] 0.06 [+ $x 0.31] [- $length 0.06]
}

proc p_stripe {x} {
    global length
    rect pdiode $x 0 [+ $x 0.63] $length
    rect li [+ $x 0.05] -0.02 [+ $x 0.58] [+ $length 0.02]
    rect pdic [+ $x 0.06] 0.06 [+ $x 0.57] [- $length 0.06]
    rect m1 [+ $x 0.02] 0 [+ $x 0.61] $length
    rect mcon [+ $x 0.05] 0.06 [+ $x 0.58] [- $length 0.06]
}

# Places an element of the row at x, after space, and moves x past it
proc add {kind net width {space 0}} {
    global x elements
    set x [+ $x $space]
    lappend elements [list $kind $net $x]
    set x [+ $x $width]
}

# STRAPS
# Each element meets vss or vdd on buses beyond the stripe ends, so that no supply metal crosses a pad
# stripe, and any other net on metal2 rows, via1 under each crossing. rows maps each such net to the
# centres of its rows. Returns each net's span, for its buses and rows.
set strap_height 1.6
set bus_height 1.2
set bus_bottom [list [- -0.14 $bus_height] -0.14]
set bus_top [list [+ $length 0.14] [+ $length 0.14 $bus_height]]

proc strap_elements {elements rows} {
    global strap_height bus_bottom bus_top
    set spans {}
    foreach element $elements {
        lassign $element kind net left
        switch $kind {
            ptap { tap psd psc $left; set centre [+ $left 0.485]; set half 0.45; set metal 0.48 }
            ntap { tap nsd nsc $left; set centre [+ $left 0.485]; set half 0.45; set metal 0.48 }
            n_stripe { n_stripe $left; set centre [+ $left 0.225]; set half 0.45; set metal [expr {$net eq "vss" ? 0.48 : 0.145}] }
            p_stripe { p_stripe $left; set centre [+ $left 0.315]; set half 0.615; set metal 0.295 }
        }
        if {$net in {vss vdd}} {
            rect m1 [- $centre $metal] [lindex $bus_bottom 0] [+ $centre $metal] [lindex $bus_top 1]
        } else {
            foreach y [dict get $rows $net] {
                set y0 [- $y [/ $strap_height 2]]
                set y1 [+ $y [/ $strap_height 2]]
                rect m1 [- $centre $half 0.03] $y0 [+ $centre $half 0.03] $y1
                rect via1 [- $centre $half] $y0 [+ $centre $half] $y1
            }
        }
        dict lappend spans $net [- $centre $half 0.1] [+ $centre $half 0.1]
    }
    return $spans
}

proc supply_buses {spans} {
    global bus_bottom bus_top
    foreach net {vss vdd} {
        set ends [dict get $spans $net]
        set x0 [+ [min {*}$ends] 0.1]
        set x1 [- [max {*}$ends] 0.1]
        foreach bus [list $bus_bottom $bus_top] {
            lassign $bus y0 y1
            rect m1 $x0 $y0 $x1 $y1
            rect m2 $x0 $y0 $x1 $y1
            rect via1 [+ $x0 0.03] $y0 [- $x1 0.03] $y1
        }
    }
}
