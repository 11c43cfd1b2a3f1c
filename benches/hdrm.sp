hdrm: switch headroom over codes 0, 63 and toggling, then a power-down point
.include frame.inc
.include ../build/stim/hdrm.inc

* PD asserted once the code pattern has run, then held for 600 ns
vpd pd_src 0 pwl(0 0 {stim_end} 0 {stim_end + 50p} {vdd})
.tran 10p {stim_end + 600n}

.control
set num_threads=1
option method=gear reltol=1e-4

* nodes of every unit, dummy, driver and the bias branches
foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    save xdut.xcore.xarray.xb{$bit}_{$&unit}.e xdut.xcore.xarray.xb{$bit}_{$&unit}.s1
    let unit = unit + 1
  end
  save xdut.xcore.bp$bit xdut.xcore.bn$bit
  save xdut.xcore.xdrv{$bit}.d1 xdut.xcore.xdrv{$bit}.d2 xdut.xcore.xdrv{$bit}.cs
end
let unit = 0
while unit < 36
  save xdut.xcore.xarray.xd{$&unit}.e xdut.xcore.xarray.xd{$&unit}.s1
  let unit = unit + 1
end
save outp outn vddd xdut.xcore.xbias.sr xdut.xcore.xbias.nb

* IREF at the top of its 3 % range, where the base drops are largest
alter ihost dc = 32.70u
run

* the code pattern runs until 600 ns before the end, the power-down point is the last sample
let tail = length(time) - 1
let active = time le (time[tail] - 600n)
let ve_min_v = 10
let vce_max_v = -10
* a forward-biased junction counts as no reverse bias, so this starts at zero
let vbe_rev_max_v = 0
let vlv_max_v = v(vddd)[tail]

foreach bit 0 1 2 3 4 5
  let unit = 0
  while unit < 2^$bit
    let e = v(xdut.xcore.xarray.xb{$bit}_{$&unit}.e)
    let low = vecmin(e * active + 10 * (1 - active))
    let ve_min_v = (ve_min_v + low - abs(ve_min_v - low)) / 2
    let high = vecmax(v(outp) - e)
    let vce_max_v = (vce_max_v + high + abs(vce_max_v - high)) / 2
    let high = vecmax(v(outn) - e)
    let vce_max_v = (vce_max_v + high + abs(vce_max_v - high)) / 2
    let high = e[tail] - v(xdut.xcore.bp$bit)[tail]
    let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
    let high = e[tail] - v(xdut.xcore.bn$bit)[tail]
    let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
    let high = v(xdut.xcore.xarray.xb{$bit}_{$&unit}.s1)[tail]
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
    let unit = unit + 1
  end
  foreach node d1 d2 cs
    let high = v(xdut.xcore.xdrv{$bit}.{$node})[tail]
    let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  end
end

* dummies have base and gate at VSS
let unit = 0
while unit < 36
  let high = v(xdut.xcore.xarray.xd{$&unit}.e)[tail]
  let vbe_rev_max_v = (vbe_rev_max_v + high + abs(vbe_rev_max_v - high)) / 2
  let high = v(xdut.xcore.xarray.xd{$&unit}.s1)[tail]
  let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
  let unit = unit + 1
end

* the largest lv device voltage is taken as the highest node against VSS over every
* node an lv device touches outside the latches: unit and dummy sources (s1), driver
* pairs (d1, d2, cs), reference and mirror sources (sr, nb); latches see VDDD
foreach node sr nb
  let high = v(xdut.xcore.xbias.$node)[tail]
  let vlv_max_v = (vlv_max_v + high + abs(vlv_max_v - high)) / 2
end
print ve_min_v vce_max_v vlv_max_v vbe_rev_max_v
rusage
.endc
.end
