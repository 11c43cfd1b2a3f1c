power: active power with every bit toggling at 250 MS/s
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/power.inc
vpd pd_src 0 0
* a 100 ps step limit: with 200 ps the run stopped with a step too small at slow_cold
* once the flip-flop's slave was made of transmission gates, as func did
.tran 10p {stim_end} 0 100p

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=40
save vdda_src vddd_src i(vsa) i(vsd)
run

* twenty periods after the first eight
let power_w = i(vsa) * v(vdda_src) + i(vsd) * v(vddd_src)
meas tran power_avg avg power_w from=32n to=112n
meas tran ia_avg avg i(vsa) from=32n to=112n
meas tran id_avg avg i(vsd) from=32n to=112n
let p_active_mw = power_avg * 1e3
let ia_ma = ia_avg * 1e3
let id_ma = id_avg * 1e3
print p_active_mw ia_ma id_ma
rusage
.endc
.end
