.include ../build/netlist/dac_unit.spice

.subckt dac_array OUTP OUTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VBN VCAS VSS

* bit 5
xb5_0 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_1 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_2 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_3 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_4 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_5 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_6 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_7 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_8 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_9 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_10 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_11 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_12 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_13 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_14 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_15 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_16 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_17 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_18 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_19 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_20 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_21 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_22 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_23 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_24 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_25 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_26 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_27 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_28 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_29 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_30 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit
xb5_31 OUTP OUTN BP5 BN5 VBN VCAS VSS dac_unit

* bit 4
xb4_0 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_1 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_2 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_3 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_4 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_5 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_6 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_7 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_8 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_9 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_10 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_11 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_12 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_13 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_14 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit
xb4_15 OUTP OUTN BP4 BN4 VBN VCAS VSS dac_unit

* bit 3
xb3_0 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_1 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_2 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_3 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_4 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_5 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_6 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit
xb3_7 OUTP OUTN BP3 BN3 VBN VCAS VSS dac_unit

* bit 2
xb2_0 OUTP OUTN BP2 BN2 VBN VCAS VSS dac_unit
xb2_1 OUTP OUTN BP2 BN2 VBN VCAS VSS dac_unit
xb2_2 OUTP OUTN BP2 BN2 VBN VCAS VSS dac_unit
xb2_3 OUTP OUTN BP2 BN2 VBN VCAS VSS dac_unit

* bit 1
xb1_0 OUTP OUTN BP1 BN1 VBN VCAS VSS dac_unit
xb1_1 OUTP OUTN BP1 BN1 VBN VCAS VSS dac_unit

* bit 0
xb0_0 OUTP OUTN BP0 BN0 VBN VCAS VSS dac_unit

* dummies, sources off
xd0 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd1 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd2 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd3 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd4 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd5 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd6 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd7 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd8 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd9 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd10 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd11 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd12 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd13 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd14 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd15 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd16 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd17 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd18 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd19 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd20 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd21 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd22 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd23 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd24 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd25 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd26 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd27 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd28 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd29 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd30 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd31 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd32 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd33 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd34 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit
xd35 OUTP OUTN VSS VSS VSS VCAS VSS dac_unit

.ends
