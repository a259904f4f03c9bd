v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CAPACITIVE TAP} -200 -300 0 0 0.5 0.5 {}
T {C1 in series with C2 steps the 50 ohm load up to the tank's own loss resistance} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=d}
C {iopin.sym} -160 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=23.5
L=23.5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {1.12 pF: with C2 and the drain, resonates Ld at 2.14 GHz. The extraction also counts metal4 over
metal3 across both MIMs, 4.6% more, which puts the extracted peak at 2.115 GHz at tt} 30 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2
W=28
L=28
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {1.58 pF, plus the pad diodes and the output pad estimate at the top level: the tap ratio that matches the tank loss to 50 ohm.
Above the band it ties rfout to vss_out, which keeps mu up near the ground-lead resonance} 30 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=out}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=c2_return}
C {sky130_fd_pr/res_generic_po.sym} 300 200 0 0 {name=R_c2
W=40
L=1
model=res_generic_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*(sw_rcp1/117 + sw_rp1*1.9/40)'"}
T {8.3 ohm at tt: spoils C2's Q above the band. Without it the tap's return current rang the two
ground leads near 5 to 6 GHz, and mu fell to 0.93 at fast_cold with 0.75 and 0.2 nH returns coupled by 0.3.
In the band it costs 0.6 dB of S21 and 0.01 dB of noise figure. r is the generator's heads} 330 240 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=c2_return}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R_leak
W=4
L=4
model=res_high_po
spiceprefix=X
mult=1}
T {430 ohm: loss at the output lifts mu below and in the band, where the ground returns
couple the output back to the input} 630 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 600 170 0 0 {name=l7 lab=out}
C {lab_pin.sym} 600 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/diode.sym} 0 400 0 0 {name=D_down
model=diode_pd2nw_05v5
area=50.4
perim=165.04
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'50.4*(3.16*sw_rcn/464 + sw_rcn/870 + sw_rdp*0.03/80)'"}
T {OUTPUT PAD ESD} -200 330 0 0 0.4 0.4 {}
T {4 p+ stripes of 0.63 by 20 um on vss in an n-well island on out, drawn as D_up, so the same rs_int.
Not n+ to p-well: rfout sits at 0 V, the output swing takes it past 0.1 V forward, and there the n+ card's
sidewall charge steps, which stopped the model bench's power sweep from -23 dBm up} 30 350 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 370 0 0 {name=l10 lab=out}
C {lab_pin.sym} 0 430 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/diode.sym} 0 600 0 0 {name=D_up
model=diode_pd2nw_05v5
area=50.4
perim=165.04
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'50.4*(3.16*sw_rcn/464 + sw_rcn/870 + sw_rdp*0.03/80)'"}
T {4 stripes of 0.63 by 20 um with two contact columns in a vdd n-well: 35 fF at 1.8 V reverse} 30 560 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 570 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l13 lab=out}
