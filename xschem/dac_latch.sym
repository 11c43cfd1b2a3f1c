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
L 4 -60 -10 -45 0 {}
L 4 -45 0 -60 10 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 80 -40 60 -40 {}
L 4 80 0 60 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=QB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {D} -40 -45 0 0 0.15 0.15 {}
T {CLK} -40 -5 0 0 0.15 0.15 {}
T {Q} 55 -45 0 1 0.15 0.15 {}
T {QB} 55 -5 0 1 0.15 0.15 {}
T {VDDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
