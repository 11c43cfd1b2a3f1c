pdcur: power-down current with the clock held high and low, codes 0 and 63, then with VDDD absent
.include frame.inc

* four held states while PD stays high: clock low with 0 and 63 latched,
* then clock high with 63 and 0 latched; last, clock and data low and VDDD
* removed, with PD still high
vddd vddd_src 0 pwl(0 {vddd} 2.65u {vddd} 2.66u 0)
vpd pd_src 0 pwl(0 0 5n 0 5.05n {vdd})
vclk_in clk_in 0 pwl(0 0 1n 0 1.05n {vddd} 3n {vddd} 3.05n 0 1.3u 0 1.30005u {vddd} 1.35u {vddd} 1.35005u 0 1.61u 0 1.61005u {vddd} 2.05u {vddd} 2.05005u 0 2.11u 0 2.11005u {vddd} 2.62u {vddd} 2.62005u 0)
vd5_in d5_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
vd4_in d4_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
vd3_in d3_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
vd2_in d2_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
vd1_in d1_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
vd0_in d0_in 0 pwl(0 0 1.25u 0 1.25005u {vddd} 2.08u {vddd} 2.08005u 0)
* the states are quiet, so the steps are set by the truncation error with a 10 ns
* limit; against the print step as limit and the default trtol, the currents moved
* by at most 0.9 % at fast_hot with the extracted array
.tran 1n 3.86u 0 10n

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=40
save i(vsa) i(vsd) i(viref)

* host at the top of its supply range, the highest level that the open pin rests at
alter vhost dc = 1.89
run
let ia = abs(i(vsa))
let id = abs(i(vsd))

* averages from 1 us after PD rises, one window a state
meas tran ia_low0 avg ia from=1.005u to=1.205u
meas tran id_low0 avg id from=1.005u to=1.205u
meas tran ia_low63 avg ia from=1.41u to=1.61u
meas tran id_low63 avg id from=1.41u to=1.61u
meas tran ia_high63 avg ia from=1.81u to=2.01u
meas tran id_high63 avg id from=1.81u to=2.01u
meas tran ia_high0 avg ia from=2.41u to=2.61u
meas tran id_high0 avg id from=2.41u to=2.61u
meas tran ia_vddd_off avg ia from=3.66u to=3.86u
let low0 = ia_low0 + id_low0
let low63 = ia_low63 + id_low63
let high63 = ia_high63 + id_high63
let high0 = ia_high0 + id_high0
let i_pd_ua = 1e6 * max(max(low0, low63), max(high63, high0))

* with the host's current into IREF, which the pin table allows to keep running
meas tran iref_low0 avg i(viref) from=1.005u to=1.205u
meas tran iref_low63 avg i(viref) from=1.41u to=1.61u
meas tran iref_high63 avg i(viref) from=1.81u to=2.01u
meas tran iref_high0 avg i(viref) from=2.41u to=2.61u
let total_low0 = low0 + abs(iref_low0)
let total_low63 = low63 + abs(iref_low63)
let total_high63 = high63 + abs(iref_high63)
let total_high0 = high0 + abs(iref_high0)
let i_pd_total_ua = 1e6 * max(max(total_low0, total_low63), max(total_high63, total_high0))
let i_vdda_ua = 1e6 * max(max(ia_low0, ia_low63), max(ia_high63, ia_high0))
let i_vddd_ua = 1e6 * max(max(id_low0, id_low63), max(id_high63, id_high0))
let i_iref_na = 1e9 * iref_low0
let i_pd_vddd_off_ua = 1e6 * ia_vddd_off
print i_pd_ua i_pd_total_ua i_vdda_ua i_vddd_ua i_iref_na i_pd_vddd_off_ua
rusage
.endc
.end
