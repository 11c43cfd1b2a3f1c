lin: static transfer of the core, 64 codes stepped in one transient
.include ../spice/dac_core.spice

* supplies, sensed at the macro pins
vdda vdda_src 0 {vdd}
vsa vdda_src vdda 0

* host reference: pmos mirror on its own supply
vhost vhost 0 {vdd}
* iref_scale moves the host current for the IREF crossings
.param iref_scale=1
ihost mirror 0 {31.75u * iref_scale}
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref_h mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
viref iref_h iref 0

* power-down held low through the driver's 50 ohm
vpd pd_src 0 0
rpd pd_src pd 50

* bench levels on the driver inputs, one code after another
.include ../build/stim/lin.inc

xdut in5 in4 in3 in2 in1 in0 inb5 inb4 inb3 inb2 inb1 inb0 pd iref outp outn vdda 0 dac_core
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* solver start on the bias and base lines; without it every operating point
* of the core falls back to gmin stepping
.nodeset v(xdut.vbn)=0.53 v(xdut.vcas)=1.16 v(xdut.vbd)=0.41 v(xdut.xbias.pg)=0.64
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xdut.bp5)=1.45 v(xdut.bn5)=1.45 v(xdut.bp4)=1.45 v(xdut.bn4)=1.45 v(xdut.bp3)=1.45 v(xdut.bn3)=1.45
.nodeset v(xdut.bp2)=1.45 v(xdut.bn2)=1.45 v(xdut.bp1)=1.45 v(xdut.bn1)=1.45 v(xdut.bp0)=1.45 v(xdut.bn0)=1.45

* the code changes take their steps from the truncation error; the 10 ns limit
* keeps steps in the settled holds short of about 26 ns, where a failed step of
* the extracted macro left every retry failing down to 1e-20 s in a trial run
.tran 10p {stim_end} 0 10n

.control
set num_threads=1
* the transitions between codes are not measured, so the truncation error
* tolerance is loose; the Newton tolerance holds the settled levels
option method=gear reltol=1e-4 trtol=400
save outp outn in0 in1 in2 in3 in4 in5 inb0 inb1 inb2 inb3 inb4 inb5
run

* each code is read 1 ns before the next one starts, with the code that the driver
* inputs carry at that time, so a run that stopped early leaves codes that do not
* match; level and seen are dropped before every measure, because a failed measure
* would keep the previous code's value and write it again, where an undefined one
* leaves a line the post-processing refuses
let vdiff = v(outp) - v(outn)
let applied = (v(in0) gt v(inb0)) + 2 * (v(in1) gt v(inb1)) + 4 * (v(in2) gt v(inb2))
let applied = applied + 8 * (v(in3) gt v(inb3)) + 16 * (v(in4) gt v(inb4)) + 32 * (v(in5) gt v(inb5))
let hold = time[length(time) - 1] / 64
echo "code vdiff applied" > lin.dat
let c = 0
let level = 0
let seen = 0
while c < 64
  let at = (c + 1) * hold - 1n
  unlet level
  unlet seen
  meas tran level find vdiff at=$&at
  meas tran seen find applied at=$&at
  echo "$&c $&level $&seen" >> lin.dat
  let c = c + 1
end
rusage
.endc
.end
