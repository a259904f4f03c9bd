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

# FINGER ARRAYS
# The finger cell has its diffusion within 1.0 of the row centre, a gate contact at 1.275 above and
# below, and its source and drain columns half a pitch either side.
set pitch 0.44          ;# contacted pitch, each source and drain shared by two fingers
set fingers 120
set last [expr {($fingers - 1) * $pitch}]
set dummy_offset 1.1    ;# dummy on its own diffusion, clear of the end source
set rail 2.0            ;# body rail beside the dummies
set row2 5.9            ;# M2 just outside the deep n-well ring, so d1 stays short

# strap is the gate strap height on metal1, doubled on metal2 from strap_from to the right end
proc mos_row {yc strap strap_from} {
    global fingers pitch last dummy_offset rail
    for {set k 0} {$k < $fingers} {incr k} {
        place lna_core_finger [expr {$k * $pitch}] $yc
    }

    # Dummies, gate, source and drain shorted to the body rail
    foreach x [list [expr {-$dummy_offset}] [expr {$last + $dummy_offset}]] {
        place lna_core_finger $x $yc
        rect m1 [expr {$x - 0.335}] [expr {$yc - 1.39}] [expr {$x + 0.335}] [expr {$yc + 1.39}]
    }
    rect m1 -$rail [expr {$yc - 0.6}] -$dummy_offset [expr {$yc + 0.6}]
    rect m1 [expr {$last + $dummy_offset}] [expr {$yc - 0.6}] [expr {$last + $rail}] [expr {$yc + 0.6}]

    # Gate straps
    foreach side {1 -1} {
        rect poly -0.165 [expr {$yc + $side * 1.11}] [expr {$last + 0.165}] [expr {$yc + $side * 1.44}]
        rect li -0.165 [expr {$yc + $side * 1.19}] [expr {$last + 0.165}] [expr {$yc + $side * 1.36}]
        rect m1 -0.165 [expr {$yc + $side * 1.16}] [expr {$last + 0.165}] [expr {$yc + $side * (1.16 + $strap)}]
        rect m2 $strap_from [expr {$yc + $side * 1.16}] [expr {$last + 0.8}] [expr {$yc + $side * (1.16 + $strap)}]
        rect via1 [expr {max($strap_from, -0.115)}] [expr {$yc + $side * 1.22}] [expr {$last + 0.115}] [expr {$yc + $side * (1.10 + $strap)}]
    }

    # Sources on the lower bus, drains on the upper
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {($j - 0.5) * $pitch}]
        set side [expr {$j % 2 ? 1 : -1}]
        rect m1 [expr {$x - 0.13}] [expr {$yc + $side * 0.16}] [expr {$x + 0.13}] [expr {$yc + $side * 0.96}]
        rect via1 [expr {$x - 0.13}] [expr {$yc + $side * 0.22}] [expr {$x + 0.13}] [expr {$yc + $side * 0.9}]
    }
    foreach side {1 -1} {
        rect m2 -0.38 [expr {$yc + $side * 0.12}] [expr {$last + 0.38}] [expr {$yc + $side * 1.0}]
        rect via2 -0.22 [expr {$yc + $side * 0.3}] [expr {$last + 0.22}] [expr {$yc + $side * 0.82}]
    }
}

# M1's straps are wide for a low gate resistance. M2's gate is fed through R_cas_damp, so its
# straps are narrow to keep d and d1 off g2.
mos_row 0 1.2 -0.8
mos_row $row2 0.4 [expr {$last - 0.6}]

# M1 WELL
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

# M2 BODY TAPS
# None below M2, where d1 crosses
set top2 [expr {$row2 + 1.9}]
set side2 [expr {$well_y + $well_width + 0.35}]
foreach x [list $ring_x0 $ring_x1] { tap psc psd $x $side2 $x $top2 }
tap psc psd $ring_x0 $top2 $ring_x1 $top2

# TRANSISTOR WIRING
# s, d1 and d plates on metal3
set plate_x0 -0.38
set plate_x1 [expr {$last + 0.38}]
set edge_left -7.115     ;# outer edges of the substrate ring's metal1
set edge_right 186.115
set edge_bottom -5.715
rect m3 $plate_x0 $edge_bottom $plate_x1 -0.2
rect m3 $plate_x0 0.2 $plate_x1 [expr {$row2 - 0.2}]
set d_y0 [expr {$top2 + 0.25}]
set d_y1 [expr {$d_y0 + 2.9}]
rect m3 $plate_x0 [expr {$row2 + 0.2}] $plate_x1 $d_y1
rect via2 -0.22 [expr {$d_y0 + 0.2}] [expr {$last + 0.22}] [expr {$d_y1 - 0.2}]

# g to both M1 straps, and their far ends joined
rect m2 $edge_left -2.36 -0.8 2.36
rect m3 $edge_left -2.36 -0.8 2.36
rect via2 -6.9 -2.2 -1.0 2.2
rect m2 [expr {$last + 0.8}] -2.36 [expr {$last + 1.5}] 2.36

# d to the right edge
rect m2 $plate_x0 $d_y0 $edge_right $d_y1
rect m1 [expr {$ring_x1 + 0.5}] $d_y0 [expr {$edge_right - 1.0}] $d_y1
rect via1 [expr {$ring_x1 + 0.6}] [expr {$d_y0 + 0.1}] [expr {$edge_right - 1.1}] [expr {$d_y1 - 0.1}]

# vdd to the n-well ring
stack $tap_x0 $tap_y 1 4

# RESISTORS
# The generic poly resistor's heads lie 0.05 to 2.1 beyond each end of its body
set res_x 63.8
set res_end [expr {$res_l / 2}]
set damp_end [expr {$damp_l / 2}]
set g2_y $row2
place lna_core_rpoly $res_x 0 90
place lna_core_rdamp $res_x $g2_y 90
set rcas_x 85.3
place lna_core_rcas $rcas_x $g2_y 90

# R_gnd, with vss_in from the p-well ring and down to the bottom edge
set vss_in_x [expr {$ring_x1 + 0.65}]
stack $ring_x1 0 1 2 0.3
rect m2 $ring_x1 -0.6 [expr {$res_x - $res_end - 0.45}] 0.6
rect m2 $vss_in_x $edge_bottom [expr {$vss_in_x + 2.9}] 0.6
rect via1 [expr {$res_x - $res_end - 1.55}] -0.3 [expr {$res_x - $res_end - 0.55}] 0.3
rect m1 [expr {$res_x + $res_end + 0.15}] $edge_bottom [expr {$res_x + $res_end + 1.95}] -1.9

# g2 to R_cas_damp, and under it to R_cas
rect m2 [expr {$last + 0.8}] [expr {$row2 - 3.2}] [expr {$res_x - $damp_end - 0.15}] [expr {$row2 + 1.56}]
rect via1 [expr {$res_x - $damp_end - 1.55}] [expr {$g2_y - 1.5}] [expr {$res_x - $damp_end - 0.55}] [expr {$g2_y + 1.5}]
rect m2 [expr {$res_x - $damp_end - 0.15}] [expr {$row2 - 3.2}] [expr {$rcas_x - 11.0}] [expr {$row2 - 2.4}]
rect m2 [expr {$rcas_x - 12.3}] [expr {$row2 - 3.2}] [expr {$rcas_x - 11.0}] [expr {$g2_y + 0.3}]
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
    dec dec cas dec dec dec
    dec dec cas dec dec dec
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
set cas_x [expr {$mim_x + 2 * $mim_dx}]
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
rect m3 [expr {$cas_x - 15.43}] $plate_top [expr {$mim_x + 5 * $mim_dx + 15.43}] [expr {$rdec_y + 0.88}]
rect m4 $edge_left [expr {$plate_top + 0.45}] [expr {$edge_right - 2.1}] $edge_top

# SUBSTRATE RING
set ring_left [expr {$edge_left + 0.115}]
set ring_right [expr {$edge_right - 0.115}]
set ring_bottom [expr {$edge_bottom + 0.115}]
foreach x [list $ring_left $ring_right] { tap psc psd $x $ring_bottom $x $ring_top }
foreach y [list $ring_bottom $ring_top] { tap psc psd $ring_left $y $ring_right $y }
rect m1 $ring_left [expr {$row2 + 0.8}] $ring_x0 [expr {$row2 + 1.4}]
for {set x -4.0} {$x < 182.0} {set x [expr {$x + 2.0}]} { stack $x $ring_top 1 3 }

# The sides carry R_gnd's return to the vss_out bus. They keep clear of the s plate, and break
# where g, vss_in and d cross.
set bus_w 1.6
bus $edge_left $edge_bottom [expr {$plate_x0 - 0.5}] [expr {$edge_bottom + $bus_w}]
bus [expr {$vss_in_x + 3.4}] $edge_bottom $edge_right [expr {$edge_bottom + $bus_w}]
bus $edge_left $edge_bottom [expr {$edge_left + $bus_w}] -2.8
bus $edge_left 2.8 [expr {$edge_left + $bus_w}] $edge_top
bus [expr {$edge_right - $bus_w}] $edge_bottom $edge_right [expr {$d_y0 - 0.45}]
bus [expr {$edge_right - $bus_w}] [expr {$d_y1 + 0.45}] $edge_right $edge_top

# PORTS
label_port g m2 $edge_left -1.0 [expr {$edge_left + 0.6}] 1.0
label_port s m3 10.0 $edge_bottom 40.0 [expr {$edge_bottom + 0.5}]
label_port d m2 [expr {$edge_right - 0.6}] $d_y0 $edge_right $d_y1
label_port vdd m4 80.0 [expr {$edge_top - 0.6}] 110.0 $edge_top
label_port vss_in m2 $vss_in_x $edge_bottom [expr {$vss_in_x + 2.9}] [expr {$edge_bottom + 0.5}]
label_port vss_out m3 [expr {$edge_right - 1.6}] [expr {$edge_top - 2.0}] $edge_right $edge_top

gds write lna_core.gds
quit -noprompt
