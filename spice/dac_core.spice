.include dac_array.spice

.subckt dac_core IN5 IN4 IN3 IN2 IN1 IN0 INB5 INB4 INB3 INB2 INB1 INB0 PD IREF OUTP OUTN VDDA VSS

xbias IREF PD VBN VCAS VBD VDDA VSS dac_bias

* drivers: tail cells and RL from each bit's base-line load, so the six base crossings line up
xdrv5 IN5 INB5 BP5 BN5 VBD VDDA VSS dac_driver mt=64 win=8.0u wcas=32.0u rlw=2u rll=6.57u rcw=2u rcl=2.01u
xdrv4 IN4 INB4 BP4 BN4 VBD VDDA VSS dac_driver mt=42 win=5.25u wcas=21.0u rlw=2u rll=10.15u rcw=2u rcl=3.2u
xdrv3 IN3 INB3 BP3 BN3 VBD VDDA VSS dac_driver mt=30 win=3.75u wcas=15.0u rlw=1u rll=7.04u rcw=2u rcl=4.59u
xdrv2 IN2 INB2 BP2 BN2 VBD VDDA VSS dac_driver mt=25 win=3.12u wcas=12.5u rlw=1u rll=8.51u rcw=1u rcl=2.65u
xdrv1 IN1 INB1 BP1 BN1 VBD VDDA VSS dac_driver mt=24 win=3.0u wcas=12.0u rlw=1u rll=8.87u rcw=1u rcl=2.78u
xdrv0 IN0 INB0 BP0 BN0 VBD VDDA VSS dac_driver mt=21 win=2.62u wcas=10.5u rlw=1u rll=10.18u rcw=1u rcl=3.21u

xarray OUTP OUTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VBN VCAS VSS dac_array
xload OUTP OUTN VDDA VSS dac_load

* gate loads that give every latch output the MSB pair's 8 um of gate
xeqp4 VSS IN4 VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
xeqn4 VSS INB4 VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
xeqp3 VSS IN3 VSS VSS sg13_lv_nmos w=4.25u l=0.13u ng=1 m=1
xeqn3 VSS INB3 VSS VSS sg13_lv_nmos w=4.25u l=0.13u ng=1 m=1
xeqp2 VSS IN2 VSS VSS sg13_lv_nmos w=4.88u l=0.13u ng=1 m=1
xeqn2 VSS INB2 VSS VSS sg13_lv_nmos w=4.88u l=0.13u ng=1 m=1
xeqp1 VSS IN1 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=1 m=1
xeqn1 VSS INB1 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=1 m=1
xeqp0 VSS IN0 VSS VSS sg13_lv_nmos w=5.38u l=0.13u ng=1 m=1
xeqn0 VSS INB0 VSS VSS sg13_lv_nmos w=5.38u l=0.13u ng=1 m=1
.ends
