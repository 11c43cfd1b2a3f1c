func: whole macro at 250 MS/s, settled codes against the endpoint line
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/func.inc
vpd pd_src 0 0

* replica of the load cell at 1 mA, for the full-scale current
vrep vdda_rep 0 {vdd}
xrep rep_p rep_n vdda_rep 0 dac_load
irep rep_n 0 1m
irepp rep_p 0 1m

* a 100 ps step limit: with 200 ps the run stopped with a step too small at ss, 85 C
* and three other crossed corners once the flip-flop's slave was made of transmission
* gates, and at ss, 85 C it ran in 130 s against 178 s with the old slave and 200 ps
.tran 10p {stim_end + 1n} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol 400 halved the run at tt, but stopped with "timestep too small" after
* 10.6 ns at the crossed corners ff, 85 C, 1.71 V and sf, 85 C, 1.89 V, where
* trtol 40 runs through
option method=gear reltol=1e-4 trtol=40
save clk d5 d4 d3 d2 d1 d0 outp outn i(viref) vdda_rep rep_n
run
let load_drop = v(vdda_rep) - v(rep_n)
meas tran rep_drop find load_drop at=1n
let rload = rep_drop / 1m
let tend = time[length(time) - 1]
meas tran iref avg i(viref) from=20n to=$&tend
print rload iref
wrdata func.dat clk d0 d1 d2 d3 d4 d5 outp outn
rusage
.endc
.end
