v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUTN dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
T {OUTP} 55 -25 0 1 0.15 0.15 {}
T {OUTN} 55 -5 0 1 0.15 0.15 {}
T {VDDA} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
