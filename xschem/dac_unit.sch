v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {9 um2 at W/L = 1 for low gm/ID: sigma(I)/I of 100 units measured 0.70 to 0.82 % tt, 0.85 to 0.99 % slow_cold, 0.62 to 0.70 % fast_hot (mismatch bench, two seeds); in the array too this source sets it, 1.0 % at slow_cold over 120 lin samples} 60 380 0 0 0.2 0.2 {}
T {hv cascode takes node E up to 1.6 V in power-down and blocks leakage} 60 220 0 0 0.2 0.2 {}
T {S is a pin because the sources of one bit share a drain line in the array; the source sits in the source matrix, the cascode and switch pair in a switch row} 60 440 0 0 0.2 0.2 {}
T {one emitter finger each, far below peak ft current at 16 uA; self-heating off, since 14 uW heats a device by 0.2 K and its thermal node stalls ngspice at zero current} 140 -40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=BP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=BN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 10 0 0 {name=p8 lab=S}
C {sg13g2_pr/npn13G2.sym} -40 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -20 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=BP}
C {lab_pin.sym} -20 30 0 1 {name=l3 lab=E}
C {lab_pin.sym} -20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 0 0 1 {name=QN model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=BN}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=E}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=E}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M1 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=S}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
