v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by xschem/symbols.py, which is to be edited instead} -60 -100 0 0 0.1 0.1 {hide=true}
B 4 -60 -30.0 60 30.0 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d dir=inout}
L 4 -80 -10.0 -60 -10.0 {}
T {d} -55 -16.0 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=inout}
L 4 80 -10.0 60 -10.0 {}
T {out} 55 -16.0 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10.0 -60 10.0 {}
T {vdd} -55 4.0 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10.0 60 10.0 {}
T {vss} 55 4.0 0 1 0.2 0.2 {}
T {@symname} -50 -50.0 0 0 0.25 0.25 {}
T {@name} -50 35.0 0 0 0.2 0.2 {}
