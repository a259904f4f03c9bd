drc off
cellname rename (UNNAMED) lna_bias
namespace path {::tcl::mathop ::tcl::mathfunc}

# HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {type x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

proc around {x y w h} {
    return [list [- $x [/ $w 2.0]] [- $y [/ $h 2.0]] [+ $x [/ $w 2.0]] [+ $y [/ $h 2.0]]]
}

proc device {generator args} {
    global devices
    set key [list $generator {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    }
    return $devices($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Metal1 grows along y, metal2 along x unless told y
proc via1 {x0 y0 x1 y1 {m2dir x}} {
    rect m1 $x0 [- $y0 0.03] $x1 [+ $y1 0.03]
    if {$m2dir eq "x"} {
        rect m2 [- $x0 0.03] $y0 [+ $x1 0.03] $y1
    } else {
        rect m2 $x0 [- $y0 0.03] $x1 [+ $y1 0.03]
    }
    rect via1 $x0 $y0 $x1 $y1
}

proc via2 {x0 y0 x1 y1} {
    rect m2 [- $x0 0.045] [- $y0 0.045] [+ $x1 0.045] [+ $y1 0.045]
    rect m3 [- $x0 0.025] [- $y0 0.025] [+ $x1 0.025] [+ $y1 0.025]
    rect via2 $x0 $y0 $x1 $y1
}

proc via3 {x0 y0 x1 y1} {
    rect m3 [- $x0 0.03] [- $y0 0.03] [+ $x1 0.03] [+ $y1 0.03]
    rect m4 [- $x0 0.005] [- $y0 0.005] [+ $x1 0.005] [+ $y1 0.005]
    rect via3 $x0 $y0 $x1 $y1
}

proc strip {type x0 y0 x1 y1 half} {
    rect $type [- [min $x0 $x1] $half] [- [min $y0 $y1] $half] [+ [max $x0 $x1] $half] [+ [max $y0 $y1] $half]
}

# Tap along a path of centre points, strapped on metal1
proc tap_path {tap contact points} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [+ $i 3]] x0 y0 x1 y1
        strip $tap $x0 $y0 $x1 $y1 0.205
        strip li $x0 $y0 $x1 $y1 0.165
        strip $contact $x0 $y0 $x1 $y1 0.085
        strip m1 $x0 $y0 $x1 $y1 0.145
        strip mcon $x0 $y0 $x1 $y1 0.085
    }
}

proc tap_ring {tap contact x0 y0 x1 y1} {
    tap_path $tap $contact [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
}

proc enlarge {box by} {
    lassign $box x0 y0 x1 y1
    return [list [- $x0 $by] [- $y0 $by] [+ $x1 $by] [+ $y1 $by]]
}

proc pin {name type x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $type
}

# FLOORPLAN
# Only the nmos sit in the p-well over deep n-well on vss, right under the pmos row, and their n-well
# ring on vdd merges into the pmos well. The junction of that p-well couples vss to vdd, so it is kept
# as small as the nmos allow. C_filt and R_bias sit over the p-substrate, which only the substrate
# ring on sub taps.
set yp 30.0             ;# pmos row, clear of C_filt's top edge
set yn [- $yp 6.95]     ;# nmos row, as close as the shared n-tap allows
# The generator centres a device on its bounding box, so one with a single gate contact lands
# shifted by half of the missing contact. These offsets put its diffusion back on the row.
set single_n 0.155
set single_p 0.18

# WELLS AND TAPS
# The rings around the p-well are at their minimum. The p-tap ring keeps one metal1 space from the
# lane vias, and the n-well ring reaches 0.4 um out of the deep n-well and 1.03 um into it. The n-tap between the p-well
# and the pmos row serves both, and the pmos well has no tap on its lower edge, so that edge sits
# 0.18 um under the pmos diffusion.
set ptap [list 5.16 [- $yn 3.415] 29.94 [+ $yn 3.415]]
set hole [enlarge $ptap 0.335]      ;# p-well
set deep [enlarge $hole 1.03]
set ring [enlarge $deep 0.4]
set ntap [list 3.105 [- $yn 4.135] 30.66 [+ $yn 4.135]]
set ntap_top [+ $yp 2.84]
set ntap_right 61.95
set well [list [- [lindex $ntap 0] 0.385] [- $yp 2.18] [+ $ntap_right 0.385] [+ $ntap_top 0.385]]
set substrate [list [- [lindex $well 0] 0.335] 0.505 [+ [lindex $well 2] 0.335] [+ [lindex $well 3] 0.335]]
rect dnwell {*}$deep
rect nwell [lindex $well 0] {*}[lrange $ring 1 3]
rect nwell {*}$well
rect pwell {*}$hole
tap_ring psd psc {*}$substrate
tap_ring psd psc {*}$ptap
tap_ring nsd nsc {*}$ntap
tap_path nsd nsc [list [lindex $ntap 0] [lindex $ntap 3] [lindex $ntap 0] $ntap_top \
    $ntap_right $ntap_top $ntap_right [- $yp 1.795]]

# PMOS MIRROR
# 42 fingers: a dummy at each end on the end source, then 8 diode fingers on four drains spread
# through the 32 output fingers. Odd strips are sources on vdd.
set pitch_p 1.29
set strip0 7.145
set diode_strips {6 16 26 36}
place [device pfet_01v8_lvt w 4 l 1 nf 42 guard 0] [+ $strip0 [* 21 $pitch_p]] $yp
for {set j 0} {$j <= 42} {incr j} {
    set x [+ $strip0 [* $j $pitch_p]]
    if {$j % 2 || $j == 0 || $j == 42} {
        via1 {*}[around $x [- $yp 1.05] 0.26 1.2]
    } elseif {$j in $diode_strips} {
        rect m1 [- $x 0.115] [+ $yp 2.0] [+ $x 0.115] [+ $yp 2.25]
        via1 {*}[around $x [+ $yp 2.38] 0.26 0.26]
    } else {
        via1 {*}[around $x [+ $yp 1.05] 0.26 1.2]
    }
}
set first [+ $strip0 $pitch_p]
set last [+ $strip0 [* 41 $pitch_p]]
rect m1 [+ $first 0.165] [+ $yp 2.205] [- $last 0.165] [+ $yp 2.55]
foreach {strip pad} [list $strip0 [- $first 0.165] [+ $last $pitch_p] [+ $last 0.165]] {
    rect m1 [- $strip 0.115] [+ $yp 2.0] [+ $strip 0.115] $ntap_top
    rect m1 [min $strip $pad] [+ $yp 2.205] [max $strip $pad] [+ $yp 2.435]
}
rect m2 [- $strip0 0.25] [- $yp 1.8] [+ $last $pitch_p 0.25] [- $yp 0.3]
rect m2 $first [+ $yp 0.3] $last [+ $yp 1.8]
rect m2 5.75 [+ $yp 2.205] [- $last 0.165] [+ $yp 2.55]

# ENABLE PMOS
# Gates are contacted below, toward the enable lane, and sources rise to the n-tap ring. The lane
# runs between the pmos and the shared n-tap, one metal1 space above its strap.
set en_lane [- $yp 2.3]
place [device pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0] 4.2 [- $yp $single_p]
place [device pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0] 5.7 [- $yp $single_p]
rect m1 3.865 [+ $yp 0.5] 4.095 $ntap_top
rect m1 5.365 [+ $yp 1.0] 5.595 $ntap_top
via1 {*}[around 4.42 $yp 0.26 0.26] y
rect m2 4.315 [- $yp 0.4] 4.55 [- $yp 0.1]
via2 {*}[around 4.5 [- $yp 0.55] 0.28 0.28]
rect m1 5.805 [+ $yp 1.0] 6.035 [+ $yp 2.55]
via1 {*}[around 5.92 [+ $yp 2.38] 0.26 0.26]
foreach {x pad} [list 4.2 [- $yp 0.705] 5.7 [- $yp 1.205]] {
    rect m1 [- $x 0.145] [- $en_lane 0.18] [+ $x 0.145] $pad
    via1 {*}[around $x $en_lane 0.26 0.26]
}
rect m2 4.0 [- $en_lane 0.15] 7.0 [+ $en_lane 0.15]

# NMOS PRE-MIRROR
# Mn_ref on the outer fingers and Mn_mir on the inner two. The end strips are Mn_ref's drains, so the
# dummies sit on their own diffusion, 0.28 um clear.
set xm 12.0
set pitch_n 1.29
place [device nfet_01v8 w 4 l 1 nf 4 guard 0] $xm $yn
foreach x [list [- $xm 3.795] [+ $xm 3.795]] {
    place [device nfet_01v8 w 4 l 1 nf 1 guard 0] $x $yn
    rect m1 [- $x 0.76] [- $yn 2.0] [+ $x 0.76] [+ $yn 2.39]
    via1 {*}[around [- $x 0.645] [- $yn 1.05] 0.26 1.2]
    via1 {*}[around [+ $x 0.645] [- $yn 1.05] 0.26 1.2]
}
for {set j 0} {$j <= 4} {incr j} {
    set x [+ $xm [* [- $j 2] $pitch_n]]
    switch $j {
        0 - 4 { rect m1 [- $x 0.115] [+ $yn 2.0] [+ $x 0.115] [+ $yn 2.2] }
        2 { via1 {*}[around $x [+ $yn 1.05] 0.26 1.2] }
        default { via1 {*}[around $x [- $yn 1.05] 0.26 1.2] }
    }
}
rect m1 [- $xm 2.695] [+ $yn 2.16] [+ $xm 2.695] [+ $yn 2.55]
foreach k {0 2} {
    via1 {*}[around [+ $xm [* [- $k 1.5] $pitch_n]] [+ $yn 2.355] 0.26 0.26]
}
rect m2 [- $xm 0.16] [+ $yn 0.3] 17.74 [+ $yn 1.8]

# MIRROR SWITCH AND INVERTER NMOS
place [device nfet_01v8 w 4 l 0.15 nf 1 guard 0 botc 0] 17.8 [+ $yn $single_n]
via1 {*}[around 17.58 [+ $yn 1.05] 0.26 1.2]
via1 {*}[around 18.02 [+ $yn 1.05] 0.26 1.2] y
rect m2 17.89 [+ $yn 0.45] 18.5 [+ $yn 1.65]
via2 {*}[around 18.25 [+ $yn 1.05] 0.28 0.6]
rect m1 17.655 [+ $yn 2.39] 17.945 [+ $yn 3.13]
via1 {*}[around 17.8 [+ $yn 2.95] 0.26 0.26]

place [device nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 botc 0] 6.0 [+ $yn $single_n]
rect m1 5.855 [+ $yn 0.64] 6.145 [+ $yn 3.13]
via1 {*}[around 6.0 [+ $yn 2.95] 0.26 0.26]
rect m1 5.665 [- $yn 3.13] 5.895 [- $yn 0.25]
via1 {*}[around 5.78 [- $yn 2.95] 0.26 0.26]
rect m1 6.105 [- $yn 0.6] 6.335 [- $yn 0.25]
via1 {*}[around 6.22 [- $yn 0.6] 0.26 0.26]

# REPLICA
# M1's own finger at the core's pitch, both gate ends strapped, dummies as in the core
set xr 23.45
set pitch_r 0.44
set rep_fingers 13
set rep_half [* [- $rep_fingers 1] $pitch_r 0.5]
set finger [device nfet_01v8 w 2 l 0.15 nf 1 guard 0]
for {set k 0} {$k < $rep_fingers} {incr k} {
    place $finger [+ $xr [- [* $k $pitch_r] $rep_half]] $yn
}
foreach x [list [- $xr $rep_half 1.1] [+ $xr $rep_half 1.1]] {
    place $finger $x $yn
    rect m1 [- $x 0.335] [- $yn 1.39] [+ $x 0.335] [+ $yn 1.39]
    via1 {*}[around $x [- $yn 0.6] 0.26 0.4]
}
set bar0 [- $xr $rep_half 0.165]
set bar1 [+ $xr $rep_half 0.165]
foreach side {1 -1} {
    rect poly $bar0 [+ $yn [* $side 1.11]] $bar1 [+ $yn [* $side 1.44]]
    rect li $bar0 [+ $yn [* $side 1.19]] $bar1 [+ $yn [* $side 1.36]]
}
rect m1 $bar0 [- $yn 1.39] $bar1 [- $yn 1.16]
rect m1 $bar0 [+ $yn 1.16] [+ $bar1 0.17] [+ $yn 1.6]
for {set j 0} {$j <= $rep_fingers} {incr j} {
    set x [+ $xr [* [- $j [/ $rep_fingers 2.0]] $pitch_r]]
    if {$j % 2} {
        rect m1 [- $x 0.115] [+ $yn 1.0] [+ $x 0.115] [+ $yn 1.2]
    } else {
        via1 {*}[around $x [- $yn 0.6] 0.26 0.4]
    }
}
for {set k 0} {$k < $rep_fingers} {incr k 3} {
    via1 {*}[around [+ $xr [- [* $k $pitch_r] $rep_half]] [+ $yn 1.38] 0.26 0.3]
}

# REPLICA SWITCH
place [device nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0] 29.1 [- $yn $single_n]
via1 {*}[around 28.88 [- $yn 0.6] 0.26 0.4]
rect m1 29.205 [+ $yn 1.0] 29.435 [+ $yn 1.6]
via1 {*}[around 29.32 [+ $yn 1.38] 0.26 0.3]
rect m1 28.955 [- $yn 3.13] 29.245 [- $yn 1.16]
via1 {*}[around 29.1 [- $yn 2.95] 0.26 0.26]

# NMOS LANES
# The ports sit on the substrate ring's left side
set port_x [lindex $substrate 0]
rect m2 $port_x [+ $yn 2.8] 17.96 [+ $yn 3.1]
rect m2 $port_x [+ $yn 2.16] [+ $xm 2.695] [+ $yn 2.55]
rect m2 $port_x [- $yn 1.8] 56.0 [- $yn 0.3]
rect m2 4.3 [- $yn 3.1] 29.3 [- $yn 2.8]
rect m2 [- $xr $rep_half 0.2] [+ $yn 1.16] 31.0 [+ $yn 1.6]
via1 {*}[around [lindex $ptap 0] [- $yn 1.05] 0.26 1.2]

# FILTER CAPACITOR
# Over the p-substrate beside the deep n-well. Via2 must stay 1.34 um from capm, so the vss bus
# meets the bottom plate on a tab beyond its right edge.
set xc 43.37
set yc 17.2             ;# bottom plate clear of the vrep strap to R_bias
place [device cap_mim_m3_1 w 20 l 20] $xc $yc
rect m3 [+ $xc 10.9] [- $yn 1.8] [+ $xc 12.4] [- $yn 0.3]
via2 {*}[around [+ $xc 11.8] [- $yn 1.05] 0.28 1.2]
rect m4 30.595 [- $yc 2.0] [- $xc 10.3] [+ $yc 2.0]

# BIAS RESISTOR
# Four 40 um segments in series over the p-substrate, both ends on the right
set xb 26.38
set yb 3.95
place [device res_high_po_0p35 w 0.35 l 40 nx 4 guard 0] $xb $yb 90
proc segment {i} { global yb; return [+ $yb [* [- $i 1.5] 0.83]] }
set left0 [- $xb 22.05]
set left1 [- $xb 19.945]
set right0 [+ $xb 19.945]
set right1 [+ $xb 22.05]
rect m1 $left0 [- [segment 2] 0.125] $left1 [+ [segment 3] 0.125]
rect m1 $left0 [- [segment 0] 0.125] $left1 [+ [segment 1] 0.125]
rect m1 $right0 [- [segment 1] 0.125] $right1 [+ [segment 2] 0.125]
set stub [+ $xb 20.9]
rect m1 [- $stub 0.13] [segment 3] [+ $stub 0.13] 6.6
via1 {*}[around $stub 6.45 0.26 0.26]
rect m1 [- $stub 0.13] 1.4 [+ $stub 0.13] [segment 0]
via1 {*}[around $stub 1.6 0.26 0.26]
rect m2 [- $stub 0.6] 1.3 [+ $stub 0.8] 1.9

# VERTICAL ROUTES
# vrep from the pmos output bus to the replica, the top plate and R_bias
rect m3 30.6 6.25 31.0 [+ $yp 1.8]
via2 {*}[around 30.8 [+ $yp 1.05] 0.28 1.2]
via2 {*}[around 30.8 [+ $yn 1.38] 0.28 0.36]
via3 {*}[around 30.8 $yc 0.32 3.6]
via2 {*}[around 30.8 6.45 0.28 0.28]
rect m2 30.6 6.25 [+ $stub 0.2] 6.65
# pg from the mirror switch to the pmos gate lane
rect m3 18.05 [+ $yn 0.7] 18.45 [+ $yp 2.55]
via2 {*}[around 18.25 [+ $yp 2.378] 0.28 0.28]
# en between the two enable lanes, enb from the inverter to the replica switch
rect m3 6.6 [+ $yn 2.8] 7.0 [+ $en_lane 0.15]
via2 {*}[around 6.8 [+ $yn 2.95] 0.28 0.28]
via2 {*}[around 6.8 $en_lane 0.28 0.28]
rect m3 4.3 [- $yn 3.1] 4.7 [- $yp 0.3]
via2 {*}[around 4.5 [- $yn 2.95] 0.28 0.28]

# PORTS
pin iref m2 $port_x [+ $yn 2.16] [+ $port_x 0.7] [+ $yn 2.55]
pin en m2 $port_x [+ $yn 2.8] [+ $port_x 0.7] [+ $yn 3.1]
pin vss m2 $port_x [- $yn 1.8] [+ $port_x 0.7] [- $yn 0.3]
pin vdd m1 30.0 [- $ntap_top 0.145] 34.0 [+ $ntap_top 0.145]
pin sub m1 [- $port_x 0.145] 20.0 [+ $port_x 0.145] 24.0
pin vg m2 [- $stub 0.6] 1.3 [+ $stub 0.8] 1.9

gds write lna_bias
quit -noprompt
