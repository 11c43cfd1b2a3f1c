hdrm: switch headroom over codes 0, 63 and toggling, then lv device stress in power-down, at its release and at static codes
.include frame.inc
.include ../build/stim/hdrm.inc

* PD and VDDD switched by parameters: the code pattern's run has PD low and
* VDDD present; the power-down points have PD high, with VDDD present and absent,
* as when the logic supply is removed during power-down. The moving run releases PD
* at move_end, with the clock and codes still running, and goes on to release_end
.param pd_held=0 vddd_on=1
.param release_end={move_end + 40e-9}
vpd pd_src 0 pwl(0 {vdd * pd_held} {move_end} {vdd * pd_held} {move_end + 50e-12} {vdd * pd_held * (1 - moving)})
vddd vddd_src 0 {vddd * vddd_on}
.tran 10p {stim_end} 0 100p
.csparam move_end={move_end}
.csparam release_end={release_end}

* latch state for the operating points, code 0 as the code pattern starts or 63 with
* code_hi; the clock is low, so the slave holds and its state would be left to the solver
.param code_hi=0
.nodeset v(xdut.xlat5.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat5.sb)={vddd*vddd_on*code_hi}
.nodeset v(xdut.xlat4.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat4.sb)={vddd*vddd_on*code_hi}
.nodeset v(xdut.xlat3.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat3.sb)={vddd*vddd_on*code_hi}
.nodeset v(xdut.xlat2.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat2.sb)={vddd*vddd_on*code_hi}
.nodeset v(xdut.xlat1.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat1.sb)={vddd*vddd_on*code_hi}
.nodeset v(xdut.xlat0.s)={vddd*vddd_on*(1-code_hi)} v(xdut.xlat0.sb)={vddd*vddd_on*code_hi}

* IREF at the top of its 3 % range, where the base drops are largest; a corner that
* names its own IREF end sets iref_scale after this line, and its value is taken
.param iref_scale=1.03

.control
set num_threads=1

* emitters and bases of every unit; unit nodes carry the extracted array's flat
* names (xb5_0_e for xb5_0/E)
foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    save xdut.xcore.xarray.xb{$bit}_{$&unit}_e
    let unit = unit + 1
  end
  save xdut.xcore.bp$bit xdut.xcore.bn$bit
end
save outp outn vddd

* 1 nS from every node to VSS for the code pattern's operating point, which failed at
* tt, 85 C, 1.89 V while the extracted switches ran with self-heating on; without it
* that point now needs source stepping. It moves the pattern's figures by under
* 0.04 %. It would drain the nodes that float in power-down, so it is switched off
* for the power-down points below
option rshunt=1e9

* code pattern: the emitter dip at each base crossing lasts tens of picoseconds and
* the truncation error sets the steps there; against a 50 ps step limit and the
* default truncation tolerance, a 200 ps limit with trtol 40 moved ve_min and
* vce_max by at most 0.23 % at tt, -40 C, 1.71 V, with 44 % fewer iterations. The
* limit is now 100 ps, because with 200 ps the pattern stopped with a step too small
* at ss, 85 C and two other hot crossed corners once the flip-flop's slave was made of
* transmission gates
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

* lv stress points, all without the shunt, which would drain the nodes that float:
* power-down at rest with VDDD present and absent (vlv_max_v), power-down with the
* clock and codes 0 and 63 moving (vlv_moving_v), the 40 ns after PD is released at
* the end of that run with the clock and codes still moving (vlv_release_v) and
* active mode at codes 0 and 63 (vlv_active_v). The rest points are the operating
* points with PD high, the state a long power-down ends in, and the moving run starts
* from the same state. Each reset below drops the options set before it, the shunt
* included, so every point runs with the defaults unless it sets its own. Results
* pass between the points as variables
define larger(a, b) (a + b + abs(a - b)) / 2
set vlv_max = 0
set vlv_moving = 0
set vlv_release = 0
set vlv_active = 0
set vbe_rev_max = 0

* every node of an lv device, written by benches/lvnodes.py from the netlists simulated
.include ../build/stim/lvsave.inc

foreach point rest_vddd moving rest_no_vddd code_0 code_63
  strcmp moving $point moving
  strcmp active $point code_0
  strcmp code_hi $point code_63
  if $active = 0 | $code_hi = 0
    alterparam pd_held=0
  else
    alterparam pd_held=1
  end
  strcmp supply $point rest_no_vddd
  if $supply = 0
    alterparam vddd_on=0
  else
    alterparam vddd_on=1
  end
  if $moving = 0
    alterparam moving=1
  else
    alterparam moving=0
  end
  if $code_hi = 0
    alterparam code_hi=1
  else
    alterparam code_hi=0
  end
  reset

  * gear with trtol 40 took 16 % fewer iterations than the defaults and moved the
  * figure by 0.1 mV (1.7614 V, before VCG, at fast_hot, 85 C, 1.89 V). Without
  * reltol 1e-4 it stopped with a step too small in an array HBT at tt, 85 C, 1.71 V
  if $moving = 0
    option method=gear reltol=1e-4 trtol=40
    tran 10p $&release_end 0 500p
    if time[length(time) - 1] < release_end * 0.999
      echo "$point: the run stopped early"
      quit 1
    end
    let window = time le move_end
    let release = time ge move_end
  else
    op
    * should the operating point make no plot of its own, an earlier transient plot,
    * whose node vectors are waveforms, would still be current: the run then stops
    * with exit status 1 and no figure
    if length(v(vddd)) > 1
      echo "$point: no operating point"
      quit 1
    end
    let window = 1
    let release = 0
  end

  * every terminal pair of every lv device, against each other and the bulk
  let lv_window = -1
  let lv_release = -1
  set lv_window_at = none
  set lv_release_at = none
.include ../build/stim/lvnodes.inc
  if lv_window < 0
    echo "$point: no lv pair was read"
    quit 1
  end
  let vlv = lv_window
  echo "$point: vlv $&vlv across $lv_window_at"

  if $moving = 0
    if lv_release < 0
      echo "$point: nothing was read after the release"
      quit 1
    end
    let vlv_moving_v = larger(vlv, $vlv_moving)
    set vlv_moving = "$&vlv_moving_v"
    let vlv_release_v = larger(lv_release, $vlv_release)
    set vlv_release = "$&vlv_release_v"
    echo "$point: after the release, vlv $&lv_release across $lv_release_at"
  end
  if $active = 0 | $code_hi = 0
    let vlv_active_v = larger(vlv, $vlv_active)
    set vlv_active = "$&vlv_active_v"
  end

  * HBT reverse bias at the rest points; a forward-biased junction counts as none, so
  * this starts at zero
  if $moving ne 0 & $active ne 0 & $code_hi ne 0
    let vbe_rev = 0
    foreach bit 0 1 2 3 4 5
      let unit = 0
      while unit < 2^$bit
        let e = v(xdut.xcore.xarray.xb{$bit}_{$&unit}_e)
        let vbe_rev = larger(vbe_rev, e - v(xdut.xcore.bp$bit))
        let vbe_rev = larger(vbe_rev, e - v(xdut.xcore.bn$bit))
        let unit = unit + 1
      end
    end
    echo "$point: vbe_rev $&vbe_rev"
    let vlv_max_v = larger(vlv, $vlv_max)
    set vlv_max = "$&vlv_max_v"
    let vbe_rev_max_v = larger(vbe_rev, $vbe_rev_max)
    set vbe_rev_max = "$&vbe_rev_max_v"
  end
end
let vlv_max_v = $vlv_max
let vbe_rev_max_v = $vbe_rev_max
let vlv_moving_v = $vlv_moving
let vlv_release_v = $vlv_release
let vlv_active_v = $vlv_active
print vlv_max_v vbe_rev_max_v vlv_moving_v vlv_release_v vlv_active_v
rusage
.endc
.end
