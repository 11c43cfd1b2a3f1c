wake: full scale with a running clock, power-down asserted and released
.include frame.inc
vddd vddd_src 0 {vddd}

* code 63 held, clock running, PD high from 40 ns to 640 ns
vclk_in clk_in 0 pulse(0 {vddd} 4n 50p 50p 1.95n 4n)
vd5_in d5_in 0 {vddd}
vd4_in d4_in 0 {vddd}
vd3_in d3_in 0 {vddd}
vd2_in d2_in 0 {vddd}
vd1_in d1_in 0 {vddd}
vd0_in d0_in 0 {vddd}
vpd pd_src 0 pwl(0 0 40n 0 40.05n {vdd} 640n {vdd} 640.05n 0)

* host side of IREF at its limits: 2 pF on the pin and a 1.89 V mirror supply,
* so the pin's charge from power-down lands on VBN at release
ciref iref 0 2p
.tran 20p 940n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 trtol=40
save pd outp outn
alter vhost dc = 1.89
run
wrdata wake.dat pd outp outn
rusage
.endc
.end
