lin: static transfer of the core, 64 codes
.include ../spice/dac_core.spice

* supplies, sensed at the macro pins
vdda vdda_src 0 {vdd}
vsa vdda_src vdda 0

* host reference: pmos mirror on its own supply
vhost vhost 0 {vdd}
* iref_scale moves the host current for the IREF crossings
.param iref_scale=1
ihost mirror 0 {31.75u * iref_scale}
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=4u l=1u ng=1 m=1
xhost2 iref_h mirror vhost vhost sg13_hv_pmos w=4u l=1u ng=1 m=1
viref iref_h iref 0

* power-down held low through the driver's 50 ohm
vpd pd_src 0 0
rpd pd_src pd 50

* bench levels on the driver inputs from the swept code: each bit moves linearly
* between its values at neighbouring whole codes, so the sweep walks through the
* switching in quarter steps and every point starts from its neighbour's solution
vcode code 0 0
.func bit(x, k) {floor(x / 2^k) - 2 * floor(x / 2^(k + 1))}
.func level(k) {(1 - (v(code) - floor(v(code)))) * bit(v(code), k) + (v(code) - floor(v(code))) * bit(v(code) + 1, k)}
bin5 in5 0 v={vddd}*level(5)
binb5 inb5 0 v={vddd}*(1-level(5))
bin4 in4 0 v={vddd}*level(4)
binb4 inb4 0 v={vddd}*(1-level(4))
bin3 in3 0 v={vddd}*level(3)
binb3 inb3 0 v={vddd}*(1-level(3))
bin2 in2 0 v={vddd}*level(2)
binb2 inb2 0 v={vddd}*(1-level(2))
bin1 in1 0 v={vddd}*level(1)
binb1 inb1 0 v={vddd}*(1-level(1))
bin0 in0 0 v={vddd}*level(0)
binb0 inb0 0 v={vddd}*(1-level(0))

xdut in5 in4 in3 in2 in1 in0 inb5 inb4 inb3 inb2 inb1 inb0 pd iref outp outn vdda 0 dac_core
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* solver start on the bias and base lines; without it every operating point
* of the core falls back to gmin stepping
.nodeset v(xdut.vbn)=0.53 v(xdut.vcas)=1.16 v(xdut.vbd)=0.41 v(xdut.xbias.pg)=0.64
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.bp5)=1.45 v(xdut.bn5)=1.45 v(xdut.bp4)=1.45 v(xdut.bn4)=1.45 v(xdut.bp3)=1.45 v(xdut.bn3)=1.45
.nodeset v(xdut.bp2)=1.45 v(xdut.bn2)=1.45 v(xdut.bp1)=1.45 v(xdut.bn1)=1.45 v(xdut.bp0)=1.45 v(xdut.bn0)=1.45

.control
set num_threads=1
option klu
dc vcode 0 63.1 0.25

* whole codes sit at every fourth point
let vdiff = v(outp) - v(outn)
let c = 0
echo "code vdiff" > lin.dat
while c < 64
  let point = 4 * c
  let value = v(code)[point]
  let level = vdiff[point]
  echo "$&value $&level" >> lin.dat
  let c = c + 1
end
rusage
.endc
.end
