v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 -110 0 0 {name=p3 lab=Q}
C {opin.sym} -400 -80 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VSS}
T {1u nmos drops ckb fast on the sampling edge. the pmos is small and long because clk high can sit 0.12 v under vddd} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l8 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MCP2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 260 30 0 1 {name=l10 lab=CK}
C {lab_pin.sym} 260 0 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 180 0 0 {name=MCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 260 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 260 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 180 0 0 {name=l16 lab=CKB}
T {off the timing path. long pmos because d high can sit under vddd} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MDP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} -20 480 0 0 {name=l20 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=DN}
C {lab_pin.sym} 20 690 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l24 lab=D}
T {master has half a period to settle. m stays light, and the inverters drive the slave through its gates} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MMGP l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 20 990 0 1 {name=l26 lab=M}
C {lab_pin.sym} 20 960 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} -20 960 0 0 {name=l28 lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MMGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l29 lab=M}
C {lab_pin.sym} 20 1170 0 1 {name=l30 lab=DN}
C {lab_pin.sym} 20 1140 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 1140 0 0 {name=l32 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MMP1 l=0.15u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 260 990 0 1 {name=l34 lab=MB}
C {lab_pin.sym} 260 960 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 220 960 0 0 {name=l36 lab=M}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1140 0 0 {name=MMN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1110 0 1 {name=l37 lab=MB}
C {lab_pin.sym} 260 1170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 260 1140 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 1140 0 0 {name=l40 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MMP2 l=0.15u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 500 990 0 1 {name=l42 lab=M2}
C {lab_pin.sym} 500 960 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 460 960 0 0 {name=l44 lab=MB}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1140 0 0 {name=MMN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1110 0 1 {name=l45 lab=M2}
C {lab_pin.sym} 500 1170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 500 1140 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 460 1140 0 0 {name=l48 lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MKGP l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l49 lab=M2}
C {lab_pin.sym} 740 990 0 1 {name=l50 lab=M}
C {lab_pin.sym} 740 960 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 700 960 0 0 {name=l52 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1140 0 0 {name=MKGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l53 lab=M}
C {lab_pin.sym} 740 1170 0 1 {name=l54 lab=M2}
C {lab_pin.sym} 740 1140 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 700 1140 0 0 {name=l56 lab=CK}
T {transmission-gate slave written from M2 and MB at once, so S and SB move together; every slave node is driven through an on gate or held by a keeper through one. A slave of clocked inverters left the nodes inside its stacks floating, and the data devices' edges lifted them to 1.66 V at ss, -40 C, VDDD 1.32 V} -60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MTN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l200 lab=S}
C {lab_pin.sym} 20 1470 0 1 {name=l201 lab=M2}
C {lab_pin.sym} 20 1440 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} -20 1440 0 0 {name=l203 lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1440 0 0 {name=MTP1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l204 lab=M2}
C {lab_pin.sym} 260 1470 0 1 {name=l205 lab=S}
C {lab_pin.sym} 260 1440 0 1 {name=l206 lab=VDDD}
C {lab_pin.sym} 220 1440 0 0 {name=l207 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=MTN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l208 lab=SB}
C {lab_pin.sym} 500 1470 0 1 {name=l209 lab=MB}
C {lab_pin.sym} 500 1440 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 460 1440 0 0 {name=l211 lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MTP2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l212 lab=MB}
C {lab_pin.sym} 740 1470 0 1 {name=l213 lab=SB}
C {lab_pin.sym} 740 1440 0 1 {name=l214 lab=VDDD}
C {lab_pin.sym} 700 1440 0 0 {name=l215 lab=CKB}
T {minimum keepers, through gates that are off while the slave is written} -60 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MHP1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l216 lab=VDDD}
C {lab_pin.sym} 20 1650 0 1 {name=l217 lab=XS}
C {lab_pin.sym} 20 1620 0 1 {name=l218 lab=VDDD}
C {lab_pin.sym} -20 1620 0 0 {name=l219 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1620 0 0 {name=MHN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1590 0 1 {name=l220 lab=XS}
C {lab_pin.sym} 260 1650 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 260 1620 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 220 1620 0 0 {name=l223 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1620 0 0 {name=MHP2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1590 0 1 {name=l224 lab=VDDD}
C {lab_pin.sym} 500 1650 0 1 {name=l225 lab=XSB}
C {lab_pin.sym} 500 1620 0 1 {name=l226 lab=VDDD}
C {lab_pin.sym} 460 1620 0 0 {name=l227 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1620 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=l228 lab=XSB}
C {lab_pin.sym} 740 1650 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 740 1620 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 700 1620 0 0 {name=l231 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MHN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l232 lab=S}
C {lab_pin.sym} 20 1830 0 1 {name=l233 lab=XS}
C {lab_pin.sym} 20 1800 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l235 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 0 0 {name=MHP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 1 {name=l236 lab=XS}
C {lab_pin.sym} 260 1830 0 1 {name=l237 lab=S}
C {lab_pin.sym} 260 1800 0 1 {name=l238 lab=VDDD}
C {lab_pin.sym} 220 1800 0 0 {name=l239 lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=MHN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l240 lab=SB}
C {lab_pin.sym} 500 1830 0 1 {name=l241 lab=XSB}
C {lab_pin.sym} 500 1800 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 460 1800 0 0 {name=l243 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MHP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l244 lab=XSB}
C {lab_pin.sym} 740 1830 0 1 {name=l245 lab=SB}
C {lab_pin.sym} 740 1800 0 1 {name=l246 lab=VDDD}
C {lab_pin.sym} 700 1800 0 0 {name=l247 lab=CK}
T {1.6u/2.2u into 23 ff of switch gate and wire gives equal q and qb delay. l=0.15u halves the pmos leakage} -60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MOP1 l=0.15u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 20 2430 0 1 {name=l122 lab=Q}
C {lab_pin.sym} 20 2400 0 1 {name=l123 lab=VDDD}
C {lab_pin.sym} -20 2400 0 0 {name=l124 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MON1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l125 lab=Q}
C {lab_pin.sym} 20 2610 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 20 2580 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} -20 2580 0 0 {name=l128 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2400 0 0 {name=MOP2 l=0.15u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l129 lab=VDDD}
C {lab_pin.sym} 260 2430 0 1 {name=l130 lab=QB}
C {lab_pin.sym} 260 2400 0 1 {name=l131 lab=VDDD}
C {lab_pin.sym} 220 2400 0 0 {name=l132 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2580 0 0 {name=MON2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2550 0 1 {name=l133 lab=QB}
C {lab_pin.sym} 260 2610 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 260 2580 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 220 2580 0 0 {name=l136 lab=SB}
