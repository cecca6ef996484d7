v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=inout}
T {BL} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=inout}
T {BLB} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WL dir=inout}
T {WL} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDA dir=inout}
T {VDDA} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {VSS} -75 75 0 0 0.15 0.15 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
