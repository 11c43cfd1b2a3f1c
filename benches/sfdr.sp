sfdr: each bit's step through the whole macro at 250 MS/s, and static levels, for the error model
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/sfdr.inc
vpd pd_src 0 0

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
