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
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 100 0 80 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCAS dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
T {OUTP} 55 -65 0 1 0.15 0.15 {}
T {OUTN} 55 -45 0 1 0.15 0.15 {}
T {BP} -55 -65 0 0 0.15 0.15 {}
T {BN} -55 -45 0 0 0.15 0.15 {}
T {VBN} -55 -5 0 0 0.15 0.15 {}
T {VCAS} -55 15 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {S} -55 35 0 0 0.15 0.15 {}
