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
B 4 -60 -40.0 60 40.0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=inout}
L 4 -80 -20.0 -60 -20.0 {}
T {g} -55 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=s dir=inout}
L 4 -80 0.0 -60 0.0 {}
T {s} -55 -6.0 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=d dir=inout}
L 4 80 -20.0 60 -20.0 {}
T {d} 55 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 80 0.0 60 0.0 {}
T {vdd} 55 -6.0 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss_in dir=inout}
L 4 -80 20.0 -60 20.0 {}
T {vss_in} -55 14.0 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss_out dir=inout}
L 4 80 20.0 60 20.0 {}
T {vss_out} 55 14.0 0 1 0.2 0.2 {}
T {@symname} -50 -60.0 0 0 0.25 0.25 {}
T {@name} -50 45.0 0 0 0.2 0.2 {}
