drc off
source [file join [file dirname [info script]] stripes.tcl]

proc place {cell x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$args child 0 0
}

proc draw {cell device parameters} {
    cellname create $cell
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# DEVICES
# The kit has no generator for a 4 um res_high_po, so R_leak is drawn by the 5.73 um one at w 4, and
# Magic extracts it as the plain res_high_po of the schematic.
set c1_side 23.5
set c2_side 28
draw lna_outmatch_c1 sky130_fd_pr__cap_mim_m3_1 [list w $c1_side l $c1_side]
draw lna_outmatch_c2 sky130_fd_pr__cap_mim_m3_1 [list w $c2_side l $c2_side]
draw lna_outmatch_rc2 sky130_fd_pr__res_generic_po {w 40 l 1 guard 0}
draw lna_outmatch_rleak sky130_fd_pr__res_high_po_5p73 {w 4 l 4 guard 0}

cellname create lna_outmatch
load lna_outmatch

# DIODE STRIPES
# D_down's p+ stripes on vss lie in an n-well island on out, and D_up's p+ stripes on out in a vdd
# n-well, each between its well's taps and 1 um from them as on the input pad, so that rs_int holds.
# out runs up between the two wells to C1's bottom plate.
set pad_gap 1.0
set spine_width 1.2
set x 1.0
set elements {}
set island_left [- $x 0.18]
add ntap out $tap_width
foreach _ {1 2 3 4} {
    add p_stripe vss $p_width $pad_gap
    add ntap out $tap_width $pad_gap
}
set island_right [+ $x 0.18]
rect nwell $island_left -0.18 $island_right [+ $length 0.18]
set x [+ $island_right 0.3]
set spine_left [+ $x 0.35]
set spine_right [+ $spine_left $spine_width]
set well_left [+ $spine_right 0.22]
add ntap vdd $tap_width [- [+ $well_left 0.18] $x]
foreach _ {1 2 3 4} {
    add p_stripe out $p_width $pad_gap
    add ntap vdd $tap_width $pad_gap
}
set well_right [+ $x 0.18]
rect nwell $well_left -0.18 $well_right [+ $length 0.18]

# STRAPS
# As on the input pad: vss and vdd on buses beyond the stripe ends, out on two metal2 rows a quarter
# of the length from each end.
set out_rows {5.0 15.0}
set spans [strap_elements $elements [dict create out $out_rows]]
supply_buses $spans

set out_left [min {*}[dict get $spans out]]
set out_right [max {*}[dict get $spans out]]
set plate_bottom 22.5
foreach y $out_rows {
    rect m2 $out_left [- $y [/ $strap_height 2]] $out_right [+ $y [/ $strap_height 2]]
}
rect m2 $spine_left [- [lindex $out_rows 0] [/ $strap_height 2]] $spine_right [- $plate_bottom 0.2]
rect m3 $spine_left [- $plate_bottom 1.0] $spine_right $plate_bottom
rect via2 [+ $spine_left 0.1] [- $plate_bottom 0.9] [- $spine_right 0.1] [- $plate_bottom 0.3]

# CAPACITORS
# C1's bottom plate is out. Its contact strip on metal4 at the right joins C2's top plate across the
# gap, which keeps C2's MIM 1.34 um from C1's bottom plate (capm.11).
set c1_half [/ $c1_side 2.0]
set c2_half [/ $c2_side 2.0]
set c1_x [+ 1.0 $c1_half 0.93]
set c1_y [+ $plate_bottom $c1_half 0.2]
set c2_left [+ $c1_x $c1_half 0.93 1.2]
set c2_x [+ $c2_left $c2_half 0.93]
set c2_y [+ $plate_bottom $c2_half 0.2]
set c2_right [+ $c2_x $c2_half 0.93]
place lna_outmatch_c1 $c1_x $c1_y
place lna_outmatch_c2 $c2_x $c2_y
rect m4 [+ $c1_x $c1_half 0.43] [- $c2_y $c2_half -0.2] [+ $c2_left 0.85] [+ $c1_y $c1_half 0.14]

# RESISTORS
# R_c2 stands beside C2, with C2's bottom plate carried on metal3 over its left head
set rc2_x [+ $c2_right 0.5 2.65]
set rc2_y [+ $plate_bottom 8.2]
place lna_outmatch_rc2 $rc2_x $rc2_y 90
set head_left [- $rc2_x 2.6]
set head_right [- $rc2_x 0.555]
set head_top [+ $rc2_y 19.98]
rect m3 [- $c2_right 0.2] $plate_bottom $head_right [- $head_top 0.1]
rect via2 [+ $head_left 0.1] [+ $plate_bottom 0.1] [- $head_right 0.1] [- $head_top 0.2]
rect via1 [+ $head_left 0.1] [+ $plate_bottom 0.1] [- $head_right 0.1] [- $head_top 0.2]

# R_leak from the upper out row to vss
set rleak_x [+ $well_right 1.5 2.2]
set rleak_y [+ [lindex $out_rows 1] -3.0]
place lna_outmatch_rleak $rleak_x $rleak_y
set y0 [- [lindex $out_rows 1] [/ $strap_height 2]]
set y1 [+ [lindex $out_rows 1] [/ $strap_height 2]]
rect m2 $out_right $y0 [+ $rleak_x 1.98] $y1
rect via1 [- $rleak_x 1.88] [+ $y0 0.1] [+ $rleak_x 1.88] [- $y1 0.1]

# SUBSTRATE RING
# vss is the only ground that taps the substrate, by a ring around the cell
set ring_left 0.0
set ring_bottom [- [lindex $bus_bottom 0] 0.66]
set ring_right [+ $rc2_x 2.67 0.715]
set ring_top [max [+ $c2_y $c2_half 0.8] [+ $rc2_y 19.98 0.62]]
tap_path psd psc [list $ring_left $ring_bottom $ring_right $ring_bottom $ring_right $ring_top $ring_left $ring_top $ring_left $ring_bottom]

foreach bus [list $bus_bottom $bus_top] {
    rect m1 $ring_left [lindex $bus 0] [+ [min {*}[dict get $spans vss]] 0.2] [lindex $bus 1]
}
rect m1 [+ $rc2_x 0.555] [- $rc2_y 19.98] $ring_right [+ $rc2_y 19.98]
rect m1 [- $rleak_x 0.85] $ring_bottom [+ $rleak_x 0.85] [- $rleak_y 2.5]

# PORTS
# C1's top plate belongs to its own cell, so d's label gets metal4 of the top cell under it
set d_left [- $c1_x $c1_half -0.5]
rect m4 $d_left [- $c1_y 1.0] [+ $d_left 1.0] [+ $c1_y 1.0]
pin d m4 $d_left [- $c1_y 1.0] [+ $d_left 1.0] [+ $c1_y 1.0]
pin out m4 [+ $c1_x $c1_half 0.5] [- $c1_y 1.0] [+ $c1_x $c1_half 1.5] [+ $c1_y 1.0]
foreach net {vdd vss} {
    set ends [dict get $spans $net]
    pin $net m2 [+ [min {*}$ends] 0.1] [lindex $bus_bottom 0] [- [max {*}$ends] 0.1] [lindex $bus_bottom 1]
}

gds write lna_outmatch
quit -noprompt
