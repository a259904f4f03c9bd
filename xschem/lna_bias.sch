v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA BIAS} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=iref}
C {iopin.sym} -360 -440 0 0 {name=p2 lab=en}
C {iopin.sym} -360 -400 0 0 {name=p3 lab=vg}
C {iopin.sym} -360 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -320 0 0 {name=p5 lab=vss}
C {iopin.sym} -360 -280 0 0 {name=p6 lab=sub}
T {PRE-MIRROR} -400 -220 0 0 0.4 0.4 {}
T {long channel for ratio accuracy; 1:1 in nmos, then 1:4 in pmos} -400 -185 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mn_ref
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {iref diode} -380 40 0 0 0.25 0.25 {}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Mn_mir
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1:1, 100 uA} -120 40 0 0 0.25 0.25 {}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=nsw}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -120 0 0 {name=Msw_n
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {enable: opens the mirror leg} -60 -130 0 0 0.25 0.25 {}
C {lab_pin.sym} -80 -150 0 0 {name=l9 lab=pg}
C {lab_pin.sym} -120 -120 0 0 {name=l10 lab=en}
C {lab_pin.sym} -80 -90 0 0 {name=l11 lab=nsw}
C {lab_pin.sym} -80 -120 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -280 0 0 {name=Mp_dio
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {pmos diode, 100 uA; low threshold, so pg keeps the nmos mirror
in saturation at slow and cold} 230 -260 0 0 0.25 0.25 {}
C {lab_pin.sym} 220 -250 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 180 -280 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 220 -310 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -280 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -280 0 0 {name=Mp_out
W=128
L=1
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {1:4, 400 uA into the replica} 430 -260 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 -250 0 0 {name=l17 lab=vrep}
C {lab_pin.sym} 380 -280 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 420 -310 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -280 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=Msw_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {disabled: pmos gates to vdd} 230 -460 0 0 0.25 0.25 {}
C {lab_pin.sym} 220 -410 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 180 -440 0 0 {name=l22 lab=en}
C {lab_pin.sym} 220 -470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 -440 0 0 {name=l24 lab=vdd}
T {REPLICA} 600 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M_rep
W=26
L=0.15
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {M1's finger, 13 of its 120: the core runs at 9.2 times 400 uA} 730 20 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=vrep}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=vrep}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msw_rep
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {disabled: core gate to ground} 930 20 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=vrep}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C_filt
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {0.8 pF: holds vrep against replica and mirror noise} 730 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 700 170 0 0 {name=l33 lab=vrep}
C {lab_pin.sym} 700 230 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R_bias
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
T {150 kohm: under 0.05 dB of noise at the pad} 1030 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=vrep}
C {lab_pin.sym} 1000 230 0 0 {name=l36 lab=vg}
C {lab_pin.sym} 980 200 0 0 {name=l37 lab=sub}
T {ENABLE INVERTER} -400 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=Minv_p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 330 0 0 {name=l38 lab=enb}
C {lab_pin.sym} -320 300 0 0 {name=l39 lab=en}
C {lab_pin.sym} -280 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -280 300 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 440 0 0 {name=Minv_n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 410 0 0 {name=l42 lab=enb}
C {lab_pin.sym} -320 440 0 0 {name=l43 lab=en}
C {lab_pin.sym} -280 470 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -280 440 0 0 {name=l45 lab=vss}
