drc off
cellname rename (UNNAMED) lna_padcap
source [file join [file dirname [info script]] stripes.tcl]

# PLACEMENT
# Left to right: D_gnd_out and D_gnd_in, each in an n-well island in the p-substrate, then the vss
# p-well over deep n-well with D_down, then D_up in the vdd n-well, which is also the ring that
# isolates the p-well. The pad stripes keep 1 um from their taps. Their sidewall to the taps is then
# about 3 fF, against 25 fF of their own fringe, and at 0.5 um it would be 10 fF.
set gap 0.5
set pad_gap 1.0
set island_space 1.6        ;# n-well to n-well at different potentials, with margin
set deep_space 4.6          ;# deep n-well to an n-well not joined to it needs 4.5 um
set x 1.0
set elements {}
set islands {}
foreach {stripe_net well_net} {sub vss vss sub} {
    set island_left [- $x 0.18]
    add ntap $well_net $tap_width
    add p_stripe $stripe_net $p_width $gap
    add ntap $well_net $tap_width $gap
    lappend islands [list $island_left [+ $x 0.18]]
    set x [+ $x 0.36 $island_space]
}
set x [+ $x [- $deep_space $island_space]]
set well_left [- $x 0.2]
set deep_left [+ $well_left 0.4]
set hole_left [+ $deep_left 1.03]
add ptap vss $tap_width [- $hole_left $x -0.2]
foreach _ {1 2 3 4} {
    add n_stripe pad $n_width $pad_gap
    add ptap vss $tap_width $pad_gap
}
set hole_right [+ $x 0.3]
add ntap vdd $tap_width [+ 0.3 0.18]
foreach _ {1 2 3 4} {
    add p_stripe pad $p_width $pad_gap
    add ntap vdd $tap_width $pad_gap
}
set well_right [+ $x 0.18]
set deep_right [- $well_right 0.4]

# WELLS
set hole_bottom -0.5
set hole_top [+ $length 0.5]
rect dnwell $deep_left [- $hole_bottom 1.03] $deep_right [+ $hole_top 1.03]
rect nwell $well_left [- $hole_bottom 1.43] $well_right [+ $hole_top 1.43]
rect pwell $hole_left $hole_bottom $hole_right $hole_top
foreach island $islands {
    lassign $island left right
    rect nwell $left -0.18 $right [+ $length 0.18]
}

# Only sub taps the p-substrate, by a ring around the cell
set ring_left 0.0
set ring_bottom [- $hole_bottom 1.43 0.335]
set ring_top [+ $hole_top 1.43 0.335]
set ring_right [+ $well_right 0.335]
tap_path psd psc [list $ring_left $ring_bottom $ring_right $ring_bottom $ring_right $ring_top $ring_left $ring_top $ring_left $ring_bottom]

# STRAPS
# vss and vdd meet their taps and stripes at both ends, on buses beyond the stripes,
# so that no vss or vdd metal crosses a pad stripe. pad and sub cross on metal2 straps in rows, via1
# under each crossing. Each pad strap adds about 6 fF to the pad and S11 has little margin left at
# slow_hot, so there are only two, a quarter of the length from each end.
set pad_rows {5.0 15.0}
set sub_rows {2.5 7.5 12.5 17.5}
set spans [strap_elements $elements [dict create pad $pad_rows sub $sub_rows]]

foreach net {pad sub} rows [list $pad_rows $sub_rows] {
    set ends [dict get $spans $net]
    foreach y $rows {
        rect m2 [min {*}$ends] [- $y [/ $strap_height 2]] [max {*}$ends] [+ $y [/ $strap_height 2]]
    }
}
# The substrate ring meets the sub straps on its left side
foreach y $sub_rows {
    set y0 [- $y [/ $strap_height 2]]
    set y1 [+ $y [/ $strap_height 2]]
    rect m1 [- $ring_left 0.2] $y0 [+ $ring_left 0.2] $y1
    rect via1 [- $ring_left 0.13] [+ $y0 0.03] [+ $ring_left 0.13] [- $y1 0.03]
    rect m2 [- $ring_left 0.2] $y0 [min {*}[dict get $spans sub]] $y1
}
supply_buses $spans

# PORTS
proc port {name type net y0 y1} {
    global spans
    set ends [dict get $spans $net]
    pin $name $type [min {*}$ends] $y0 [max {*}$ends] $y1
}
set half [/ $strap_height 2]
port pad m2 pad [- [lindex $pad_rows 0] $half] [+ [lindex $pad_rows 0] $half]
port sub m2 sub [- [lindex $sub_rows 0] $half] [+ [lindex $sub_rows 0] $half]
port vss m2 vss {*}$bus_bottom
port vdd m2 vdd {*}$bus_bottom

gds write lna_padcap
quit -noprompt
