settle: midscale major-carry steps, 31 to 32 and 32 to 31
.include frame.inc
vddd vddd_src 0 {vddd}
.include ../build/stim/settle.inc
vpd pd_src 0 0
* a 50 ps step limit: the band exits moved by at most 3.8 ps (0.45 %) against 20 ps
* at tt with the extracted array, where the truncation error sets the steps
.tran 5p {stim_end + 1n} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the band exit is read between time points on a 35 mV/ns tail; at tt with the
* extracted array, trtol 40 against the default 7 moved it by 0.02 %, and the base
* crossings, read between points too, by up to 2 ps
option method=gear reltol=1e-4 trtol=40
save clk d5 d4 d3 d2 d1 d0 outp outn
+ xdut.xcore.bp5 xdut.xcore.bp4 xdut.xcore.bp3 xdut.xcore.bp2 xdut.xcore.bp1 xdut.xcore.bp0
+ xdut.xcore.bn5 xdut.xcore.bn4 xdut.xcore.bn3 xdut.xcore.bn2 xdut.xcore.bn1 xdut.xcore.bn0
run
foreach bit 0 1 2 3 4 5
  let bp$bit = v(xdut.xcore.bp$bit)
  let bn$bit = v(xdut.xcore.bn$bit)
end
wrdata settle.dat clk d0 d1 d2 d3 d4 d5 outp outn bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5
rusage
.endc
.end
