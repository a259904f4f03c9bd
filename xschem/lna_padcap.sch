v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAD CAPACITANCE} -200 -300 0 0 0.5 0.5 {}
T {MIM and pad estimate together set the shunt C that the noise-parameter script picks} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=pad}
C {iopin.sym} -160 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 -100 0 0 {name=p3 lab=sub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C_mim
W=3.6
L=3.6
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {31 fF: with the pad and lna_bias, the 118 fF that the power match picks} 30 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {capa.sym} 200 0 0 0 {name=C_pad
m=1
value="\{75f*pad_scale\}"}
T {80 um met5 pad over a met1 shield, area 61 fF plus fringe 14 fF} 230 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
C {capa.sym} 400 0 0 0 {name=C_shield
m=1
value="\{180f*pad_scale\}"}
T {met1 shield on vss, 80 um square over the substrate: area 165 fF plus fringe 13 fF} 430 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=sub}
