v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd inverter, hv because PD swings to VDDA} -600 -560 0 0 0.2 0.2 {}
T {IREF pass device on PD: opens the pin in power-down and keeps the host's pin capacitance off VBN; its well on IREF, because with the well on VDDA the body effect lifted the pin to 1.375 V at ss, -40 C} -300 -600 0 0 0.2 0.2 {}
T {reference: two unit sources with their own cascodes at VCAS, so the unit drain voltage is copied and full scale tracks IREF; the two sources sit in the array's source matrix, on its gradient and ground, and SR is their drain} -300 -340 0 0 0.2 0.2 {}
T {one unit source mirrors 15.9 uA into the hv pmos mirror; its hv cascode, gated by PDB, keeps the lv drain near VSS in power-down} 300 -560 0 0 0.2 0.2 {}
T {VCAS = hv diode at the cascode's density over 0.36 V of rppd, clear of the sources' knee at 85 C; three copies of 15.9 uA so VCAS settles ahead of VBN} 300 40 0 0 0.2 0.2 {}
T {VBD: three 5.3 uA tail cells as a diode} 700 40 0 0 0.2 0.2 {}
T {pmos mirror 4/1 um: long for output resistance, copies of 15.9 uA} 300 -20 0 0 0.2 0.2 {}
T {pulldowns and pullup hold every branch off in power-down} -600 260 0 0 0.2 0.2 {}
T {no decoupling on VBN, VCAS or VBD, to keep wake-up short} -600 290 0 0 0.2 0.2 {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=IREF}
C {ipin.sym} -800 -470 0 0 {name=p2 lab=PD}
C {opin.sym} -800 -440 0 0 {name=p3 lab=VBN}
C {opin.sym} -800 -410 0 0 {name=p4 lab=VCAS}
C {opin.sym} -800 -380 0 0 {name=p5 lab=VBD}
C {iopin.sym} -800 -350 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -800 -320 0 0 {name=p7 lab=VSS}
C {iopin.sym} -800 -290 0 0 {name=p9 lab=SR}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -480 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -510 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -600 -480 0 0 {name=l2 lab=PD}
C {lab_pin.sym} -560 -450 0 1 {name=l3 lab=PDB}
C {lab_pin.sym} -560 -480 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -340 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -370 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} -600 -340 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -560 -310 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -560 -340 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -480 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -510 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} -320 -480 0 0 {name=l10 lab=PD}
C {lab_pin.sym} -280 -450 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} -280 -480 0 1 {name=l12 lab=IREF}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -260 0 0 {name=MRC1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -290 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} -320 -260 0 0 {name=l14 lab=VCAS}
C {lab_pin.sym} -280 -230 0 1 {name=l15 lab=SR}
C {lab_pin.sym} -280 -260 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -260 0 0 {name=MRC2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -290 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} -160 -260 0 0 {name=l18 lab=VCAS}
C {lab_pin.sym} -120 -230 0 1 {name=l19 lab=SR}
C {lab_pin.sym} -120 -260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 280 -480 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 320 -450 0 1 {name=l31 lab=PG}
C {lab_pin.sym} 320 -480 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -340 0 0 {name=MBC l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 280 -340 0 0 {name=l34 lab=PDB}
C {lab_pin.sym} 320 -310 0 1 {name=l35 lab=NB}
C {lab_pin.sym} 320 -340 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MB l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 280 -200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 320 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -480 0 0 {name=MPU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -510 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 480 -480 0 0 {name=l42 lab=PDB}
C {lab_pin.sym} 520 -450 0 1 {name=l43 lab=PG}
C {lab_pin.sym} 520 -480 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP1 l=1u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 320 -70 0 1 {name=l47 lab=VCAS}
C {lab_pin.sym} 320 -100 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MCD l=0.45u w=3u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l49 lab=VCAS}
C {lab_pin.sym} 280 100 0 0 {name=l50 lab=VCAS}
C {lab_pin.sym} 320 130 0 1 {name=l51 lab=X}
C {lab_pin.sym} 320 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=RX w=0.5e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 0 {name=l53 lab=X}
C {lab_pin.sym} 320 250 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 720 -70 0 1 {name=l57 lab=VBD}
C {lab_pin.sym} 720 -100 0 1 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MBD l=0.45u w=1u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l59 lab=VBD}
C {lab_pin.sym} 680 100 0 0 {name=l60 lab=VBD}
C {lab_pin.sym} 720 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 360 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -560 330 0 1 {name=l63 lab=VBN}
C {lab_pin.sym} -600 360 0 0 {name=l64 lab=PD}
C {lab_pin.sym} -560 390 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -560 360 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 360 0 0 {name=MDC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 1 {name=l67 lab=VCAS}
C {lab_pin.sym} -420 360 0 0 {name=l68 lab=PD}
C {lab_pin.sym} -380 390 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -380 360 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 360 0 0 {name=MDD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 330 0 1 {name=l71 lab=VBD}
C {lab_pin.sym} -240 360 0 0 {name=l72 lab=PD}
C {lab_pin.sym} -200 390 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} -200 360 0 1 {name=l74 lab=VSS}
C {capa.sym} 0 360 0 0 {name=CWB value=20f}
C {lab_pin.sym} 0 330 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 0 390 0 0 {name=l76 lab=VSS}
T {wire estimate: bias lines to the array 20 fF} -40 420 0 0 0.2 0.2 {}
T {release window: PD delayed by about 20 ns through rhigh and a MIM cap, then inverted (PDW)} -600 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -580 570 0 0 {name=RD w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 540 0 0 {name=l77 lab=PD}
C {lab_pin.sym} -580 600 0 0 {name=l78 lab=PDD}
C {sg13g2_pr/cap_cmim.sym} -480 570 0 0 {name=CD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -480 540 0 0 {name=l79 lab=PDD}
C {lab_pin.sym} -480 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 540 0 0 {name=MWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 510 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} -380 540 0 0 {name=l82 lab=PDD}
C {lab_pin.sym} -340 570 0 1 {name=l83 lab=PDW}
C {lab_pin.sym} -340 540 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 640 0 0 {name=MWN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 610 0 1 {name=l85 lab=PDW}
C {lab_pin.sym} -380 640 0 0 {name=l86 lab=PDD}
C {lab_pin.sym} -340 670 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -340 640 0 1 {name=l88 lab=VSS}
T {during the window the pin's power-down charge goes to VCAS, which needs it, and not to VBN; the order keeps PV at the pin in power-down. Wells on IREF and PV, so the path still conducts at the pin's operating level and lifts VCAS after a PD pulse too short to charge the pin} -200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 540 0 0 {name=MV1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 510 0 1 {name=l89 lab=IREF}
C {lab_pin.sym} -200 540 0 0 {name=l90 lab=PDW}
C {lab_pin.sym} -160 570 0 1 {name=l91 lab=PV}
C {lab_pin.sym} -160 540 0 1 {name=l92 lab=IREF}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 640 0 0 {name=MV2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 610 0 1 {name=l93 lab=PV}
C {lab_pin.sym} -200 640 0 0 {name=l94 lab=PD}
C {lab_pin.sym} -160 670 0 1 {name=l95 lab=VCAS}
C {lab_pin.sym} -160 640 0 1 {name=l96 lab=PV}
T {VCG, the drivers' cascode gate level, at VSS in power-down} 950 -240 0 0 0.2 0.2 {}
C {opin.sym} 900 -200 0 0 {name=p8 lab=VCG}
T {4/1 um, a 1:1 copy of 15.9 uA like the other mirror outputs; PD turns it off through PG} 950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPG l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=lg1 lab=VDDA}
C {lab_pin.sym} 980 -100 0 0 {name=lg2 lab=PG}
C {lab_pin.sym} 1020 -70 0 1 {name=lg3 lab=VCG}
C {lab_pin.sym} 1020 -100 0 1 {name=lg4 lab=VDDA}
T {hv diode 1.5/0.45 um at the on-side cascode's 10.6 uA/um, so the on-side drains sit near the drop on RG at every corner} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MCG l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=lg5 lab=VCG}
C {lab_pin.sym} 980 100 0 0 {name=lg6 lab=VCG}
C {lab_pin.sym} 1020 130 0 1 {name=lg7 lab=XG}
C {lab_pin.sym} 1020 100 0 1 {name=lg8 lab=VSS}
T {RG 0.5/68 um drops 0.49 to 0.63 V over the corners, so the off-side lv drain rests at 1.27 V at most and the on-side input device keeps 0.14 V at slow_cold} 1050 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 220 0 0 {name=RG w=0.5e-6 l=68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 190 0 0 {name=lg9 lab=XG}
C {lab_pin.sym} 1020 250 0 0 {name=lg10 lab=VSS}
T {holds VCG at VSS in power-down, so the cascodes are off and the lv drains stay low while the clock and data run} 950 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 360 0 0 {name=MDG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=lg11 lab=VCG}
C {lab_pin.sym} 980 360 0 0 {name=lg12 lab=PD}
C {lab_pin.sym} 1020 390 0 1 {name=lg13 lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=lg14 lab=VSS}
T {arms the window within a few ns of any PD pulse; without it a pulse shorter than the RC left the window shut} -600 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 760 0 0 {name=MWC l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -560 730 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} -600 760 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} -560 790 0 1 {name=l99 lab=PDD}
C {lab_pin.sym} -560 760 0 1 {name=l100 lab=VDDA}
T {weak pull to power-down for an open PD pin, under 1 uA when PD is driven low} -300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 760 0 0 {name=MPD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 730 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} -300 760 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -260 790 0 1 {name=l103 lab=PD}
C {lab_pin.sym} -260 760 0 1 {name=l104 lab=VDDA}
