v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 ohm each: 35 ohm of heads plus 1.40 squares at 260 ohm} -120 100 0 0 0.2 0.2 {}
T {w = 2 um for matching and for 1 mA of full-scale current} -120 130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -60 0 0 0 {name=RP w=2e-6 l=2.816e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -60 30 0 0 {name=l2 lab=OUTP}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=RN w=2e-6 l=2.816e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 60 30 0 0 {name=l4 lab=OUTN}
