.include dac_array.spice
.include ../build/netlist/dac_bias.spice
.include ../build/netlist/dac_driver.spice
.include ../build/netlist/dac_load.spice

.subckt dac_core IN5 IN4 IN3 IN2 IN1 IN0 INB5 INB4 INB3 INB2 INB1 INB0 PD IREF OUTP OUTN VDDA VSS

xbias IREF PD VBN VCAS VBD VCG VDDA VSS SR dac_bias

* drivers: tail cells of 5.3 uA sized from each bit's base-line load, so the six
* base crossings line up; the base line does not scale with the bit, so the lower
* bits get more tail than their weight. RL and RC give each tail 0.30 V of swing
* and 0.10 V of drop. The cascodes' gates sit at VCG, which holds the off side's lv
* drain at 1.27 V at most in active mode and turns the cascodes off in power-down
xdrv5 IN5 INB5 BP5 BN5 VBD VCG VDDA VSS dac_driver mt=82 win=10.25u wcas=41.0u rlw=2u rll=5.07u rcw=2u rcl=1.51u
xdrv4 IN4 INB4 BP4 BN4 VBD VCG VDDA VSS dac_driver mt=48 win=6.0u wcas=24.0u rlw=2u rll=8.85u rcw=2u rcl=2.77u
xdrv3 IN3 INB3 BP3 BN3 VBD VCG VDDA VSS dac_driver mt=28 win=3.5u wcas=14.0u rlw=1u rll=7.57u rcw=2u rcl=4.94u
xdrv2 IN2 INB2 BP2 BN2 VBD VCG VDDA VSS dac_driver mt=19 win=2.37u wcas=9.5u rlw=1u rll=11.28u rcw=1u rcl=3.58u
xdrv1 IN1 INB1 BP1 BN1 VBD VCG VDDA VSS dac_driver mt=14 win=1.75u wcas=7.0u rlw=0.5u rll=7.61u rcw=1u rcl=4.95u
xdrv0 IN0 INB0 BP0 BN0 VBD VCG VDDA VSS dac_driver mt=11 win=1.5u wcas=5.5u rlw=0.5u rll=9.76u rcw=0.5u rcl=3.07u

xarray OUTP OUTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VBN VCAS SR VSS dac_array
xload OUTP OUTN VDDA VSS dac_load

* gate loads that give every latch output the MSB pair's 10.25 um of gate
xeqp4 VSS IN4 VSS VSS sg13_lv_nmos w=4.25u l=0.13u ng=1 m=1
xeqn4 VSS INB4 VSS VSS sg13_lv_nmos w=4.25u l=0.13u ng=1 m=1
xeqp3 VSS IN3 VSS VSS sg13_lv_nmos w=6.75u l=0.13u ng=1 m=1
xeqn3 VSS INB3 VSS VSS sg13_lv_nmos w=6.75u l=0.13u ng=1 m=1
xeqp2 VSS IN2 VSS VSS sg13_lv_nmos w=7.88u l=0.13u ng=1 m=1
xeqn2 VSS INB2 VSS VSS sg13_lv_nmos w=7.88u l=0.13u ng=1 m=1
xeqp1 VSS IN1 VSS VSS sg13_lv_nmos w=8.50u l=0.13u ng=1 m=1
xeqn1 VSS INB1 VSS VSS sg13_lv_nmos w=8.50u l=0.13u ng=1 m=1
xeqp0 VSS IN0 VSS VSS sg13_lv_nmos w=8.75u l=0.13u ng=1 m=1
xeqn0 VSS INB0 VSS VSS sg13_lv_nmos w=8.75u l=0.13u ng=1 m=1
.ends
