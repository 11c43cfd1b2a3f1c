iref: IREF pin level in operation with VDDA and the host supply at opposite ends
.include frame.inc
vddd vddd_src 0 {vddd}
vpd pd_src 0 0

* code 63, clock held low
vclk_in clk_in 0 0
vd5_in d5_in 0 {vddd}
vd4_in d4_in 0 {vddd}
vd3_in d3_in 0 {vddd}
vd2_in d2_in 0 {vddd}
vd1_in d1_in 0 {vddd}
vd0_in d0_in 0 {vddd}

* latch state for code 63. The clock is low, so the slave holds, and an operating
* point that falls back to gmin stepping leaves it to the solver whatever the nodeset
* says (code 0 at ss, -40 C). The state is held by .ic through the transient's
* operating point, and the short run after it releases the hold
.ic v(xdut.xlat5.s)=0 v(xdut.xlat5.sb)={vddd}
.ic v(xdut.xlat4.s)=0 v(xdut.xlat4.sb)={vddd}
.ic v(xdut.xlat3.s)=0 v(xdut.xlat3.sb)={vddd}
.ic v(xdut.xlat2.s)=0 v(xdut.xlat2.sb)={vddd}
.ic v(xdut.xlat1.s)=0 v(xdut.xlat1.sb)={vddd}
.ic v(xdut.xlat0.s)=0 v(xdut.xlat0.sb)={vddd}

.control
set num_threads=1
option reltol=1e-4
save iref vddd viref#branch xdut.q0 xdut.q1 xdut.q2 xdut.q3 xdut.q4 xdut.q5
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* VDDA and the host's supply at opposite ends, each way round; with the pass device's
* well on VDDA the pin sat highest with VDDA at the top and the host at the bottom
foreach pair top bottom
  strcmp top $pair top
  if $top = 0
    alter vdda dc = 1.89
    alter vhost dc = 1.71
  else
    alter vdda dc = 1.71
    alter vhost dc = 1.89
  end
  tran 10p 2n 0 100p
  let last = length(time) - 1
  foreach bit 0 1 2 3 4 5
    if v(xdut.q$bit)[last] < 0.9 * v(vddd)[last]
      echo "vdda $pair: latch $bit not at code 63"
      quit 1
    end
  end

  let v_pin = v(iref)[last]
  let i_pin = i(viref)[last] * 1e6
  let v_pin_vdda_{$pair}_v = v_pin
  let i_pin_vdda_{$pair}_ua = i_pin
  print v_pin_vdda_{$pair}_v i_pin_vdda_{$pair}_ua
end

* each run left its plot, tran1 and tran2
let v_pin_v = larger(tran1.v_pin, tran2.v_pin)
let v_pin_min_v = smaller(tran1.v_pin, tran2.v_pin)
let i_pin_min_ua = smaller(tran1.i_pin, tran2.i_pin)
print v_pin_v v_pin_min_v i_pin_min_ua
rusage
.endc
.end
