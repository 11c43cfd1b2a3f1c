sfdr: each bit's step through the whole macro at 250 MS/s, and static levels, for the error model
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/sfdr.inc
vpd pd_src 0 0

* the sequence starts from code 0, which the first edge must leave; the clock is low at
* the operating point, so the slave holds, and its loop would be left to the solver,
* which took code 1 at two mismatch samples. .ic holds code 0 through the operating
* point only
.ic v(xdut.xlat5.s)={vddd} v(xdut.xlat5.sb)=0
.ic v(xdut.xlat4.s)={vddd} v(xdut.xlat4.sb)=0
.ic v(xdut.xlat3.s)={vddd} v(xdut.xlat3.sb)=0
.ic v(xdut.xlat2.s)={vddd} v(xdut.xlat2.sb)=0
.ic v(xdut.xlat1.s)={vddd} v(xdut.xlat1.sb)=0
.ic v(xdut.xlat0.s)={vddd} v(xdut.xlat0.sb)=0

.tran 10p {stim_end} 0 200p

.control
set num_threads=1
* the step responses are read between time points, so the truncation tolerance is
* the one that func's settled codes use
option method=gear reltol=1e-4 trtol=40
save clk outp outn vdda
run
let drop_p = v(vdda) - v(outp)
let drop_n = v(vdda) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat drop_p drop_n
rusage
.endc
.end
