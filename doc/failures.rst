Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. Figures
come from schematic simulation at the corner named.

Full-scale current 5 to 7 % low
-------------------------------

With a plain diode of two unit sources on IREF, the unit current was 15.15 uA at tt and
14.83 uA at slow_cold against 15.875 uA. The diode sat at VDS = VGS (0.45 to 0.50 V) while
the unit sources sat at 0.30 V, close to the edge of saturation at gm/ID of 8. The two
reference sources now have their own hv cascodes biased at VCAS, so their drains sit at
the unit's source voltage. The unit current is within 1.4 % of nominal at all three
corners, and func prints the full-scale ratio on every run.

Every operating point fell back to gmin stepping
------------------------------------------------

Each operating point of the core took about 0.8 s, and a DC sweep over the 64 codes took
95 s, because Newton iteration from the zero start did not converge and ngspice went to
gmin stepping at every point, Gray-code order included. The array alone with ideal bias
and base levels converges, and so do the bias and the drivers alone; the combination
does not. Nodesets on VBN, VCAS, VBD, the mirror gate, the base lines and the outputs
give Newton a start it converges from. The lin bench then solved one operating point per
code, in 18 s a run at tt, with results equal to the gmin-stepped ones within 1 uV.

That held only without mismatch. With a mismatch seed plain Newton failed at every one
of the 64 codes and each operating point went to gmin stepping, so a lin run took 60 s in
CI and 270 s on a loaded machine. At slow_cold one seed needed true gmin stepping, source
stepping and a transient operating point for a single code. A continued DC sweep of the
codes in eighth steps took 22 s at tt, but at slow_cold with one mismatch seed it stopped
with "timestep too small", and at ss, -40 C, VDDA 1.89 V it finished with the outputs up
to 3 mV off the operating points of the same codes, which read as 0.31 LSB of DNL that
the circuit does not have. lin now steps the core through the 64 codes in one transient,
40 ns a code, and reads each code 1 ns before the next. Time steps carry the solution
from code to code, so no point needs a fresh Newton start. At tt with one seed every code
agrees with the operating points within 2 uV (0.0002 LSB), and the run takes about a
quarter of the operating-point loop's time.

HBT thermal nodes
-----------------

The npn13G2 card carries a self-heating node. Eight unit switch pairs sharing a resistor
load needed gmin stepping for their operating point with self-heating on, and converged
directly with it off. A unit dissipates about 14 uW, which heats the device by 0.2 K, so
self-heating is switched off on the unit switches (selft=0).

Resistor bodies left floating
-----------------------------

The rppd symbol defaults its body terminal to sub!, which is local inside a subcircuit,
so the first driver netlist had a floating body node and a singular matrix. Every rppd
now has its body on VSS.

Noise analysis aborted
----------------------

The noise run stopped with "Too many iterations without convergence" and no output. The
cause was the input source of the analysis, which had no AC value. The host supply used
as the noise input now has ac 1. Output noise at tt is 59 uV rms over 1 kHz to 125 MHz,
0.0046 LSB.

Emitter node under 0.5 V at the base crossing
---------------------------------------------

With the planned levels (base-high 0.15 V under VDDA, 0.40 V swing), hdrm at tt, -40 C
and 1.71 V found node E of the MSB units at 0.439 V. The base lines do not cross at the
middle of the swing: the falling line is pulled by the tail current while the rising one
recovers through RL, so the crossing sits about 0.1 V low and E follows it down. A swing
of 0.30 V still steers all but 1e-4 of a unit's current at fast_hot, and OFF leakage
only scales the full-scale current, since every unit leaks alike. The drivers now set the
base-high level 0.10 V under VDDA with a 0.30 V swing. E at the same point rose to
0.599 V, and the ON-switch base-collector forward bias at full scale grew to about 0.3 V.

Base skew over budget
---------------------

The spread of the six bits' base crossing times at the midscale step was 102 ps at tt
against a design target of 30 ps. The latch outputs cross within 3 ps of each other, so
the spread came from the drivers: with tails sized from an RL x C estimate, the MSB driver
crossed 216 ps after its latch and bit 0 115 ps after it. The tails were redistributed
from the lower bits to the upper ones at the same total of 202 tail cells (11, 14, 19,
28, 48 and 82 cells from bit 0 up), with the input pairs scaled to 0.125 um a cell. The
spread fell to 24 ps at tt in a scratch run of the settle sequence. With the hv tail cells
described below, the CI run reads 25.5 ps at tt, 17.4 ps at fast_hot and 34.7 ps at
slow_cold, so the target is still missed at slow_cold, where the stretch row base_skew
prints it. The settle row is met at every corner (0.71 ns at slow_cold).

Power-down current over the limit at fast_hot
---------------------------------------------

The first full run read 2.48 uA in power-down at fast_hot, 2.37 uA of it from VDDA. In
power-down the driver cascodes stay on with their gates at VDDA and one input device of
each pair is on, so the lv tail cells, with VBD pulled to VSS, carried the subthreshold
leakage of 202 um of lv NMOS (about 12 nA/um at 85 C). The tail cells and the VBD diode
are now sg13_hv_nmos (1/0.45 um a cell), and pdcur reads 0.165 uA at fast_hot, most of it
latch leakage from VDDD. Active power at tt moved from 4.20 mW to 3.96 mW with this
change.

A planted fault on the row's bound
----------------------------------

Dropping the 32nd MSB unit leaves 62 units, and the endpoint line then puts codes 31 and
32 exactly 0.5 LSB off, which is the row's bound, so whether function_tt catches it
depends on the last digit of the simulation. The planted slip instead wires the 32nd MSB
unit to the base lines of bit 4. The MSB still has 31 units, full scale keeps 63, and
codes 16 and 32 move by one LSB.

Unit mismatch above its estimate
--------------------------------

The unit source of 3/1.5 um (4.5 um2) was meant to hold sigma(I)/I to 1.5 %. Runs of 100
separate units at a fixed cascode bias, three seeds each, gave 1.57 % at tt, 1.86 % at
slow_cold and 1.34 % at fast_hot, so three sigma of the DNL at the major carry,
3 x sqrt(63) x sigma, reached 0.44 LSB at slow_cold. The same runs at 4/2, 4.5/2.25,
6/3, 3/3 and 2/4 um gave a Pelgrom figure of 3.3 %um at tt and 3.9 %um at slow_cold at
W/L = 2, and 2.6 and 3.1 %um at W/L = 1, where the source runs at lower gm/ID. The source
is now 3/3 um (9 um2). The mismatch bench measures 0.70 to 0.82 % at tt, 0.85 to 0.99 % at
slow_cold and 0.62 to 0.70 % at fast_hot on two seeds of 100 units at the macro's own
bias, which puts three sigma of the carry DNL near 0.24 LSB. The width stays 3 um, so the
source's drain capacitance is unchanged. The gate area on VBN doubled, and the wake-up
time rose from 99 to 164 ns at tt and from 123 to 187 ns at slow_cold on the schematic,
because the output overshoots by up to 36 LSB when the host's IREF charge reaches VBN
and then decays with the time constant of VBN. The source still sits 0.27 V above VSS at
slow_cold, where 0.08 V less would cost 4 % of its current, which the reference copies.

Transient benches held to their print step
------------------------------------------

Every transient bench gave ngspice only a print step (``.tran 10p ...``), and ngspice
then takes the smaller of that step and a fiftieth of the run as its largest time step.
hdrm crossed its 600 ns power-down tail in 10 ps steps (71,000 points), wake crossed
940 ns in 20 ps steps, and func, power and settle were held at 5 to 10 ps while nothing
switched. On this machine the old func and wake decks did not finish within signoff's
30 minutes. Each deck now names its largest step, and func, power, wake and lin loosen the
step-size tolerance (trtol 40) while keeping reltol at 1e-4, which holds every sampled
level, average and crossing that the figures read. A default reltol of 1e-3 halved the
run times but stopped func at ff, 85 C, 1.71 V with "timestep too small". hdrm runs twice:
the code pattern with a 50 ps limit, because the emitter dip at each base crossing lasts
tens of picoseconds and a 1 ns limit read vce_max 1.5 % low, then the power-down point
alone with 2 ns steps. At tt the speed-up moved func.err_max_lsb from 0.01555 to 0.01527
LSB (4 uV, the solver's tolerance on a sampled level), hdrm.vce_max_v from 1.0749 to
1.0717 V, settle.t_settle_ns from 0.5966 to 0.5979 ns, power and wake by less than 0.1 %,
and nothing else by more than 0.1 %.

Base skew with the extracted array
----------------------------------

The driver tails were split across the bits to line up the six base crossings, with
base-line loads estimated at 10 to 25 fF a bit. The drawn array carries 7.7, 9.3, 7.8,
6.9, 6.0 and 3.8 fF of base wiring per unit from bit 0 to bit 5, so bit 5's lines carry
about 120 fF of wiring, and BP5 couples to BP4 by 31.7 fF. With the array extracted, bit 0
crosses first and bits 4 and 5 about 95 ps later at tt, and the spread of the crossings at
the major-carry step is 98 ps at tt, 113 ps at slow_cold and 84 ps at fast_hot against a
design target of 30 ps. The settle row still holds with margin (1.00 ns at slow_cold
against 2 ns). The tails have not been resized from the extracted loads yet, so the
stretch row base_skew prints the miss.

Operating point lost with the extracted array
---------------------------------------------

With the array extracted, the first operating point of hdrm at tt, 85 C, 1.89 V failed
through dynamic gmin, true gmin and source stepping and a transient operating point, each
ending in NaN at an npn13G2 of the array, and CI failed on the four headroom rows there.
On the schematic the same point needed source stepping. Turning the HBTs' self-heating
off in the extracted netlist, where it is on by default, and tighter nodesets did not
help, and a 1 nS shunt from every node to VSS (ngspice option rshunt) did. hdrm now
carries that shunt in both of its runs. At fast_hot, 85 C, 1.89 V, where the point
converged without it, the shunt moved ve_min and vce_max by at most 0.04 %, but it drains
the nodes that float in power-down, so lv_stress read 1.439 V with it against 1.483 V
without it (3 % lower, against a limit of 1.65 V). A shunt of 10 or 100 GOhm in the
power-down run failed dynamic gmin stepping at tt, 85 C, 1.89 V. Until the operating point converges
without a shunt, lv_stress can read up to about 0.05 V low. The same
failure stops func at ff, 85 C, 1.71 V and hdrm at that corner and at sf, 85 C, 1.89 V
without the shunt, which are crossed corners outside CI. The cause inside the extracted
array is not found yet. Note also that the extracted netlist leaves the HBTs' self-heating
on, where the schematic turns it off.
