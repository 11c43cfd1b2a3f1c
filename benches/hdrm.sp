hdrm: switch headroom over codes 0, 63 and toggling, then power-down with and without VDDD
.include frame.inc
.include ../build/stim/hdrm.inc

* PD at pd_at, after the code pattern's run, then VDDD falls 600 ns later, as
* when the logic supply is removed during power-down
.param pd_at=1
vpd pd_src 0 pwl(0 0 {pd_at} 0 {pd_at + 50p} {vdd})
vddd vddd_src 0 pwl(0 {vddd} {pd_at + 600n} {vddd} {pd_at + 610n} 0)
.tran 10p {stim_end} 0 50p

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

* IREF at the top of its 3 % range, where the base drops are largest
alter ihost dc = 32.70u

* the operating point of the macro with the extracted array failed at tt, 85 C,
* 1.89 V through gmin and source stepping; 1 nS from every node to VSS lets it
* converge. It moves the pattern's figures by under 0.04 %, but it also drains the
* nodes that float in power-down, which read 0.044 V lower (3 %) at fast_hot, 85 C,
* 1.89 V; with a weaker shunt the second run fell past dynamic gmin stepping
option rshunt=1e9

* code pattern: the emitter dip at each base crossing lasts tens of picoseconds,
* so this run keeps a tight tolerance and a 50 ps step limit
option method=gear reltol=1e-4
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

* power-down point, a second run with the clock and data held low and PD from
* 5 ns, so the idle tail takes long steps; stress is the largest value from 500 ns
* into power-down on, once node E has floated up, with VDDD present and then absent
alterparam pd_at=5n
reset
foreach source vclk_in vd5_in vd4_in vd3_in vd2_in vd1_in vd0_in
  alter @$source[pwl] = [ 0 0 1 0 ]
end
alter ihost dc = 32.70u
option method=gear reltol=1e-4 trtol=40 rshunt=1e9
tran 1n 905n 0 2n
let tail = length(time) - 1
let down = time ge (time[tail] - 400n)
* a forward-biased junction counts as no reverse bias, so this starts at zero
let vbe_rev_max_v = 0
let vlv_max_v = vecmax(v(vddd) * down)

foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    let e = v(xdut.xcore.xarray.xb{$bit}_{$&unit}_e)
    let high = vecmax((e - v(xdut.xcore.bp$bit)) * down)
    let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
    let high = vecmax((e - v(xdut.xcore.bn$bit)) * down)
    let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
    let high = vecmax(v(xdut.xcore.xarray.xb{$bit}_{$&unit}_s1) * down)
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
    let unit = unit + 1
  end
  foreach node d1 d2 cs
    let high = vecmax(v(xdut.xcore.xdrv{$bit}.{$node}) * down)
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  end
end

* dummies have base and gate at VSS
let unit = 0
while unit < 36
  let high = vecmax(v(xdut.xcore.xarray.xd{$&unit}_e) * down)
  let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
  let high = vecmax(v(xdut.xcore.xarray.xd{$&unit}_s1) * down)
  let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  let unit = unit + 1
end

* the largest lv device voltage is taken as the highest node against VSS over every
* node an lv device touches outside the latches: unit and dummy sources (s1), driver
* pairs (d1, d2, cs), reference and mirror sources (sr, nb); latches see VDDD
foreach node sr nb
  let high = vecmax(v(xdut.xcore.xbias.$node) * down)
  let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
end
print vlv_max_v vbe_rev_max_v
rusage
.endc
.end
