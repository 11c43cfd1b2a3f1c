tone: a coherent full-scale sine near 60 MHz through the whole macro, after a warm-up
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/tone.inc
vpd pd_src 0 0

.tran 10p {stim_end} 0 200p

.control
set num_threads=1
* the solver settings of sfdr's deck, whose step responses the model is built from
option method=gear reltol=1e-4 trtol=40
save outp outn xdut.xcore.vbd xdut.xcore.vcg
run
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat vdiff
let vbd = v(xdut.xcore.vbd)
let vcg = v(xdut.xcore.vcg)
wrdata bias.dat vbd vcg
rusage
.endc
.end
