proc um {value} { return [format %.3fum $value] }

proc rect {type x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $type
}

proc place {cell x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$args child 0 0
}

proc draw {cell device parameters} {
    cellname create $cell
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# Vias from metal "from" up to metal "to", centred on x y
proc stack {x y from to {size 0.5}} {
    set h [expr {$size / 2}]
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
        if {$level < $to} { rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    }
}

# Tap along a straight centre line, with metal1 over it
proc tap {contact diffusion x0 y0 x1 y1} {
    set h 0.085
    rect li [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    rect $diffusion [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    if {$x0 == $x1} {
        set cut [list [expr {$x0 - $h}] [expr {$y0 + 0.3}] [expr {$x1 + $h}] [expr {$y1 - 0.3}]]
        set metal [list [expr {$x0 - 0.115}] [expr {$y0 + 0.24}] [expr {$x1 + 0.115}] [expr {$y1 - 0.24}]]
    } else {
        set cut [list [expr {$x0 + 0.3}] [expr {$y0 - $h}] [expr {$x1 - 0.3}] [expr {$y1 + $h}]]
        set metal [list [expr {$x0 + 0.24}] [expr {$y0 - 0.115}] [expr {$x1 - 0.24}] [expr {$y1 + 0.115}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
    rect m1 {*}$metal
}

proc bus {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc label_port {name type x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $type
}

# DEVICES
draw lna_core_finger sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0}
draw lna_core_mim sky130_fd_pr__cap_mim_m3_1 {w 29 l 29}
set res_l 2.3              ;# R_gnd: 28 ohm of body, 72 ohm of heads
set damp_l 8.1             ;# R_cas_damp: 98 ohm of body, 72 ohm of heads
draw lna_core_rpoly sky130_fd_pr__res_generic_po [list w 4 l $res_l guard 0]
draw lna_core_rdamp sky130_fd_pr__res_generic_po [list w 4 l $damp_l guard 0]
draw lna_core_rdec sky130_fd_pr__res_generic_po {w 44 l 1.65 guard 0}
draw lna_core_rcas sky130_fd_pr__res_high_po_0p35 {w 0.35 l 21}

cellname create lna_core
load lna_core

# MERGED STACKS
# Each stack is source, M1's gate, d1, M2's gate and drain on one diffusion, and neighbours mirror so
# that they share source and drain columns. Column c lies at c times the pitch, sources on even c.
set stacks 120
set column 0.29         ;# contacted source or drain
set gate_l 0.15
set d1_length 0.21      ;# poly spacing, the shortest diffusion without a contact
set pitch [expr {$column + 2 * $gate_l + $d1_length}]
set last [expr {$stacks * $pitch}]
set gate_offset [expr {($column + $gate_l) / 2}]
set endcap 1.13         ;# open gate end, 0.13 past the diffusion
set strap_y0 [expr {$endcap + $d1_length}]   ;# poly strap, one poly spacing beyond the other gate's end
set strap_y1 1.67
set contact_y 1.505     ;# one poly contact on the strap at each gate
set dummy_offset 0.88   ;# dummy on its own diffusion, clear of the end source
set rail 2.0            ;# body rail beside the dummies

rect ndiff -0.145 -1.0 [expr {$last + 0.145}] 1.0

# Gates: M1's side is -1, strapped below, and M2's is 1, strapped above
for {set c 0} {$c < $stacks} {incr c} {
    set near [expr {$c * $pitch + $gate_offset}]
    set far [expr {($c + 1) * $pitch - $gate_offset}]
    if {$c % 2} { set gates [list $far -1 $near 1] } else { set gates [list $near -1 $far 1] }
    foreach {x side} $gates {
        set x0 [expr {$x - $gate_l / 2}]
        set x1 [expr {$x + $gate_l / 2}]
        rect nfet $x0 -1.0 $x1 1.0
        rect poly $x0 [expr {$side * 1.0}] $x1 [expr {$side * $strap_y0}]
        rect poly $x0 [expr {-$side * 1.0}] $x1 [expr {-$side * $endcap}]
        rect pc [expr {$x - 0.085}] [expr {$side * ($contact_y - 0.085)}] [expr {$x + 0.085}] [expr {$side * ($contact_y + 0.085)}]
        rect mcon [expr {$x - 0.085}] [expr {$side * ($contact_y - 0.085)}] [expr {$x + 0.085}] [expr {$side * ($contact_y + 0.085)}]
    }
}
set first1 $gate_offset
set last1 [expr {$last - $gate_offset}]
set first2 [expr {$pitch - $gate_offset}]
set last2 [expr {$last - $pitch + $gate_offset}]
foreach {x0 x1 side} [list $first1 $last1 -1 $first2 $last2 1] {
    rect poly [expr {$x0 - 0.135}] [expr {$side * $strap_y0}] [expr {$x1 + 0.135}] [expr {$side * $strap_y1}]
    rect li [expr {$x0 - 0.165}] [expr {$side * ($contact_y - 0.095)}] [expr {$x1 + 0.165}] [expr {$side * ($contact_y + 0.095)}]
}

# Source and drain columns, sources to the lower bus and drains to the upper. Metal1 covers only the
# half of a column that meets its bus, so that s and d face each other on local interconnect alone.
for {set c 0} {$c <= $stacks} {incr c} {
    set x [expr {$c * $pitch}]
    set side [expr {$c % 2 ? 1 : -1}]
    rect ndc [expr {$x - 0.085}] -0.935 [expr {$x + 0.085}] 0.935
    rect li [expr {$x - 0.085}] -1.02 [expr {$x + 0.085}] 1.02
    rect mcon [expr {$x - 0.085}] [expr {$side * 0.26}] [expr {$x + 0.085}] [expr {$side * 0.805}]
    rect m1 [expr {$x - 0.115}] [expr {$side * 0.2}] [expr {$x + 0.115}] [expr {$side * 1.0}]
    rect m1 [expr {$x - 0.13}] [expr {$side * 0.54}] [expr {$x + 0.13}] [expr {$side * 0.96}]
    rect via1 [expr {$x - 0.13}] [expr {$side * 0.6}] [expr {$x + 0.13}] [expr {$side * 0.9}]
}

# The buses keep to the outer halves of the row, a micron apart, to hold the coupling from d to s down
foreach side {1 -1} {
    rect m2 -0.38 [expr {$side * 0.5}] [expr {$last + 0.38}] [expr {$side * 1.0}]
    rect via2 -0.22 [expr {$side * 0.59}] [expr {$last + 0.22}] [expr {$side * 0.91}]
}

# Dummies, gate, source and drain shorted to the body rail
foreach x [list [expr {-$dummy_offset}] [expr {$last + $dummy_offset}]] {
    place lna_core_finger $x 0
    rect m1 [expr {$x - 0.335}] -1.39 [expr {$x + 0.335}] 1.39
}
rect m1 -$rail -0.6 -$dummy_offset 0.6
rect m1 [expr {$last + $dummy_offset}] -0.6 [expr {$last + $rail}] 0.6

# M1's strap carries the whole gate from one end, so it is widened on metal1 to metal3. M2's gate is fed
# through R_cas_damp, so its strap stays narrow to keep d off g2.
set edge_left -7.115     ;# outer edges of the substrate ring's metal1
set edge_right 186.115
set edge_bottom -5.715
set g_y0 -3.9           ;# metal2 of g, clear of the vss_out bus
set g_y1 -5.2           ;# metal3 of g, under the s plate
rect m1 -0.165 -2.36 [expr {$last + 0.165}] -1.36
rect via1 -0.105 -2.3 [expr {$last + 0.105}] -1.42
rect m2 $edge_left $g_y0 [expr {$last + 0.38}] -1.39
rect via2 [expr {$edge_left + 0.2}] [expr {$g_y0 + 0.16}] [expr {$last + 0.2}] -1.55
rect m3 $edge_left $g_y1 [expr {$last + 0.38}] -1.4
rect m1 [expr {$first2 - 0.115}] 1.36 [expr {$last + 0.165}] 1.79
rect m2 [expr {$last - 0.6}] 1.36 [expr {$last + 0.8}] 1.79
rect via1 [expr {$last - 0.6}] 1.42 [expr {$last + 0.105}] 1.73

# M1 WELL
# M2 shares M1's p-well over the deep n-well
set ring_x0 -$rail
set ring_x1 [expr {$last + $rail}]
set ring_y 2.65
foreach x [list $ring_x0 $ring_x1] { tap psc psd $x -$ring_y $x $ring_y }
foreach y [list -$ring_y $ring_y] { tap psc psd $ring_x0 $y $ring_x1 $y }

set well_in 0.4         ;# p-tap to n-well
set well_width 1.5
set deep_in 1.05        ;# n-well inside the deep n-well edge
set well_x0 [expr {$ring_x0 - $well_in}]
set well_x1 [expr {$ring_x1 + $well_in}]
set well_y [expr {$ring_y + $well_in}]
rect dnwell [expr {$well_x0 - $deep_in}] [expr {-$well_y - $deep_in}] [expr {$well_x1 + $deep_in}] [expr {$well_y + $deep_in}]
rect nwell [expr {$well_x0 - $well_width}] [expr {-$well_y - $well_width}] [expr {$well_x1 + $well_width}] -$well_y
rect nwell [expr {$well_x0 - $well_width}] $well_y [expr {$well_x1 + $well_width}] [expr {$well_y + $well_width}]
rect nwell [expr {$well_x0 - $well_width}] -$well_y $well_x0 $well_y
rect nwell $well_x1 -$well_y [expr {$well_x1 + $well_width}] $well_y
set tap_x0 [expr {$well_x0 - 0.6}]
set tap_x1 [expr {$well_x1 + 0.6}]
set tap_y [expr {$well_y + 0.6}]
foreach x [list $tap_x0 $tap_x1] { tap nsc nsd $x -$tap_y $x $tap_y }
foreach y [list -$tap_y $tap_y] { tap nsc nsd $tap_x0 $y $tap_x1 $y }

# TRANSISTOR WIRING
# s on a metal4 plate down to the bottom edge, over g's metal3
set plate_x0 -0.38
set plate_x1 [expr {$last + 0.38}]
rect m3 $plate_x0 -1.0 $plate_x1 -0.5
rect via3 -0.22 -0.91 [expr {$last + 0.22}] -0.59
rect m4 $plate_x0 $edge_bottom $plate_x1 -0.5

# d along the row on metal3, up at its right end, and over the resistors to the right edge
set d_y0 8.05
set d_y1 [expr {$d_y0 + 2.9}]
set riser_x0 [expr {$last - 3.0}]
rect m3 $plate_x0 0.5 $plate_x1 2.0
rect m3 $riser_x0 0.5 $plate_x1 $d_y1
rect via2 [expr {$riser_x0 + 0.2}] [expr {$d_y0 + 0.2}] [expr {$last + 0.2}] [expr {$d_y1 - 0.2}]
rect m2 $riser_x0 $d_y0 $edge_right $d_y1
rect m1 [expr {$ring_x1 + 0.5}] $d_y0 [expr {$edge_right - 1.0}] $d_y1
rect via1 [expr {$ring_x1 + 0.6}] [expr {$d_y0 + 0.1}] [expr {$edge_right - 1.1}] [expr {$d_y1 - 0.1}]

# vdd to the n-well ring
stack $tap_x0 $tap_y 1 4

# RESISTORS
# The generic poly resistor's heads lie 0.05 to 2.1 beyond each end of its body
set res_x [expr {$last + 11.44}]
set res_end [expr {$res_l / 2}]
set damp_end [expr {$damp_l / 2}]
set g2_y 5.9
place lna_core_rpoly $res_x 0 90
place lna_core_rdamp $res_x $g2_y 90
set rcas_x [expr {$last + 32.94}]
place lna_core_rcas $rcas_x $g2_y 90

# R_gnd, with vss_in from the p-well ring and down to the bottom edge
set vss_in_x [expr {$ring_x1 + 0.65}]
stack $ring_x1 0 1 2 0.3
rect m2 $ring_x1 -0.6 [expr {$res_x - $res_end - 0.45}] 0.6
rect m2 $vss_in_x $edge_bottom [expr {$vss_in_x + 2.9}] 0.6
rect via1 [expr {$res_x - $res_end - 1.55}] -0.3 [expr {$res_x - $res_end - 0.55}] 0.3
rect m1 [expr {$res_x + $res_end + 0.15}] $edge_bottom [expr {$res_x + $res_end + 1.95}] -1.9

# g2 to R_cas_damp, and under it to R_cas
rect m2 [expr {$last + 0.8}] 1.36 [expr {$res_x - $damp_end - 0.15}] [expr {$g2_y + 1.56}]
rect via1 [expr {$res_x - $damp_end - 1.55}] [expr {$g2_y - 1.5}] [expr {$res_x - $damp_end - 0.55}] [expr {$g2_y + 1.5}]
rect m2 [expr {$res_x - $damp_end - 0.15}] [expr {$g2_y - 3.2}] [expr {$rcas_x - 11.0}] [expr {$g2_y - 2.4}]
rect m2 [expr {$rcas_x - 12.3}] [expr {$g2_y - 3.2}] [expr {$rcas_x - 11.0}] [expr {$g2_y + 0.3}]
rect m1 [expr {$rcas_x - 12.3}] [expr {$g2_y - 0.3}] [expr {$rcas_x - 10.4}] [expr {$g2_y + 0.3}]
rect via1 [expr {$rcas_x - 12.1}] [expr {$g2_y - 0.13}] [expr {$rcas_x - 11.2}] [expr {$g2_y + 0.13}]

# R_cas body ring to the substrate ring
rect mcon [expr {$rcas_x - 6.0}] [expr {$g2_y - 0.825}] [expr {$rcas_x - 4.0}] [expr {$g2_y - 0.655}]
rect m1 [expr {$rcas_x - 6.06}] $edge_bottom [expr {$rcas_x - 3.94}] [expr {$g2_y - 0.625}]

# MIM BANK
# The unit's bottom plate spans 15.43 either side and 14.7 above and below its centre. Its top
# plate runs from 15.035 left to 13.575 right and 14.305 above and below, and the bottom plate's
# contact strip lies on its right.
set mim_x 9.0
set mim_y [expr {$d_y1 + 15.85}]   ;# MIM cap 1.34 clear of the d plate on metal3
set mim_dx 32.06
set mim_dy 30.6
set bank {
    dec dec dec cas dec dec
    dec dec dec cas dec dec
    dec dec dec dec dec dec
    dec dec dec dec dec dec
    dec dec rf  rf  rf  rf
}
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [expr {$mim_x + $col * $mim_dx}]
        set y [expr {$mim_y + $row * $mim_dy}]
        set kind [lindex $bank [expr {$row * 6 + $col}]]
        set right [lindex $bank [expr {$row * 6 + $col + 1}]]
        set above [lindex $bank [expr {$row * 6 + $col + 6}]]
        place lna_core_mim $x $y

        # Bottom plates
        if {$col < 5 && $right eq $kind} {
            rect m3 [expr {$x + 15.43}] [expr {$y - 14.7}] [expr {$x + $mim_dx - 15.43}] [expr {$y + 14.7}]
        }
        if {$row < 4 && $above eq $kind} {
            rect m3 [expr {$x - 15.43}] [expr {$y + 14.7}] [expr {$x + 15.43}] [expr {$y + $mim_dy - 14.7}]
        }

        # Top plates, up each column but apart between C_cas and C_dec
        if {$row < 4 && ($kind eq "cas") == ($above eq "cas")} {
            rect m4 [expr {$x - 15.035}] [expr {$y + 14.305}] [expr {$x + 13.575}] [expr {$y + $mim_dy - 14.305}]
        }
        if {$row == 4} {
            rect m4 [expr {$x - 15.035}] [expr {$y + 14.305}] [expr {$x + 13.575}] [expr {$y + 15.5}]
        }
    }
}

# Feeds to the band below
set bank_y [expr {$mim_y - 14.305}]
rect m4 [expr {$tap_x0 - 0.35}] $tap_y [expr {$tap_x0 + 0.35}] $bank_y
stack [expr {$res_x + $damp_end + 1.05}] [expr {$g2_y + 0.8}] 1 4
rect m4 [expr {$res_x + $damp_end + 0.55}] [expr {$g2_y + 0.8}] [expr {$res_x + $damp_end + 1.55}] $bank_y
stack [expr {$rcas_x + 11.5}] $g2_y 1 4
rect m4 [expr {$rcas_x + 11.0}] $g2_y [expr {$rcas_x + 12.0}] $bank_y
rect m3 [expr {$res_x - $res_end - 1.95}] -0.6 [expr {$res_x - $res_end - 0.55}] [expr {$mim_y - 14.7}]
rect via2 [expr {$res_x - $res_end - 1.85}] -0.45 [expr {$res_x - $res_end - 0.65}] 0.45

# SUPPLY BAND
# R_dec sits over C_dec's two top-left units, and its far end joins C_rf's bottom plates in a
# vss_out bus beside the vdd and vss_out ports, so the decoupling loops stay short.
set plate_top [expr {$mim_y + 4 * $mim_dy + 14.7}]
set rdec_x [expr {$mim_x + $mim_dx / 2}]
set rdec_y [expr {$plate_top + 4.4}]
set rdec_w 21.98
place lna_core_rdec $rdec_x $rdec_y
foreach side {-1 1} {
    rect m2 [expr {$rdec_x - $rdec_w}] [expr {$rdec_y + $side * 0.88}] [expr {$rdec_x + $rdec_w}] [expr {$rdec_y + $side * 2.925}]
    rect via1 [expr {$rdec_x - $rdec_w + 0.2}] [expr {$rdec_y + $side * 1.05}] [expr {$rdec_x + $rdec_w - 0.2}] [expr {$rdec_y + $side * 2.75}]
    rect via2 [expr {$rdec_x - $rdec_w + 0.3}] [expr {$rdec_y + $side * 1.1}] [expr {$rdec_x + $rdec_w - 0.3}] [expr {$rdec_y + $side * 2.7}]
}
rect m3 [expr {$rdec_x - $rdec_w}] $plate_top [expr {$rdec_x + $rdec_w}] [expr {$rdec_y - 0.88}]

set ring_top [expr {$rdec_y + 3.6}]
set edge_top [expr {$ring_top + 0.115}]
rect m3 [expr {$rdec_x - $rdec_w}] [expr {$rdec_y + 0.88}] $edge_right $edge_top
set rf_x [expr {$mim_x + 2 * $mim_dx}]
rect m3 [expr {$rf_x - 15.43}] $plate_top [expr {$mim_x + 5 * $mim_dx + 15.43}] [expr {$rdec_y + 0.88}]
rect m4 $edge_left [expr {$plate_top + 0.45}] [expr {$edge_right - 2.1}] $edge_top

# SUBSTRATE RING
set ring_left [expr {$edge_left + 0.115}]
set ring_right [expr {$edge_right - 0.115}]
set ring_bottom [expr {$edge_bottom + 0.115}]
foreach x [list $ring_left $ring_right] { tap psc psd $x $ring_bottom $x $ring_top }
foreach y [list $ring_bottom $ring_top] { tap psc psd $ring_left $y $ring_right $y }
for {set x -4.0} {$x < 182.0} {set x [expr {$x + 2.0}]} { stack $x $ring_top 1 3 }

# The sides carry R_gnd's return to the vss_out bus. They keep clear of the s plate, and break
# where g, vss_in and d cross.
set bus_w 1.6
bus $edge_left $edge_bottom [expr {$plate_x0 - 0.5}] [expr {$edge_bottom + $bus_w}]
bus [expr {$vss_in_x + 3.4}] $edge_bottom $edge_right [expr {$edge_bottom + $bus_w}]
bus $edge_left -1.05 [expr {$edge_left + $bus_w}] $edge_top
bus [expr {$edge_right - $bus_w}] $edge_bottom $edge_right [expr {$d_y0 - 0.45}]
bus [expr {$edge_right - $bus_w}] [expr {$d_y1 + 0.45}] $edge_right $edge_top

# PORTS
label_port g m2 $edge_left -3.0 [expr {$edge_left + 0.6}] -2.0
label_port s m4 10.0 $edge_bottom 40.0 [expr {$edge_bottom + 0.5}]
label_port d m2 [expr {$edge_right - 0.6}] $d_y0 $edge_right $d_y1
label_port vdd m4 80.0 [expr {$edge_top - 0.6}] 110.0 $edge_top
label_port vss_in m2 $vss_in_x $edge_bottom [expr {$vss_in_x + 2.9}] [expr {$edge_bottom + 0.5}]
label_port vss_out m3 [expr {$edge_right - 1.6}] [expr {$edge_top - 2.0}] $edge_right $edge_top

gds write lna_core.gds
quit -noprompt
