.include ../spice/dac6.spice

* supplies, sensed at the macro pins
vdda vdda_src 0 {vdd}
vsa vdda_src vdda 0
vsd vddd_src vddd 0

* host reference: pmos mirror on its own supply, sized to the pin table's compliance
* (its current within 1.5 % with the pin at 1.35 V from a 1.71 V supply)
vhost vhost 0 {vdd}
* iref_scale moves the host current for the IREF crossings
.param iref_scale=1
ihost mirror 0 {31.75u * iref_scale}
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref_h mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
viref iref_h iref 0
* pin capacitance at the host's limit
ciref iref 0 2p

* clock and data through kit buffers on the bench's own supply
vbench vbench 0 {vddd}
xbclk clk clk_in vbench 0 sg13g2_buf_4
xbd5 d5 d5_in vbench 0 sg13g2_buf_1
xbd4 d4 d4_in vbench 0 sg13g2_buf_1
xbd3 d3 d3_in vbench 0 sg13g2_buf_1
xbd2 d2 d2_in vbench 0 sg13g2_buf_1
xbd1 d1 d1_in vbench 0 sg13g2_buf_1
xbd0 d0 d0_in vbench 0 sg13g2_buf_1

* power-down from a VDDA-level driver with 50 ohm of output resistance
rpd pd_src pd 50

* solver start on the bias and base lines, so the operating point converges
* before the transient and leaves no latch undecided
.nodeset v(xdut.xcore.vbn)=0.53 v(xdut.xcore.vcas)=1.16 v(xdut.xcore.vbd)=0.41 v(xdut.xcore.xbias.pg)=0.64
.nodeset v(xdut.xcore.vcg)=1.5
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.xcore.bp5)=1.45 v(xdut.xcore.bn5)=1.45 v(xdut.xcore.bp4)=1.45 v(xdut.xcore.bn4)=1.45
.nodeset v(xdut.xcore.bp3)=1.45 v(xdut.xcore.bn3)=1.45 v(xdut.xcore.bp2)=1.45 v(xdut.xcore.bn2)=1.45
.nodeset v(xdut.xcore.bp1)=1.45 v(xdut.xcore.bn1)=1.45 v(xdut.xcore.bp0)=1.45 v(xdut.xcore.bn0)=1.45

xdut clk d5 d4 d3 d2 d1 d0 pd iref outp outn vdda vddd 0 dac6
cloadp outp 0 0.2p
cloadn outn 0 0.2p
