v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname mt=@mt wc=@wc win=@win wcas=@wcas wk=@wk rlw=@rlw rll=@rll rcw=@rcw rcl=@rcl rfw=@rfw rfl=@rfl cf=@cf"
template="name=x1 mt=38 wc=1u win=4.73u wcas=18.9u wk=2.36u rlw=2u rll=11.3u rcw=2u rcl=3.2u rfw=2u rfl=8.2u cf=11.8u"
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
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=BP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=BN dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VBD dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=VCG dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} -55 -120 0 0 0.2 0.2 {}
T {IN} -55 -45 0 0 0.15 0.15 {}
T {INB} -55 -25 0 0 0.15 0.15 {}
T {BP} 55 -45 0 1 0.15 0.15 {}
T {BN} 55 -25 0 1 0.15 0.15 {}
T {VBD} -55 35 0 0 0.15 0.15 {}
T {VCG} -55 55 0 0 0.15 0.15 {}
T {VDDA} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
