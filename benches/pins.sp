pins: switching threshold and capacitance of CLK, D and PD, and the capacitance of IREF in operation
.include ../spice/dac_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf_d half_d 0 {vddd / 2}
vhalf_a half_a 0 {vdd / 2}

* one flip-flop for D with its clock low, one for CLK with its D low
vd d 0 0 ac 1
vclk_d clk_d 0 0
xlat_d d clk_d q_d qb_d vddd 0 dac_latch
vclk clk 0 0 ac 1
vd_clk d_clk 0 0
xlat_clk d_clk clk q_clk qb_clk vddd 0 dac_latch

* the core at code 32 for PD and IREF, with the host as an ideal current source
* so that the pin's own capacitance is read
vpd pd 0 0 ac 1
ihost vdda iref 31.75u ac 0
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
xcore in5 in4 in3 in2 in1 in0 inb5 inb4 inb3 inb2 inb1 inb0 pd iref outp outn vdda 0 dac_core
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.nodeset v(xcore.vbn)=0.53 v(xcore.vcas)=1.16 v(xcore.vbd)=0.41 v(xcore.xbias.pg)=0.64 v(xcore.vcg)=1.5
.nodeset v(outp)=1.4 v(outn)=1.4
.nodeset v(xcore.bp5)=1.45 v(xcore.bn5)=1.45 v(xcore.bp4)=1.45 v(xcore.bn4)=1.45 v(xcore.bp3)=1.45 v(xcore.bn3)=1.45
.nodeset v(xcore.bp2)=1.45 v(xcore.bn2)=1.45 v(xcore.bp1)=1.45 v(xcore.bn1)=1.45 v(xcore.bp0)=1.45 v(xcore.bn0)=1.45

.control
set num_threads=1
option method=gear reltol=1e-4
let high = 0
let high_a = 0

* thresholds: the input at which the first stage's output crosses half its supply
* (DN for D, CLK's inverter CKB, PDB for PD); at tt, 10 mV steps put the crossings
* within 0.2 mV of those of 0.5 mV steps
dc vd 0 1.4 5m
meas dc d_threshold_v find v(d) when v(xlat_d.dn)=v(half_d)
let high = v(vddd)[0]
let high_a = v(vdda)[0]
let iref_v = v(iref)[0]
print iref_v
dc vclk 0 1.4 5m
meas dc clk_threshold_v find v(clk) when v(xlat_clk.ckb)=v(half_d)
dc vpd 0 1.95 5m
meas dc pd_threshold_v find v(pd) when v(xcore.xbias.pdb)=v(half_a)

* capacitance from the pin current's imaginary part at 10 MHz, with the inputs low and
* then high; PD's also at 100 kHz, because the release window's rhigh and MIM
* capacitor reach the pin only at low frequencies
foreach level low high
  ac dec 1 100k 10meg
  let cap_d = -imag(i(vd)) / (2 * pi * real(frequency)) * 1e15
  let cap_clk = -imag(i(vclk)) / (2 * pi * real(frequency)) * 1e15
  let cap_pd = -imag(i(vpd)) / (2 * pi * real(frequency)) * 1e15
  let d_cap_{$level}_ff = cap_d[2]
  let clk_cap_{$level}_ff = cap_clk[2]
  let pd_cap_{$level}_ff = cap_pd[2]
  let pd_cap_{$level}_100k_ff = cap_pd[0]
  print d_cap_{$level}_ff clk_cap_{$level}_ff pd_cap_{$level}_ff pd_cap_{$level}_100k_ff
  alter vd dc = $&high
  alter vclk dc = $&high
  alter vpd dc = $&high_a
end

* IREF alone, with the bias running at PD low
alter vpd dc = 0
alter @vpd[acmag] = 0
alter @vd[acmag] = 0
alter @vclk[acmag] = 0
alter @ihost[acmag] = 1
ac lin 1 10meg 10meg
let iref_cap_ff = imag(1 / v(iref)) / (2 * pi * 10e6) * 1e15
print iref_cap_ff
rusage
.endc
.end
