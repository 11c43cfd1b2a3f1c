timing: one clock edge through the whole macro, D5 moving against CLK
.include frame.inc
vddd vddd_src 0 {vddd}
vpd pd_src 0 0

* bit 5's flip-flop starts holding state, D5 moves from d_start to d_end with its edge at
* d_edge, and the clock rises at clk_edge, both at the buffer inputs; bits 0 to 4 hold 0
.param state=0 d_start=0 d_end=1 d_edge=0.5n clk_edge=1n
vclk_in clk_in 0 pwl(0 0 {clk_edge} 0 {clk_edge + 50p} {vddd})
vd5_in d5_in 0 pwl(0 {vddd * d_start} {d_edge} {vddd * d_start} {d_edge + 50p} {vddd * d_end})
vd4_in d4_in 0 0
vd3_in d3_in 0 0
vd2_in d2_in 0 0
vd1_in d1_in 0 0
vd0_in d0_in 0 0

* the slaves hold their state through the operating point, and the masters follow D
.ic v(xdut.xlat5.s)={vddd * (1 - state)} v(xdut.xlat5.sb)={vddd * state}
.ic v(xdut.xlat4.s)={vddd} v(xdut.xlat4.sb)=0 v(xdut.xlat3.s)={vddd} v(xdut.xlat3.sb)=0
.ic v(xdut.xlat2.s)={vddd} v(xdut.xlat2.sb)=0 v(xdut.xlat1.s)={vddd} v(xdut.xlat1.sb)=0
.ic v(xdut.xlat0.s)={vddd} v(xdut.xlat0.sb)=0

.tran 2p {clk_edge + 1.5n} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save clk d5 xdut.xcore.bp5 xdut.xcore.bn5
run
let d = v(d5)
let bp = v(xdut.xcore.bp5)
let bn = v(xdut.xcore.bn5)
wrdata timing.dat clk d bp bn
rusage
.endc
.end
