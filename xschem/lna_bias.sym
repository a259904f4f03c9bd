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
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
L 4 -80 -20.0 -60 -20.0 {}
T {iref} -55 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=inout}
L 4 -80 0.0 -60 0.0 {}
T {en} -55 -6.0 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vg dir=inout}
L 4 80 -20.0 60 -20.0 {}
T {vg} 55 -26.0 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20.0 -60 20.0 {}
T {vdd} -55 14.0 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 80 0.0 60 0.0 {}
T {vss} 55 -6.0 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=sub dir=inout}
L 4 80 20.0 60 20.0 {}
T {sub} 55 14.0 0 1 0.2 0.2 {}
T {@symname} -50 -60.0 0 0 0.25 0.25 {}
T {@name} -50 45.0 0 0 0.2 0.2 {}
