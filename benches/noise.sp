noise: output noise of the core at midscale, an estimate from .noise
.include ../spice/dac_core.spice

vdda vdda 0 {vdd}
vhost vhost 0 {vdd} ac 1
* iref_scale moves the host current for the IREF crossings
.param iref_scale=1
ihost mirror 0 {31.75u * iref_scale}
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
rpd pd 0 50

* code 32 on the driver inputs
vref_d vddd_ref 0 {vddd}
vin5 in5 0 {vddd}
vinb5 inb5 0 0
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
.nodeset v(xdut.vbn)=0.53 v(xdut.vcas)=1.16 v(xdut.vbd)=0.41 v(xdut.xbias.pg)=0.64
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.bp5)=1.45 v(xdut.bn5)=1.45 v(xdut.bp4)=1.45 v(xdut.bn4)=1.45 v(xdut.bp3)=1.45 v(xdut.bn3)=1.45
.nodeset v(xdut.bp2)=1.45 v(xdut.bn2)=1.45 v(xdut.bp1)=1.45 v(xdut.bn1)=1.45 v(xdut.bp0)=1.45 v(xdut.bn0)=1.45

.control
set num_threads=1
let vddd_level = 0
let low = 0
let high = 0
op
let vddd_level = v(vddd_ref)

* endpoint LSB from codes 0 and 63 at the same corner
foreach bit 0 1 2 3 4 5
  alter vin$bit dc = 0
  alter vinb$bit dc = $&vddd_level
end
op
let low = v(outp) - v(outn)
foreach bit 0 1 2 3 4 5
  alter vin$bit dc = $&vddd_level
  alter vinb$bit dc = 0
end
op
let high = v(outp) - v(outn)

* back to code 32 for the noise run
foreach bit 0 1 2 3 4
  alter vin$bit dc = 0
  alter vinb$bit dc = $&vddd_level
end
noise v(outp,outn) vhost dec 20 1k 125meg
setplot previous
wrdata noise.dat onoise_spectrum
setplot next
let vn_rms_uv = onoise_total * 1e6
let vn_rms_lsb = onoise_total * 63 / (high - low)
print vn_rms_uv vn_rms_lsb
rusage
.endc
.end
