v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail of mt cells near 1 um, the VBD diode's cell, at 5.3 uA/um; wide single devices carried a third less per um; each bit sets its tail width wt = mt x wc from its own base-line load} -300 -420 0 0 0.2 0.2 {}
T {RC sets the base-high level 0.10 V under VDDA, RL the 0.30 V swing; both rppd so they follow the resistor corner} -300 -390 0 0 0.2 0.2 {}
T {one resistor a branch, sized by w and l, never by count} -300 -360 0 0 0.2 0.2 {}
T {gates at VCG, wt/2; hv takes the swing so the lv pair stays small} 200 -130 0 0 0.2 0.2 {}
T {lv pair, wt/8; small gates keep the latch load low} 200 70 0 0 0.2 0.2 {}
T {hv tail: an lv tail leaks about 10 nA/um at fast_hot with VBD at VSS} 200 250 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INB}
C {opin.sym} -400 -240 0 0 {name=p3 lab=BP}
C {opin.sym} -400 -210 0 0 {name=p4 lab=BN}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=VBD}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=VCG}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RC w=\{rcw\} l=\{rcl\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 100 -270 0 0 {name=l2 lab=H}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RL1 w=\{rlw\} l=\{rll\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=H}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=BP}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RL2 w=\{rlw\} l=\{rll\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=H}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=MC1 l=0.45u w=\{wcas\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l7 lab=BP}
C {lab_pin.sym} -40 -60 0 0 {name=l8 lab=VCGL}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 0 -60 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -60 0 0 {name=MC2 l=0.45u w=\{wcas\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l11 lab=BN}
C {lab_pin.sym} 160 -60 0 0 {name=l12 lab=VCGL}
C {lab_pin.sym} 200 -30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 200 -60 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=M1 l=0.13u w=\{win\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l15 lab=D1}
C {lab_pin.sym} -40 100 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 0 130 0 1 {name=l17 lab=CS}
C {lab_pin.sym} 0 100 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=M2 l=0.13u w=\{win\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l19 lab=D2}
C {lab_pin.sym} 160 100 0 0 {name=l20 lab=INB}
C {lab_pin.sym} 200 130 0 1 {name=l21 lab=CS}
C {lab_pin.sym} 200 100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 260 0 0 {name=MT l=0.45u w=\{wc\} ng=1 m=\{mt\} model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l23 lab=CS}
C {lab_pin.sym} 60 260 0 0 {name=l24 lab=VBDL}
C {lab_pin.sym} 100 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 100 260 0 1 {name=l26 lab=VSS}
T {keep-alive sinks of about wt/16: the off cascode keeps conducting, so its source settles within a clock period instead of creeping up for tens of ns; a creeping source made each edge depend on how long the bit had been off and kicked VCG} -300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 440 0 0 {name=MK1 l=0.45u w=\{wk\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 410 0 1 {name=l27 lab=D1}
C {lab_pin.sym} -140 440 0 0 {name=l28 lab=VBDL}
C {lab_pin.sym} -100 470 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -100 440 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 440 0 0 {name=MK2 l=0.45u w=\{wk\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 410 0 1 {name=l31 lab=D2}
C {lab_pin.sym} 260 440 0 0 {name=l32 lab=VBDL}
C {lab_pin.sym} 300 470 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 300 440 0 1 {name=l34 lab=VSS}
T {a bias line of its own: each driver filters VBD and VCG through rf and holds them on its own MIM, so one driver's edge kicks its own lines and the kicks of the others reach it filtered; rf x (MIM + gates) is near 1.5 ns for every bit, and the MIM is about 5.5 fF/um of tail} -700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 40 0 0 {name=RFB w=\{rfw\} l=\{rfl\} model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 10 0 0 {name=l35 lab=VBD}
C {lab_pin.sym} -600 70 0 0 {name=l36 lab=VBDL}
C {sg13g2_pr/cap_cmim.sym} -500 40 0 0 {name=CFB model=cap_cmim w=\{cf\} l=\{cf\} m=1 spiceprefix=X}
C {lab_pin.sym} -500 10 0 0 {name=l37 lab=VBDL}
C {lab_pin.sym} -500 70 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rhigh.sym} -600 160 0 0 {name=RFG w=\{rfw\} l=\{rfl\} model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 130 0 0 {name=l39 lab=VCG}
C {lab_pin.sym} -600 190 0 0 {name=l40 lab=VCGL}
C {sg13g2_pr/cap_cmim.sym} -500 160 0 0 {name=CFG model=cap_cmim w=\{cf\} l=\{cf\} m=1 spiceprefix=X}
C {lab_pin.sym} -500 130 0 0 {name=l41 lab=VCGL}
C {lab_pin.sym} -500 190 0 0 {name=l42 lab=VSS}
