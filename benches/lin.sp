lin: static transfer of the core, 64 codes
.include ../spice/dac_core.spice

* supplies, sensed at the macro pins
vdda vdda_src 0 {vdd}
vsa vdda_src vdda 0

* host reference: pmos mirror on its own supply
vhost vhost 0 {vdd}
ihost mirror 0 31.75u
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=4u l=1u ng=1 m=1
xhost2 iref_h mirror vhost vhost sg13_hv_pmos w=4u l=1u ng=1 m=1
viref iref_h iref 0

* power-down held low through the driver's 50 ohm
vpd pd_src 0 0
rpd pd_src pd 50

* bench levels on the driver inputs, set per code below
vref_d vddd_ref 0 {vddd}
vin5 in5 0 0
vinb5 inb5 0 {vddd}
vin4 in4 0 0
vinb4 inb4 0 {vddd}
vin3 in3 0 0
vinb3 inb3 0 {vddd}
vin2 in2 0 0
vinb2 inb2 0 {vddd}
vin1 in1 0 0
vinb1 inb1 0 {vddd}
vin0 in0 0 0
vinb0 inb0 0 {vddd}

xdut in5 in4 in3 in2 in1 in0 inb5 inb4 inb3 inb2 inb1 inb0 pd iref outp outn vdda 0 dac_core
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* solver start on the bias and base lines; without it every operating point
* of the core falls back to gmin stepping
.nodeset v(xdut.vbn)=0.45 v(xdut.vcas)=1.16 v(xdut.vbd)=0.41 v(xdut.xbias.pg)=0.64
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.bp5)=1.45 v(xdut.bn5)=1.45 v(xdut.bp4)=1.45 v(xdut.bn4)=1.45 v(xdut.bp3)=1.45 v(xdut.bn3)=1.45
.nodeset v(xdut.bp2)=1.45 v(xdut.bn2)=1.45 v(xdut.bp1)=1.45 v(xdut.bn1)=1.45 v(xdut.bp0)=1.45 v(xdut.bn0)=1.45

.control
set num_threads=1
let vdiff = vector(64)
let c = 0
let k = 0
let vddd_level = 0
op
let vddd_level = v(vddd_ref)

* junction areas that the kit computes from w when the schematic leaves them at zero
let unit_source_as_um2 = @n.xdut.xarray.xb0_0.xm1.nsg13_lv_nmos[as] * 1e12
let unit_cascode_ad_um2 = @n.xdut.xarray.xb0_0.xm2.nsg13_hv_nmos[ad] * 1e12
print unit_source_as_um2 unit_cascode_ad_um2

* each code is its own operating point, because a swept source leaves the
* solver to gmin stepping at every bit flip anyway
while c < 64
  let k = 0
  while k < 6
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let high = bit * vddd_level
    let low = (1 - bit) * vddd_level
    alter vin$&k dc = $&high
    alter vinb$&k dc = $&low
    let k = k + 1
  end
  op
  let vdiff[c] = v(outp) - v(outn)
  let c = c + 1
end
echo "code vdiff" > lin.dat
let c = 0
while c < 64
  let level = vdiff[c]
  echo "$&c $&level" >> lin.dat
  let c = c + 1
end
rusage
.endc
.end
