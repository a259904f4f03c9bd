v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAD NETWORK} -200 -360 0 0 0.5 0.5 {}
T {Diode capacitance joins the pad's shunt, which the noise-parameter design takes as its element.
rs_int carries the contacts and diffusion of the drawn stripes, because the cards have none.
It is ohm um^2: the card divides it by the area, so each drawn stripe carries the same value.} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=pad}
C {iopin.sym} -160 -140 0 0 {name=p2 lab=vdd}
C {iopin.sym} -160 -100 0 0 {name=p3 lab=vss}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=sub}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D_down
model=diode_pw2nd_05v5
area=36
perim=163.6
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'36*(sw_rcn/232 + 3.16*sw_rcn/870 + sw_rdn*0.07/80)'"}
T {4 stripes of 0.45 by 20 um in the vss p-well over deep n-well: 1.55 ohm at tt and 2.5 at slow_cold,
so a negative zap leaves under 5 V on M1's gate. p+ contacts read 3.16 times n+ ones in the kit's Magic rules} 30 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=D_up
model=diode_pd2nw_05v5
area=50.4
perim=165.04
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'50.4*(3.16*sw_rcn/464 + sw_rcn/870 + sw_rdp*0.03/80)'"}
T {4 stripes of 0.63 by 20 um with two contact columns, in the vdd n-well ring} 30 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=pad}
C {sky130_fd_pr/diode.sym} 0 400 0 0 {name=D_gnd_out
model=diode_pd2nw_05v5
area=12.6
perim=41.26
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'12.6*(3.16*sw_rcn/116 + sw_rcn/348 + sw_rdp*0.03/20)'"}
T {ground pair, sub to vss: one p+ stripe of 0.63 by 20 um on sub in an n-well island on vss. Its capacitance
couples the grounds, so it is kept small. p+ in n-well, because the n+ to p-well card's sidewall
charge has a kink at 0.1 V forward, where the ground bounce under a strong tone stopped transients} 30 360 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=sub}
C {sky130_fd_pr/diode.sym} 0 600 0 0 {name=D_gnd_in
model=diode_pd2nw_05v5
area=12.6
perim=41.26
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"
rs_int="'12.6*(3.16*sw_rcn/116 + sw_rcn/348 + sw_rdp*0.03/20)'"}
T {ground pair, vss to sub: p+ on vss in an n-well island on sub} 30 560 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=sub}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=vss}
