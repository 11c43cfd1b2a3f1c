.include ../build/netlist/dac_unit.spice

.subckt dac_array OUTP OUTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VBN VCAS SR VSS

* bit 5: its sources share the drain line S5
xb5_0 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_1 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_2 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_3 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_4 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_5 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_6 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_7 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_8 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_9 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_10 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_11 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_12 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_13 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_14 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_15 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_16 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_17 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_18 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_19 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_20 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_21 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_22 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_23 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_24 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_25 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_26 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_27 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_28 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_29 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_30 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit
xb5_31 OUTP OUTN BP5 BN5 VBN VCAS VSS S5 dac_unit

* bit 4: its sources share the drain line S4
xb4_0 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_1 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_2 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_3 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_4 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_5 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_6 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_7 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_8 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_9 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_10 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_11 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_12 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_13 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_14 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit
xb4_15 OUTP OUTN BP4 BN4 VBN VCAS VSS S4 dac_unit

* bit 3: its sources share the drain line S3
xb3_0 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_1 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_2 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_3 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_4 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_5 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_6 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit
xb3_7 OUTP OUTN BP3 BN3 VBN VCAS VSS S3 dac_unit

* bit 2: its sources share the drain line S2
xb2_0 OUTP OUTN BP2 BN2 VBN VCAS VSS S2 dac_unit
xb2_1 OUTP OUTN BP2 BN2 VBN VCAS VSS S2 dac_unit
xb2_2 OUTP OUTN BP2 BN2 VBN VCAS VSS S2 dac_unit
xb2_3 OUTP OUTN BP2 BN2 VBN VCAS VSS S2 dac_unit

* bit 1: its sources share the drain line S1
xb1_0 OUTP OUTN BP1 BN1 VBN VCAS VSS S1 dac_unit
xb1_1 OUTP OUTN BP1 BN1 VBN VCAS VSS S1 dac_unit

* bit 0: its sources share the drain line S0
xb0_0 OUTP OUTN BP0 BN0 VBN VCAS VSS S0 dac_unit

* the bias block's reference sources, in the same matrix as the units
xr0 SR VBN VSS VSS sg13_lv_nmos w=3u l=3u ng=1 m=1
xr1 SR VBN VSS VSS sg13_lv_nmos w=3u l=3u ng=1 m=1

* dummy sources of the matrix's outer ring, every terminal at VSS
xdum VSS VSS VSS VSS sg13_lv_nmos w=3u l=3u ng=1 m=40

.ends
