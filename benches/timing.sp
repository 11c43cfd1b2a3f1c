timing: one clock edge through the MSB's flip-flop and driver into bit 5's switches
.include msb_load.spice

* the flip-flop starts holding state, D moves from d_start to d_end with its edge at
* d_edge, and the clock rises at clk_edge, both at the buffer inputs
.param state=0 d_start=0 d_end=1 d_edge=0.5n clk_edge=1n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* host reference and PD as in the bench frame
vhost vhost 0 {vdd}
ihost mirror 0 31.75u
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
ciref iref 0 2p
rpd pd 0 50
xbias iref pd vbn vcas vbd vcg vdda 0 dac_bias

* clock and data through the frame's kit buffers
vclk_in clk_in 0 pwl(0 0 {clk_edge} 0 {clk_edge + 50p} {vddd})
vd_in d_in 0 pwl(0 {vddd * d_start} {d_edge} {vddd * d_start} {d_edge + 50p} {vddd * d_end})
xbclk clk clk_in vbench 0 sg13g2_buf_4
xbd d d_in vbench 0 sg13g2_buf_1

* the clock line carries its wire estimate and the other five flip-flops of the macro
cwclk clk 0 15f
xothers 0 clk q_others qb_others vddd 0 dac_latch m=5

* the MSB as in the core
xlat d clk q qb vddd 0 dac_latch
xdrv q qb bp bn vbd vcg vdda 0 dac_driver mt=82 win=10.25u wcas=41.0u rlw=2u rll=5.07u rcw=2u rcl=1.51u

* bit 5's 32 units and the wiring of its base lines, from the extracted array; the
* other bits rest at 0, so their 31 units' current flows in OUTP
xunits outp outn bp bn vbn vcas 0 msb_load
iothers outp 0 {31 * 31.75u / 2}
xload outp outn vdda 0 dac_load
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* the slave holds state through the operating point, and the master follows D
.ic v(xlat.s)={vddd * (1 - state)} v(xlat.sb)={vddd * state}
.nodeset v(vbn)=0.53 v(vcas)=1.16 v(vbd)=0.41 v(xbias.pg)=0.64 v(vcg)=1.5

.tran 2p {clk_edge + 1.5n} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save clk d bp bn
run
wrdata timing.dat clk d bp bn
rusage
.endc
.end
