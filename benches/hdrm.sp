hdrm: switch headroom over codes 0, 63 and toggling, then power-down with and without VDDD
.include frame.inc
.include ../build/stim/hdrm.inc

* PD and VDDD switched by parameters: the code pattern's run has PD low and
* VDDD present; the power-down points have PD high, with VDDD present and absent,
* as when the logic supply is removed during power-down
.param pd_held=0 vddd_on=1
vpd pd_src 0 {vdd * pd_held}
vddd vddd_src 0 {vddd * vddd_on}
.tran 10p {stim_end} 0 200p

* IREF at the top of its 3 % range, where the base drops are largest; a corner that
* names its own IREF end sets iref_scale after this line, and its value is taken
.param iref_scale=1.03

.control
set num_threads=1

* nodes of every unit, dummy, driver and the bias branches; unit nodes carry the
* extracted array's flat names (xb5_0_e for xb5_0/E)
foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    save xdut.xcore.xarray.xb{$bit}_{$&unit}_e xdut.xcore.xarray.xb{$bit}_{$&unit}_s1
    let unit = unit + 1
  end
  save xdut.xcore.bp$bit xdut.xcore.bn$bit
  save xdut.xcore.xdrv{$bit}.d1 xdut.xcore.xdrv{$bit}.d2 xdut.xcore.xdrv{$bit}.cs
end
let unit = 0
while unit < 36
  save xdut.xcore.xarray.xd{$&unit}_e xdut.xcore.xarray.xd{$&unit}_s1
  let unit = unit + 1
end
save outp outn vddd xdut.xcore.xbias.sr xdut.xcore.xbias.nb

* 1 nS from every node to VSS for the code pattern's operating point, which failed at
* tt, 85 C, 1.89 V while the extracted switches ran with self-heating on; without it
* that point now needs source stepping. It moves the pattern's figures by under
* 0.04 %. It would drain the nodes that float in power-down, so it is switched off
* for the power-down points below
option rshunt=1e9

* code pattern: the emitter dip at each base crossing lasts tens of picoseconds and
* the truncation error sets the steps there; against a 50 ps step limit and the
* default truncation tolerance, a 200 ps limit with trtol 40 moved ve_min and
* vce_max by at most 0.23 % at tt, -40 C, 1.71 V, with 44 % fewer iterations
option method=gear reltol=1e-4 trtol=40
run
let ve_min_v = 10
let vce_max_v = -10
foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    let e = v(xdut.xcore.xarray.xb{$bit}_{$&unit}_e)
    let low = vecmin(e)
    let ve_min_v = (ve_min_v + low - abs(ve_min_v - low)) / 2
    let high = vecmax(v(outp) - e)
    let vce_max_v = (vce_max_v + high + abs(vce_max_v - high)) / 2
    let high = vecmax(v(outn) - e)
    let vce_max_v = (vce_max_v + high + abs(vce_max_v - high)) / 2
    let unit = unit + 1
  end
end
print ve_min_v vce_max_v

* power-down points: the operating point with PD high is the state that a long
* power-down ends in, once the nodes that float have reached their resting level,
* first with VDDD present and then with it absent. The clock and data are low, as
* at the start of the code pattern. The shunt is switched off, because it would
* drain those nodes: ngspice warns that it ignores rshunt=0, but after the reset
* below the drivers' drains read 1.508 V at tt, 85 C, 1.89 V as without any shunt,
* against 1.343 V with it. Results pass between the two points as variables
option rshunt=0
set vlv_max = 0
set vbe_rev_max = 0
foreach supply 1 0
  alterparam pd_held=1
  alterparam vddd_on=$supply
  reset
  op
  * should the operating point make no plot of its own, the code pattern's plot,
  * whose node vectors are waveforms, would still be current: the run then stops
  * with exit status 1 and no figure
  if length(v(vddd)) > 1
    echo "power-down point with VDDD at $supply x VDDD: no operating point"
    quit 1
  end

  * a forward-biased junction counts as no reverse bias, so this starts at zero
  let vbe_rev_max_v = 0
  let vlv_max_v = v(vddd)
  foreach bit 0 1 2 3 4 5
    let unit = 0
    while unit < 2^$bit
      let e = v(xdut.xcore.xarray.xb{$bit}_{$&unit}_e)
      let high = e - v(xdut.xcore.bp$bit)
      let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
      let high = e - v(xdut.xcore.bn$bit)
      let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
      let high = v(xdut.xcore.xarray.xb{$bit}_{$&unit}_s1)
      let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
      let unit = unit + 1
    end
    foreach node d1 d2 cs
      let high = v(xdut.xcore.xdrv{$bit}.{$node})
      let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
    end
  end

  * dummies have base and gate at VSS
  let unit = 0
  while unit < 36
    let high = v(xdut.xcore.xarray.xd{$&unit}_e)
    let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
    let high = v(xdut.xcore.xarray.xd{$&unit}_s1)
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
    let unit = unit + 1
  end

  * the largest lv device voltage is taken as the highest node against VSS over every
  * node an lv device touches outside the latches: unit and dummy sources (s1), driver
  * pairs (d1, d2, cs), reference and mirror sources (sr, nb); latches see VDDD
  foreach node sr nb
    let high = v(xdut.xcore.xbias.$node)
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  end
  echo "power-down point with VDDD at $supply x VDDD: vlv $&vlv_max_v, vbe_rev $&vbe_rev_max_v"
  let high = $vlv_max
  let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  let high = $vbe_rev_max
  let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
  set vlv_max = "$&vlv_max_v"
  set vbe_rev_max = "$&vbe_rev_max_v"
end
print vlv_max_v vbe_rev_max_v
rusage
.endc
.end
