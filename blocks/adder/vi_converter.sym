v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
L 7 -80 0 -60 0 {}
T {X} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
T {VG} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
T {VREF} -55 34 0 0 0.15 0.15 {}
L 7 60 20 80 20 {}
T {O1} 55 14 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
T {O4} 55 34 0 1 0.15 0.15 {}
L 7 60 60 80 60 {}
T {VSS} 55 54 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=X dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VG dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VREF dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=O1 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=O4 dir=inout}
T {vi_converter: V/I converter (8 NMOS)} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
