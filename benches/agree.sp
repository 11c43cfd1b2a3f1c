agree: settled outputs of the core at every code and under a test current, for the error model
.include ../spice/dac_core.spice

* supplies, sensed at the macro pins
vdda vdda_src 0 {vdd}
vsa vdda_src vdda 0

* host reference
vhost vhost 0 {vdd}
.param iref_scale=1
ihost mirror 0 {31.75u * iref_scale}
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref_h mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
viref iref_h iref 0

vpd pd_src 0 0
rpd pd_src pd 50

* bench levels on the driver inputs and the test currents
.include ../build/stim/agree.inc

xdut in5 in4 in3 in2 in1 in0 inb5 inb4 inb3 inb2 inb1 inb0 pd iref outp outn vdda 0 dac_core
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.nodeset v(xdut.vbn)=0.53 v(xdut.vcas)=1.16 v(xdut.vbd)=0.41 v(xdut.xbias.pg)=0.64
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.bp5)=1.45 v(xdut.bn5)=1.45 v(xdut.bp4)=1.45 v(xdut.bn4)=1.45 v(xdut.bp3)=1.45 v(xdut.bn3)=1.45
.nodeset v(xdut.bp2)=1.45 v(xdut.bn2)=1.45 v(xdut.bp1)=1.45 v(xdut.bn1)=1.45 v(xdut.bp0)=1.45 v(xdut.bn0)=1.45

* the same steps as lin
.tran 10p {stim_end} 0 10n

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=400
save outp outn vdda in0 in1 in2 in3 in4 in5 inb0 inb1 inb2 inb3 inb4 inb5
run

* each hold is read 1 ns before the next one starts, with the code on the driver inputs;
* the load drops are written in mV, because echo keeps six digits
let drop_p = (v(vdda) - v(outp)) * 1e3
let drop_n = (v(vdda) - v(outn)) * 1e3
let applied = (v(in0) gt v(inb0)) + 2 * (v(in1) gt v(inb1)) + 4 * (v(in2) gt v(inb2))
let applied = applied + 8 * (v(in3) gt v(inb3)) + 16 * (v(in4) gt v(inb4)) + 32 * (v(in5) gt v(inb5))
let holds = 68
let hold = time[length(time) - 1] / holds
echo "hold applied drop_p_mv drop_n_mv vdda" > agree.dat
let h = 0
while h < holds
  let at = (h + 1) * hold - 1n
  unlet seen
  unlet vp
  unlet vn
  unlet va
  meas tran seen find applied at=$&at
  meas tran vp find drop_p at=$&at
  meas tran vn find drop_n at=$&at
  meas tran va find v(vdda) at=$&at
  echo "$&h $&seen $&vp $&vn $&va" >> agree.dat
  let h = h + 1
end
rusage
.endc
.end
