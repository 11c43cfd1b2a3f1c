.include dac_core.spice
.include ../build/netlist/dac_latch.spice

.subckt dac6 CLK D5 D4 D3 D2 D1 D0 PD IREF OUTP OUTN VDDA VDDD VSS

* one flip-flop a bit on a shared clock line
xlat5 D5 CLK Q5 QB5 VDDD VSS dac_latch
xlat4 D4 CLK Q4 QB4 VDDD VSS dac_latch
xlat3 D3 CLK Q3 QB3 VDDD VSS dac_latch
xlat2 D2 CLK Q2 QB2 VDDD VSS dac_latch
xlat1 D1 CLK Q1 QB1 VDDD VSS dac_latch
xlat0 D0 CLK Q0 QB0 VDDD VSS dac_latch

* wire estimate of the clock line to the six latches
cwclk CLK VSS 15f

xcore Q5 Q4 Q3 Q2 Q1 Q0 QB5 QB4 QB3 QB2 QB1 QB0 PD IREF OUTP OUTN VDDA VSS dac_core
.ends
