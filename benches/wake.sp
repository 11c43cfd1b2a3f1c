wake: full scale with a running clock, power-down asserted and released
.include frame.inc
vddd vddd_src 0 {vddd}

* code 63 held, clock running
vclk_in clk_in 0 pulse(0 {vddd} 4n 50p 50p 1.95n 4n)
vd5_in d5_in 0 {vddd}
vd4_in d4_in 0 {vddd}
vd3_in d3_in 0 {vddd}
vd2_in d2_in 0 {vddd}
vd1_in d1_in 0 {vddd}
vd0_in d0_in 0 {vddd}

* PD low in the first run, which gives the level before power-down; the second
* run starts from the operating point with PD high, the state that a long
* power-down ends in, releases PD at 5 ns and runs 260 ns past the release
.param pd_held=0
vpd pd_src 0 pwl(0 {vdd * pd_held} 5n {vdd * pd_held} 5.05n 0)

* the host's mirror keeps running through power-down at the top of its supply
* range, so the open pin rests at 1.89 V with the frame's 2 pF on it
.tran 20p 40n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 trtol=40
save pd outp outn
alter vhost dc = 1.89
run
wrdata wake_before.dat pd outp outn

alterparam pd_held=1
reset
alter vhost dc = 1.89
tran 20p 265n 0 200p
wrdata wake.dat pd outp outn
rusage
.endc
.end
