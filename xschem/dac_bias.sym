v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IREF dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PD dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VCAS dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBD dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VCG dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SR dir=inout}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} -55 -120 0 0 0.2 0.2 {}
T {IREF} -55 -45 0 0 0.15 0.15 {}
T {PD} -55 -25 0 0 0.15 0.15 {}
T {VBN} 55 -45 0 1 0.15 0.15 {}
T {VCAS} 55 -25 0 1 0.15 0.15 {}
T {VBD} 55 -5 0 1 0.15 0.15 {}
T {VCG} 55 15 0 1 0.15 0.15 {}
T {VDDA} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {SR} 55 35 0 1 0.15 0.15 {}
