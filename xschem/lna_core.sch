v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE CORE} -300 -460 0 0 0.5 0.5 {}
C {iopin.sym} -260 -380 0 0 {name=p1 lab=g}
C {iopin.sym} -260 -340 0 0 {name=p2 lab=s}
C {iopin.sym} -260 -300 0 0 {name=p3 lab=d}
C {iopin.sym} -260 -260 0 0 {name=p4 lab=vdd}
C {iopin.sym} -260 -220 0 0 {name=p5 lab=vss_in}
C {iopin.sym} -260 -180 0 0 {name=p6 lab=vss_out}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1[118:1]
W=2
L=0.15
nf=1
mult=1
ad=0.21 pd=2.21 as=0.29 ps=2.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l40 lab=d1[118:1]}
C {lab_pin.sym} -20 100 0 0 {name=l41 lab=g}
C {lab_pin.sym} 20 130 0 0 {name=l42 lab=s}
C {lab_pin.sym} 20 100 0 0 {name=l43 lab=vss_in}
T {120 stacks of 2 um: Cgs and Ls give the noise match near 1.8 kohm at the pad.
Own p-well over deep n-well, tied to vss_in: on the substrate of vss_out its
source junction coupled the output ground into the input loop.
Junctions as drawn: half of a source column shared with the mirrored neighbour, half of d1's 0.21 um} 50 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1[0]
W=2
L=0.15
nf=1
mult=1
ad=0.21 pd=2.21 as=0.58 ps=4.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 0 {name=l44 lab=d1[0]}
C {lab_pin.sym} -320 100 0 0 {name=l45 lab=g}
C {lab_pin.sym} -280 130 0 0 {name=l46 lab=s}
C {lab_pin.sym} -280 100 0 0 {name=l47 lab=vss_in}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M1[119]
W=2
L=0.15
nf=1
mult=1
ad=0.21 pd=2.21 as=0.58 ps=4.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 70 0 0 {name=l48 lab=d1[119]}
C {lab_pin.sym} -620 100 0 0 {name=l49 lab=g}
C {lab_pin.sym} -580 130 0 0 {name=l50 lab=s}
C {lab_pin.sym} -580 100 0 0 {name=l51 lab=vss_in}
T {end stacks: their outer source column is their own} -700 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2[119:0]
W=2
L=0.15
nf=1
mult=1
ad=0.29 pd=2.29 as=0.21 ps=2.21
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 0 {name=l52 lab=d}
C {lab_pin.sym} -20 -60 0 0 {name=l53 lab=g2}
C {lab_pin.sym} 20 -30 0 0 {name=l54 lab=d1[119:0]}
C {lab_pin.sym} 20 -60 0 0 {name=l55 lab=vss_in}
T {merged with M1 on one diffusion, so d1 carries no contact or metal. Its body
is M1's p-well, so the drain junction sits on vss_in} 50 -50 0 0 0.25 0.25 {}
T {CASCODE GATE FILTER} 400 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=R_cas
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
T {20 kohm: g2 is fed from vdd but kept off the supply resonance} 520 -320 0 0 0.25 0.25 {}
C {lab_pin.sym} 480 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -270 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 460 -300 0 0 {name=l11 lab=vss_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -160 0 0 {name=C_cas
W=29
L=29
MF=2
model=cap_mim_m3_1
spiceprefix=X}
T {3.4 pF: M2 gate at RF ground. Returned to vss_in: on vss_out the tap current
moved the gate and took mu below 1 near 4.4 GHz at fast_cold}  520 -170 0 0 0.25 0.25 {}
C {lab_pin.sym} 480 -190 0 0 {name=l12 lab=g2_bypass}
C {lab_pin.sym} 480 -130 0 0 {name=l13 lab=vss_in}
C {sky130_fd_pr/res_generic_po.sym} 700 -220 0 0 {name=R_cas_damp
W=4
L=8.1
model=res_generic_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*(sw_rcp1/11 + sw_rp1*1.9/4)'"}
T {170 ohm: damps the gate and the ground leads, without it mu fell to 0 near 13 GHz. At 100 ohm
twice the estimated coupling between the grounds took mu to 0.85 near 7 GHz at fast_cold.
r is the kit generator's heads, 11 contacts and 1.9 um of poly at each end, which the card lacks} 740 -240 0 0 0.25 0.25 {}
C {lab_pin.sym} 700 -250 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 700 -190 0 0 {name=l27 lab=g2_bypass}
T {SUPPLY DECOUPLING} 400 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 40 0 0 {name=C_dec
W=29
L=29
MF=24
model=cap_mim_m3_1
spiceprefix=X}
T {41 pF, four times C_rf, so its damped branch holds the lead resonance down} 520 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 40 0 0 {name=C_rf
W=29
L=29
MF=4
model=cap_mim_m3_1
spiceprefix=X}
T {6.8 pF undamped: the return of Ld's RF current, so no resistor sits in the tank} 840 30 0 0 0.25 0.25 {}
C {lab_pin.sym} 800 10 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 800 70 0 0 {name=l29 lab=vss_out}
C {lab_pin.sym} 480 10 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 480 70 0 0 {name=l15 lab=vdec}
C {sky130_fd_pr/res_generic_po.sym} 480 180 0 0 {name=R_dec
W=44
L=1.65
model=res_generic_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*(sw_rcp1/129 + sw_rp1*1.9/44)'"}
T {8.2 ohm, 6.4 of it in the heads (129 contacts and 1.9 um of poly at each end): damps the
resonance of the 1 nH lead with 48 pF near 0.7 GHz, where sqrt(L/C) is 4.6 ohm} 520 170 0 0 0.25 0.25 {}
C {lab_pin.sym} 480 150 0 0 {name=l16 lab=vdec}
C {lab_pin.sym} 480 210 0 0 {name=l17 lab=vss_out}
T {GROUND DAMPING} 400 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_po.sym} 480 400 0 0 {name=R_gnd
W=4
L=2.3
model=res_generic_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*(sw_rcp1/11 + sw_rp1*1.9/4)'"}
T {100 ohm across the two grounds: damps the loop of both ground leads with the pad shield
and well capacitance, which took mu to 0.60 near 8.9 GHz at fast_cold} 520 380 0 0 0.25 0.25 {}
C {lab_pin.sym} 480 370 0 0 {name=l30 lab=vss_in}
C {lab_pin.sym} 480 430 0 0 {name=l31 lab=vss_out}
