.include dac_array.spice
.include ../build/netlist/dac_bias.spice
.include ../build/netlist/dac_driver.spice
.include ../build/netlist/dac_load.spice

.subckt dac_core IN5 IN4 IN3 IN2 IN1 IN0 INB5 INB4 INB3 INB2 INB1 INB0 PD IREF OUTP OUTN VDDA VSS

xbias IREF PD VBN VCAS VBD VCG VDDA VSS SR dac_bias

* drivers: each bit's tail, about 1 um a cell at 5.3 uA/um, is sized from its own
* base-line load, and RL from the same load, so RL x C is equal across the bits and the
* six base crossings line up; the base line does not scale with the bit, so the lower
* bits get more tail than their weight. The total is set by the edge rate at the
* crossing, I/C, which the transistor tone's spur beyond quantisation follows: 1.6 times
* the tail that meets the 2.9 mW target moved it at slow_cold from -50.7 to -57.3 dBc.
* RL gives a 0.30 V swing and RC a 0.10 V drop. rf and cf give each driver its own
* filtered VBD and VCG, 5.5 fF of MIM a um of tail and 1.5 ns with the gates. The
* cascodes' gates sit at VCG, which holds the off side's lv drain low in active mode
* and turns the cascodes off in power-down
xdrv5 IN5 INB5 BP5 BN5 VBD VCG VDDA VSS dac_driver mt=60 wc=1.008u win=7.56u wcas=30.25u wk=3.78u rlw=2u rll=6.97u rcw=2u rcl=1.87u rfw=2u rfl=5.11u cf=14.89u
xdrv4 IN4 INB4 BP4 BN4 VBD VCG VDDA VSS dac_driver mt=29 wc=1.015u win=3.68u wcas=14.72u wk=1.84u rlw=1u rll=7.20u rcw=1u rcl=1.94u rfw=1u rfl=5.14u cf=10.38u
xdrv3 IN3 INB3 BP3 BN3 VBD VCG VDDA VSS dac_driver mt=15 wc=1.021u win=1.91u wcas=7.66u wk=0.96u rlw=0.5u rll=6.95u rcw=1u rcl=3.99u rfw=0.5u rfl=4.73u cf=7.49u
xdrv2 IN2 INB2 BP2 BN2 VBD VCG VDDA VSS dac_driver mt=8 wc=0.946u win=0.95u wcas=3.78u wk=0.47u rlw=0.5u rll=14.34u rcw=0.5u rcl=4.05u rfw=0.5u rfl=9.57u cf=5.26u
xdrv1 IN1 INB1 BP1 BN1 VBD VCG VDDA VSS dac_driver mt=4 wc=0.979u win=0.49u wcas=1.96u wk=0.30u rlw=0.5u rll=27.94u rcw=0.5u rcl=7.90u rfw=0.5u rfl=18.50u cf=3.79u
xdrv0 IN0 INB0 BP0 BN0 VBD VCG VDDA VSS dac_driver mt=3 wc=0.860u win=0.32u wcas=1.29u wk=0.30u rlw=0.5u rll=42.58u rcw=0.5u rcl=11.29u rfw=0.5u rfl=28.09u cf=3.07u

xarray OUTP OUTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VBN VCAS SR VSS dac_array
xload OUTP OUTN VDDA VSS dac_load

* gate loads that give every latch output the MSB pair's 7.56 um of gate
xeqp4 VSS IN4 VSS VSS sg13_lv_nmos w=3.88u l=0.13u ng=1 m=1
xeqn4 VSS INB4 VSS VSS sg13_lv_nmos w=3.88u l=0.13u ng=1 m=1
xeqp3 VSS IN3 VSS VSS sg13_lv_nmos w=5.65u l=0.13u ng=1 m=1
xeqn3 VSS INB3 VSS VSS sg13_lv_nmos w=5.65u l=0.13u ng=1 m=1
xeqp2 VSS IN2 VSS VSS sg13_lv_nmos w=6.61u l=0.13u ng=1 m=1
xeqn2 VSS INB2 VSS VSS sg13_lv_nmos w=6.61u l=0.13u ng=1 m=1
xeqp1 VSS IN1 VSS VSS sg13_lv_nmos w=7.07u l=0.13u ng=1 m=1
xeqn1 VSS INB1 VSS VSS sg13_lv_nmos w=7.07u l=0.13u ng=1 m=1
xeqp0 VSS IN0 VSS VSS sg13_lv_nmos w=7.24u l=0.13u ng=1 m=1
xeqn0 VSS INB0 VSS VSS sg13_lv_nmos w=7.24u l=0.13u ng=1 m=1
.ends
