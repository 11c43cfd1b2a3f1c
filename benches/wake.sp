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

* PD low in the first run, which gives the level before power-down. The second run
* starts from the operating point with PD high, the state that a long power-down ends
* in, and releases PD at 5 ns. Pulses of 3, 5, 10, 14 and 20 ns follow, each asserted
* 260 ns after the previous release, so every release has 250 ns of record and starts
* from operation. The pulses test the release window, which must open after a pulse
* of a few ns as after a long power-down
.param pd_held=0
vpd pd_src 0 pwl(0 {vdd * pd_held} 5n {vdd * pd_held} 5.05n 0
+ 265n 0 265.05n {vdd} 268n {vdd} 268.05n 0
+ 528n 0 528.05n {vdd} 533n {vdd} 533.05n 0
+ 793n 0 793.05n {vdd} 803n {vdd} 803.05n 0
+ 1063n 0 1063.05n {vdd} 1077n {vdd} 1077.05n 0
+ 1337n 0 1337.05n {vdd} 1357n {vdd} 1357.05n 0)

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

* against a 50 ps step limit, the 200 ps limit moved overshoot_lsb from 9.483 to
* 9.480 LSB and t_wake_ns from 132.083 to 132.066 ns at ss, 85 C, 1.71 V. The clock
* edges set most steps, so a 1 ns limit saved only 16 % of the time points
tran 20p 1617n 0 200p
wrdata wake.dat pd outp outn
rusage
.endc
.end
