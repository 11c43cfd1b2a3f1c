Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.
Figures come from simulation at the corner named unless marked as a hand estimate, and
each record names the run they came from. The testbenches simulated the array as a
schematic up to commit 5131084 and extracted from its layout from commit f0e14e2 on. A run
that left no record beyond the time of the commit named is marked as not recorded further.

Full-scale current 5 to 7 % low
-------------------------------

With a plain diode of two unit sources on IREF, the unit current was 15.15 uA at tt and
14.83 uA at slow_cold against 15.875 uA. The diode sat at VDS = VGS (0.45 to 0.50 V) while
the unit sources sat at 0.30 V, close to the edge of saturation at gm/ID of 8. These
figures come from runs at the time of commit b7b3285 with the array as a schematic and are
not recorded further. The two reference sources now have their own hv cascodes biased at
VCAS, so their drains sit at the unit's source voltage. The unit current is within 1.4 %
of nominal at all three corners in the runs of that time and in the CI run of 83f2541, and
func prints the full-scale ratio on every run.

Every operating point fell back to gmin stepping
------------------------------------------------

Each operating point of the core took about 0.8 s, and a DC sweep over the 64 codes took
95 s, because Newton iteration from the zero start did not converge and ngspice went to
gmin stepping at every point, Gray-code order included. The array alone with ideal bias
and base levels converges, and so do the bias and the drivers alone; the combination does
not. Nodesets on VBN, VCAS, VBD, the mirror gate, the base lines and the outputs give
Newton a start it converges from. The lin bench then solved one operating point per code,
in 18 s a run at tt, with results equal to the gmin-stepped ones within 1 uV. These
figures come from runs at the time of commit b7b3285 with the array as a schematic and are
not recorded further.

That held only without mismatch. With a mismatch seed plain Newton failed at every one of
the 64 codes and each operating point went to gmin stepping, so a lin run took 60 s in the
CI run of 83f2541 and 270 s on a loaded machine. At slow_cold one seed needed true gmin
stepping, source stepping and a transient operating point for a single code. A continued
DC sweep of the codes in eighth steps took 22 s at tt, but at slow_cold with one mismatch
seed it stopped with "timestep too small", and at ss, -40 C, VDDA 1.89 V it finished with
the outputs up to 3 mV off the operating points of the same codes, which read as 0.31 LSB
of DNL that the circuit does not have. lin now steps the core through the 64 codes in one
transient, 40 ns a code, and reads each code 1 ns before the next. Time steps carry the
solution from code to code, so no point needs a fresh Newton start. At tt with one seed
every code agrees with the operating points within 2 uV (0.0002 LSB), and the run takes
about a quarter of the operating-point loop's time. Apart from the CI figure, this
paragraph's figures come from runs between commits 106ace1 and f0e14e2 with the array as a
schematic, and are not recorded further.

HBT thermal nodes
-----------------

The npn13G2 card carries a self-heating node. Eight unit switch pairs sharing a resistor
load needed gmin stepping for their operating point with self-heating on, and converged
directly with it off. A unit dissipates about 14 uW, which heats the device by 0.2 K, so
self-heating is switched off on the unit switches (selft=0). The source of these two
figures, written at commit b7b3285, is not recorded.

Resistor bodies left floating
-----------------------------

The rppd symbol defaults its body terminal to sub!, which is local inside a subcircuit,
so the first driver netlist had a floating body node and a singular matrix. Every rppd
now has its body on VSS.

Noise analysis aborted
----------------------

The noise run stopped with "Too many iterations without convergence" and no output. The
cause was the input source of the analysis, which had no AC value. The host supply used as
the noise input now has ac 1. Output noise at tt is 59 uV rms over 1 kHz to 125 MHz,
0.0046 LSB, in a noise run at the time of commit b7b3285 (not recorded further) and again
in the CI run of 83f2541, both with the array as a schematic.

Emitter node under 0.5 V at the base crossing
---------------------------------------------

With the planned levels (base-high 0.15 V under VDDA, 0.40 V swing), hdrm at tt, -40 C and
1.71 V found node E of the MSB units at 0.439 V. The base lines do not cross at the middle
of the swing: the falling line is pulled by the tail current while the rising one recovers
through RL, so the crossing sits about 0.1 V low and E follows it down. A swing of 0.30 V
still steers all but 1e-4 of a unit's current at fast_hot, and OFF leakage only scales the
full-scale current, since every unit leaks alike. The drivers now set the base-high level
0.10 V under VDDA with a 0.30 V swing. E at the same point rose to 0.599 V, and the
ON-switch base-collector forward bias at full scale grew to about 0.3 V. The hdrm runs on
the levels before and after commit cdc2565 had the array as a schematic and are not
recorded further, nor is the source of the 1e-4 figure.

Base skew over budget
---------------------

The spread of the six bits' base crossing times at the midscale step was 102 ps at tt
against a design target of 30 ps. The latch outputs cross within 3 ps of each other, so
the spread came from the drivers: with tails sized from an RL x C estimate, the MSB driver
crossed 216 ps after its latch and bit 0 115 ps after it. These figures come from settle
runs at the time of commit b7b3285 with the array as a schematic and are not recorded
further. The tails were redistributed from the lower bits to the upper ones at the same
total of 202 tail cells (11, 14, 19, 28, 48 and 82 cells from bit 0 up), with the input
pairs scaled to 0.125 um a cell. The spread fell to 24 ps at tt in a scratch run of the
settle sequence at the time of commit d9c3fc2, with the array as a schematic. With the hv
tail cells described below, the CI run of 83f2541, with the array as a schematic, read
25.5 ps at tt, 17.4 ps at fast_hot and 34.7 ps at slow_cold, and settle 0.71 ns at
slow_cold. The extracted array's base lines and the cascode gate line VCG came later. In
the clean-clone CI run of 33f062d the skew reads 105, 114 and 94 ps at tt, slow_cold and
fast_hot, so the target is missed at every corner, where the stretch row base_skew prints
it, and settle reads 0.885, 1.025 and 0.783 ns, within its limit at every corner.

Power-down current over the limit at fast_hot
---------------------------------------------

The first full run read 2.48 uA in power-down at fast_hot, 2.37 uA of it from VDDA. That
run was made before commit b461144 with the array as a schematic and is not recorded
further, nor is the source of the 12 nA/um figure below. In power-down the driver cascodes
stay on with their gates at VDDA and one input device of each pair is on, so the lv tail
cells, with VBD pulled to VSS, carried the subthreshold leakage of 202 um of lv NMOS
(about 12 nA/um at 85 C). The tail cells and the VBD diode are now sg13_hv_nmos (1/0.45 um
a cell), and pdcur reads 0.165 uA at fast_hot, most of it latch leakage from VDDD, in the
CI run of 83f2541. With this change, active power at tt moved from 4.20 mW in a run before
it (not recorded further) to 3.96 mW in the same CI run.

A planted fault on the row's bound
----------------------------------

Dropping the 32nd MSB unit leaves 62 units, and the endpoint line then puts codes 31 and
32 exactly 0.5 LSB off (a hand calculation), which is the row's bound, so whether
function_tt catches it depends on the last digit of the simulation. The planted slip
instead wires the 32nd MSB unit to the base lines of bit 4. The MSB still has 31 units,
full scale keeps 63, and codes 16 and 32 move by one LSB.

Unit mismatch above its estimate
--------------------------------

The unit source of 3/1.5 um (4.5 um2) was meant to hold sigma(I)/I to 1.5 %. Runs of 100
separate schematic units at a fixed cascode bias, three seeds each, gave 1.57 % at tt,
1.86 % at slow_cold and 1.34 % at fast_hot, so three sigma of the DNL at the major carry,
3 x sqrt(63) x sigma, reached 0.44 LSB at slow_cold (a hand calculation). These runs and
the Pelgrom runs below were made before commit 106ace1 resized the source and are not
recorded further. The same runs at 4/2, 4.5/2.25, 6/3, 3/3 and 2/4 um gave a Pelgrom
figure of 3.3 %um at tt and 3.9 %um at slow_cold at W/L = 2, and 2.6 and 3.1 %um at
W/L = 1, where the source runs at lower gm/ID. The source is now 3/3 um (9 um2). The
mismatch bench, on separate schematic units at commit f0e14e2, measures 0.70 to 0.82 % at
tt, 0.85 to 0.99 % at slow_cold and 0.62 to 0.70 % at fast_hot on two seeds of 100 units
at the macro's own bias, and the CI run of cc1ac8a read the same upper ends. By hand that
puts three sigma of the carry DNL near 0.24 LSB. The width stays 3 um, so the source's
drain capacitance is unchanged. The gate area on VBN doubled, and the wake-up time rose
from 99 to 164 ns at tt and from 123 to 187 ns at slow_cold on the schematic, because the
output overshoots by up to 36 LSB when the host's IREF charge reaches VBN and then decays
with the time constant of VBN. The earlier times are those of the CI run of 83f2541, and
the later ones and the overshoot come from wake runs after commit 106ace1 that are not
recorded further. The source still sits 0.27 V above VSS at slow_cold, where 0.08 V less
would cost 4 % of its current, which the reference copies (runs of the same time, not
recorded further).

Transient benches held to their print step
------------------------------------------

Every transient bench gave ngspice only a print step (``.tran 10p ...``), and ngspice then
takes the smaller of that step and a fiftieth of the run as its largest time step. hdrm
crossed its 600 ns power-down tail in 10 ps steps (71,000 points), wake crossed 940 ns in
20 ps steps, and func, power and settle were held at 5 to 10 ps while nothing switched. On
this machine the old func and wake decks did not finish within signoff's 30 minutes. Each
deck now names its largest step, and func, power, wake and lin loosen the step-size
tolerance (trtol 40) while keeping reltol at 1e-4, which holds every sampled level,
average and crossing that the figures read. A default reltol of 1e-3 halved the run times
but stopped func at ff, 85 C, 1.71 V with "timestep too small". hdrm runs twice: the code
pattern with a 50 ps limit, because the emitter dip at each base crossing lasts tens of
picoseconds and a 1 ns limit read vce_max 1.5 % low, then the power-down point alone with
2 ns steps. At tt the speed-up moved func.err_max_lsb from 0.01555 to 0.01527 LSB (4 uV,
the solver's tolerance on a sampled level), hdrm.vce_max_v from 1.0749 to 1.0717 V,
settle.t_settle_ns from 0.5966 to 0.5979 ns, power and wake by less than 0.1 %, and
nothing else by more than 0.1 %. The figures of this record come from runs of the decks
before and after the change, at the time of commit f0e14e2 with the array as a schematic,
and are not recorded further.

Base skew with the extracted array
----------------------------------

The driver tails were split across the bits to line up the six base crossings, with
base-line loads estimated by hand at 10 to 25 fF a bit, the wire estimates that the
schematic array carried up to commit 106ace1. The drawn array, as extracted in the CI run
of cc1ac8a, carries 7.7, 9.3, 7.8, 6.9, 6.0 and 3.8 fF of base wiring per unit from bit 0
to bit 5, so bit 5's lines carry about 120 fF of wiring, and BP5 couples to BP4 by
31.7 fF. With the array extracted, bit 0 crosses first and bits 4 and 5 about 95 ps later
at tt, and the spread of the crossings at the major-carry step is 98 ps at tt, 113 ps at
slow_cold and 84 ps at fast_hot against a design target of 30 ps. The settle row still
holds with margin (1.00 ns at slow_cold against 2 ns). These settle figures come from runs
at the time of commit cc1ac8a that are not recorded further, and the CI run of cc1ac8a
read the same to the digits given. The tails have not been resized from the extracted
loads yet, so the stretch row base_skew prints the miss.

Operating point lost with the extracted array
---------------------------------------------

With the array extracted, the first operating point of hdrm at tt, 85 C, 1.89 V failed
through dynamic gmin, true gmin and source stepping and a transient operating point, each
ending in NaN at an npn13G2 of the array, and CI failed on the four headroom rows there,
in a CI run after commit f0e14e2 whose commit is not recorded. On the schematic the same
point needed source stepping. A 1 nS shunt from every node to VSS (ngspice option rshunt)
let it converge, and hdrm carried that shunt. At fast_hot, 85 C, 1.89 V, where the point
converged without it, the shunt moved ve_min and vce_max by at most 0.04 % in runs at the
time of commit cc1ac8a (not recorded further), but it drains the nodes that float in
power-down, so lv_stress read 1.439 V with it in the CI run of cc1ac8a against 1.483 V
without it in an earlier run (not recorded further). The same failure stopped func at ff,
85 C, 1.71 V and sf, 85 C, 1.89 V and hdrm at both, crossed corners outside CI, in make
crossed runs before commit 76044e7.

Cause: Magic's netlist cannot carry the instance parameter selft=0 that the unit schematic
gives both switches (see HBT thermal nodes), so every extracted npn13G2 ran with the kit's
default self-heating on. The failing runs print "The temperature limiting function
received NaN" at their first iterations, and from there every node stays NaN through each
fallback, source stepping included. With selft=0 added to the extracted switches, func's
operating point at sf, 85 C, 1.89 V converged by dynamic gmin stepping in 826 iterations,
and hdrm's at tt, 85 C, 1.89 V by source stepping without the shunt (runs at the time of
commit 76044e7, not recorded further). An earlier trial that turned self-heating off had
not helped at that point, so the shunt stays in hdrm's code-pattern run, where it moves
the figures by 0.04 % at most; the power-down points run without it (see the next record).

Fix: both sign-off configurations simulate ``build/netlist/dac_array_extracted.spice``
(``extracted`` in signoff/dac.toml and signoff/dac_array.toml), which ``make extracted``
writes from Magic's netlist (``signoff extract`` with ``layout/extract.toml``, which also
matches it against the schematic) through ``layout/extracted.py``. That script adds
selft=0 to each of the 198 switches and changes nothing else; every capacitor stays. With
it, hdrm gives figures at ff, 85 C, 1.71 V and sf, 85 C, 1.89 V, and func, which stopped
there, runs through with trtol 40; in the next pass of ``make crossed``, at commit
76044e7, every one of its 85 runs gave figures (see Crossed corners). From the CI run of
cc1ac8a to that of 76044e7 the change moved function at slow_cold from 0.0309 to
0.0378 LSB, the static error near code 16: the same func run at slow_cold with
self-heating put back reads 0.0309 LSB again (a scratch run, not recorded further). It
moved emitter_min at fast_hot from 0.657 to 0.664 V; together with the bench changes of
the record on CI time, no other figure moved by more than 0.7 % apart from the three that
record explains. The switches' own heating is thus worth about 0.007 LSB of static error
at slow_cold (the difference of the two CI figures), far inside the 0.5 LSB limit, and the
schematic's choice stands.

What was tried before the cause was found: with the array extracted, every operating point
of the core and of the macro goes through dynamic gmin stepping, at tt too. A continued DC
sweep of the 64 codes fell back to gmin stepping at 55 of 63 steps, with the iteration
limit raised from 50 to 400, with the dummies' floating nodes tied to VSS, with
self-heating off, with the 1 nS shunt, and on the schematic array as well; a sweep of one
driver input in 0.05 V steps continued in about 8 iterations a point. In one transient,
codes changed with 1 ns edges in place of 50 ps stopped with "timestep too small" 0.3 ns
into an edge, where the schematic array and the netlist without self-heating passed the
same single step. ngspice names xb4_3_xqn in each of these failures because it is the
first HBT of the extracted netlist, so the name does not point at the cause. These trials
were run before commit 76044e7 and are not recorded further.

Power-down stress read before the nodes came to rest
----------------------------------------------------

hdrm's power-down run entered power-down from the code pattern and read device stress from
500 ns to 900 ns after PD, with the 1 nS shunt on every node. In power-down the driver
tails are off, and the drains of the input pairs (d1, d2) float up through the cascodes'
leakage over microseconds, so the run read them on the way up and the shunt held them
lower still: lv_stress read 1.378 V at tt, 85 C, 1.89 V in the CI run of cc1ac8a. The
operating point with PD high, which is the state a long power-down ends in, puts those
drains at 1.509 V there and at 1.530 V at fast_hot, 85 C, 1.89 V, with VDDD present; with
VDDD absent they rest about 0.02 V lower. These operating points were run at the time of
commit 76044e7 with the array extracted and are not recorded further, and the CI run of
76044e7 read lv_stress at 1.509 and 1.530 V. hdrm now reads the power-down stress from two
operating points without the shunt, VDDD present and absent, which also takes out the
400 ns transient. The row still holds, with 0.12 V of margin at fast_hot.

Open: in a trial run at the time of commit 76044e7, with the array extracted and not
recorded further, from the power-down operating point at tt, 85 C, 1.89 V in which the
clock and data kept running the code pattern, the code changes coupled through the input
devices' gate-drain capacitance into those floating drains. The first change lifted d2 of
every driver from 1.508 V to 1.69 to 1.72 V, and the drains held that level until the next
change the other way, so with data moving during power-down the input pairs sit above
1.65 V for as long as such a code stays. lv_stress holds the resting level with the clock
and data held low, as the old run also did, so no row judges this case yet; a power-down
level on the drivers' cascode gates, which now sit at VDDA, is the fix to try. The record
on lv drains lifted by data moving in power-down closes it.

CI time still four times its aim
--------------------------------

With the array extracted, the clean-clone CI run of cc1ac8a took 59 minutes and 356 CPU
minutes of ngspice, against an aim of 20 minutes and 75 CPU minutes. A Newton iteration of
the core with the extracted array takes about 6 ms on this machine with one run, and more
when all cores are busy. ngspice's own count puts 70 % of a lin run in loading the devices
(33.7 s of 48 s), about 250 PSP MOSFETs and 198 VBIC HBTs, a third of them in the dummies;
without the 1986 extracted capacitors a short run of the same steps took 17 % less. These
figures and those below come from runs at the time of commit 76044e7 that are not recorded
further. Each bench's time went to steps that its figures do not read:

- lin spent about 29 time points on each code, 21 of them in the first 5 ns after a 50 ps
  edge, and 8 in the settled hold under a 5 ns step limit. Its truncation tolerance is now
  loose (trtol 400), because each code is read from the settled level, and its step limit
  is 10 ns: 5,589 iterations a run against 8,101, and the 64 levels moved by at most 3 uV
  (0.0002 LSB). A 40 ns limit saved 3 % more, but in a trial run with the code sources
  written without breakpoints a step of about 26 ns failed in the settled circuit and every
  retry failed down to a 5e-20 s step, which points at a failed Newton attempt that leaves
  a device state unusable; the 10 ns limit keeps the steps well short of that.
- wake crossed 600 ns of power-down with the clock running before it released PD. It now
  takes the level before power-down from a 40 ns run, and starts a second run from the
  operating point with PD high, the state that a long power-down ends in, releasing PD at
  20 ns: 360 ns in all against 940.
- hdrm's power-down point was a 900 ns transient; it is now two operating points (see the
  previous record). Its code pattern runs with a 200 ps step limit and trtol 40 in place
  of 50 ps and the default trtol, with 44 % fewer iterations.
- settle held a 20 ps step limit over 105 ns, and 4,480 of its 6,190 steps sat at that
  limit. The limit is now 50 ps, and its truncation tolerance trtol 40.
- pdcur crossed 3.86 us of quiet power-down states at its 1 ns print step. Its limit is
  now 10 ns, with trtol 40.
- func's figures are settled levels at the sampling instants. trtol 400 in place of 40
  halved its run at tt and moved err_max_lsb by 0.25 %, but at the crossed corners ff,
  85 C, 1.71 V and sf, 85 C, 1.89 V it stopped with "timestep too small" 10.6 ns in, where
  trtol 40 runs through, so func keeps trtol 40.

Each change was run with the extracted array against the deck before it, the circuit
unchanged, at tt unless named. Over two lin seeds dnl_max_lsb moved by at most
0.19 %, inl_max_lsb by 0.19 % and dnl_carry_lsb by less than 0.01 %; settle.t_settle_ns from 0.8356 to
0.8394 ns (0.45 %) with the 50 ps limit and to 0.8358 ns (0.02 %) with the 50 ps limit and
trtol 40 together; wake.t_wake_ns from 171.32 to 171.39 ns (0.04 %); at -40 C, 1.71 V
hdrm.ve_min_v from 0.64612 to 0.64748 V (0.21 %) and vce_max_v from 1.05622 to 1.05375 V
(0.23 %); at fast_hot pdcur's currents by at most 0.9 % (i_pd_ua 0.15252 to 0.15173 uA).
Three figures moved by more. settle.skew_ps moved from 97.92 to 95.81 ps (2.2 %) with
trtol 40: the six base crossings are read between time points, and the larger steps move
them by about 2 ps, against a 30 ps design target that the figure misses threefold either
way. lv_stress at 85 C, 1.89 V moved from 1.378 to 1.509 V, the resting level of the
previous record, and hbt_reverse from 0 to 0.19 mV, the dummies' emitters resting that far
above their grounded bases. On the same machine with other runs beside them, settle took
107 s against 271 s, wake 197 s against 606 s, pdcur 31 s
against 112 s, a lin run 5,589 Newton iterations against 8,101 and hdrm's code pattern
10,777 against 19,221.

CI time: further cuts tried
---------------------------

After the cuts of the previous record, clean-clone CI runs still took 26 to 28 minutes and
124 to 144 CPU minutes of ngspice, against an aim of 20 minutes and 75 CPU minutes. The CI
run of 76044e7 is one of them, and the others' commits are not recorded. A profile of one
lin run (perf, 35 s at tt) put 30 % of the time in the PSP model's compiled evaluation,
15 % in the maths library and half in ngspice itself, which holds VBIC, the matrix and the
step control. The profile and the trials below were run at the time of commits 775b426 and
98e61bc and are not recorded further. These cuts were tried, each at tt with the extracted
array and the circuit unchanged unless named:

- lin as the DC sweep that the plan names: the 64 codes in Gray order along a swept
  source, each change a straight ramp of one input pair, so that each operating point
  starts next to its answer. With four points a code it read the same 64 levels as a
  sweep at reltol 1e-6 (within the 1 uV that lin.dat prints) in 12 s with KLU (below)
  against 36 s for the transient, and showed that the transient's 64 levels carry up to
  30 uV (0.0024 LSB) of truncation error. With two points a code about 40 % of the points
  fell back to gmin stepping. But
  over the 30 mismatch seeds one sample at tt stopped at a point that every fallback
  failed ("timestep too small" in the source stepping of the operating point, at vs 47.75),
  and at slow_cold each of the 23 runs that ended fell back to gmin stepping 9 to 61
  times and took 42 to 205 s.
  The drains of each driver's off side, and its tail node, are held only by leakage in DC,
  which at -40 C leaves the matrix nearly singular there. A 1 nS shunt on every node
  made it worse at tt (65 gmin fallbacks). lin stays a transient.
- KLU in place of the default sparse solver: 3.2 against 4.1 ms an iteration in the DC
  sweep, but no faster in the transient benches (settle 91 against 90 s, wake 143 against
  146 s, func 352 against 337 s), three of hdrm's runs took 152 to 180 s against 98 to
  116 s and the fourth lost its first operating point, and the transient lin did not end
  in 11 minutes. Not used.
- lin's codes in Gray order in the transient, one driver switching at each change: 4,986
  iterations against 5,065. Not taken.
- func with trtol 100: 30,437 iterations against 40,108 at tt and err_max_lsb within
  0.07 %, but at ff, 85 C, 1.71 V it stopped with "timestep too small" 10.6 ns in, as
  trtol 400 did. func keeps trtol 40.
- hdrm's code pattern with two periods of each static code and three of full-scale
  toggling in place of four and six: 6,036 iterations against 9,434 and 73 s against 98 s
  at tt, 85 C, 1.89 V, and ve_min_v, vce_max_v, vlv_max_v and vbe_rev_max_v within 0.01 %
  at tt at both temperatures and both supply ends. Taken.
- lin with slower code edges, so that fewer time points follow each edge: with 2 ns ramps
  every run stopped with "timestep too small" at the first or second code change, with
  the extracted array and with the schematic one. With the schematic array it did the
  same with the HBTs modelled as Gummel-Poon devices, with the rppd resistors as plain
  resistors, and with VBIC's thermal node removed (each tried alone, in scratch copies of
  the deck). A small circuit of the bias, two drivers, three units and the loads did the
  same, and ran through with a 1 ns step limit, with trtol 7, or without the 0.2 pF
  output loads. With the rising input of each pair ramped before the falling one, so
  that the pair never has both inputs at mid-level, the small circuit and lin ran
  through, but lin still took 18 time points a code (4,975 iterations), because each
  ramp end is a breakpoint after which the step starts again near 0.1 ns. Written as
  behavioural sources without breakpoints, lin stopped before the first change: the step
  had grown to 13 ns by 26 ns, the next one, about 26 ns long, spanned the first code
  change and failed, and every shorter retry failed down to 1e-20 s although nothing
  before the change had moved. A failed Newton attempt over a long step leaves the run
  unable to converge at any step, and the cause inside the simulator was not found. The
  failures of trtol 400 and 100 in func and of the 40 ns step limit in lin ended the same
  way, with steps near 1e-20 s. lin keeps its 50 ps edges and 10 ns limit.

Carry DNL spread above the unit sigma
-------------------------------------

A lin run of 30 mismatch samples at slow_cold, with seeds other than CI's, gave a carry
DNL sigma of 0.106 LSB and a worst DNL of 0.33 LSB. That run was made before commit
f64ca25, and its seeds and commit are not recorded. By hand, sqrt(63) times the mismatch
bench's 0.92 % (the ``make yield`` record of commit 8130c02) predicts 0.073 LSB. To find
what the separate units leave out, lin now prints each bit's relative error, from a fit of
the six bit weights over the 64 codes. Each error scaled by sqrt(2^k) has the unit's
variance, so 30 samples give the unit sigma in the array with 145 degrees of freedom
(about 6 % standard error, by hand), against 29 (13 %) for the carry DNL alone. In every
sample at slow_cold the fit left at most 0.0022 LSB, and the carry DNL equals 64 times the
MSB's relative error within 1e-4 LSB (the lin runs below). Device groups had their
mismatch switched off by the kit's instance parameter mm_ok=0 in scratch copies of the
netlists and decks. With every group off, the mismatch bench read 1.6e-11 %.

The runs below are at slow_cold, with the benches of commit f64ca25. lin simulates the
core with the extracted array, 30 samples a run
(``signoff sim ... lin --corner slow_cold --samples 30 --seed N -j 3``), and the mismatch
bench ten samples of 100 units (``--samples 10 --seed 11``). The first row is
``make yield`` at commit f64ca25, and the rows with part of the mismatch off ran in the
scratch copies named above.

.. list-table::
   :header-rows: 1

   * - run
     - mismatch on
     - unit sigma (%)
     - standard error (%)
     - carry DNL sigma (LSB)
     - worst DNL (LSB)
   * - lin, CI's seeds (``make yield``)
     - every device
     - 1.047
     - 0.061
     - 0.074
     - 0.219
   * - lin, seed 11
     - every device
     - 1.042
     - 0.061
     - 0.070
     - 0.176
   * - lin, seed 12
     - every device
     - 0.927
     - 0.054
     - 0.084
     - 0.157
   * - lin, seed 1
     - every device
     - 1.006
     - 0.059
     - 0.079
     - 0.213
   * - lin, seed 11, schematic array
     - every device
     - 1.009
     - 0.059
     - 0.093
     - 0.191
   * - lin, seed 11
     - unit sources alone
     - 1.011
     - 0.059
     - 0.081
     - 0.184
   * - lin, seed 11
     - all but the unit sources (cascodes, switches, drivers, bias, host mirror, loads)
     - 0.152
     - 0.009
     - 0.013
     - 0.026
   * - mismatch bench, seed 11
     - every device
     - 0.985
     - 0.022
     -
     -
   * - mismatch bench, seed 11
     - unit sources alone
     - 0.986
     - 0.022
     -
     -
   * - mismatch bench, seed 11
     - cascodes and switches alone
     - 0.140
     - 0.003
     -
     -

Cause: no contributor is missing from the separate units. The unit source carries the
mismatch in the array as it does alone, and the cascode and switches add 0.15 % in
quadrature in both. The drivers, bias, reference and loads add nothing measurable, because
each acts on every unit of a bit, or of the array, alike, and the cascode holds the
source's drain against a bit's base level. The extraction changes none of it. The gap is
the draw. The bench's 0.92 % is the mean of CI's two seeds (0.85 and 0.99 %, the seeds of
the CI runs of cc1ac8a to bbd699a), low against 0.985 % over ten other seeds, and over the
120 lin samples above with every device on, the unit sigma is 1.007 % (standard error
0.030 %) and the carry DNL sigma 0.077 LSB, near the 0.080 LSB that sqrt(63) times that
sigma predicts. At that sigma a carry DNL sigma of 0.106 LSB or more comes from 30 samples
about once in 140 runs, by hand from the chi-square distribution. A worst DNL of 0.33 LSB
is rarer still: the largest of the model's 20,000 draws at 1.007 % is 0.31 LSB (a model
run of that time, not recorded further), and of its 10,000 draws at 1.047 % 0.331 LSB
(``make yield`` at commit f64ca25, Linearity yield), while the worst of the 120 transistor
samples is 0.219 LSB. The seeds of the run that read 0.33 LSB are not known here, so it
was not repeated. A run that reproduces it should be searched for one sample far out,
because Gaussian unit mismatch gives that figure in well under one run of 30 samples in
100.

Fix: ``make yield`` now draws from the unit sigma measured in the array. It runs lin's 30
samples at each corner, pools the bits' scaled errors into one sigma with its standard
error, and states the source run and the separate units' figure beside it (Linearity
yield). No circuit change is needed. At 1.0 % the carry DNL is 0.24 LSB at three sigma (a
hand calculation), within the 0.5 LSB limit.

Wake-up overshoot and late settling at the temperature ends
-----------------------------------------------------------

With the bias as first built, wake at ss, wcs, 1.71 V and 85 C ended 0.87 LSB off 300 ns
after the release of PD, and at slow_cold the output peaked 44.5 LSB above its final level
45 ns after the release. These wake runs had the array extracted, were made before commit
3b34e64 and are not recorded further. The bias nodes of the same wake deck, saved in a
scratch copy, show the cause. IREF fed VBN through an hv NMOS switch, and the reference
diode's cascodes sit at VCAS, which the hv PMOS mirror makes only once VBN drives the
mirror's unit source. At the release the host's pin, charged to 1.89 V with 2 pF in
power-down, dumped about 2.6 pC onto VBN within 20 ns, while VCAS was still under 0.5 V
and the reference diode could not sink it. VBN rose 0.15 V above its final level at
slow_cold (0.70 against 0.555 V at 45 ns), the mirror then drove VCAS and VBD high as
well, and every unit ran at up to 2.4 times its current until the diode pulled VBN back.
At ss and 85 C the same excursion decayed slowly, because VCAS sat 0.30 V of rppd drop
above the sources, at the knee of the 3/3 um source at 85 C, where a 50 mV lower drain
voltage costs 2.4 % of current, so the reference and the units drifted with VCAS.

Several fixes were run in scratch copies of the wake deck at ss and ff at -40 C and 85 C:

* An hv PMOS pass device on IREF (gate on PD) keeps the host's pin capacitance off VBN
  and holds the pin near 1.25 V, which halves the charge the pin gives up. A VCAS made
  from VDDA through rppd then came up within 10 ns, but its level followed VDDA, and at
  ss and 85 C the sources sat in triode (0.54 LSB off at 300 ns). A larger pass device
  (pin near 1.0 V) gave up more charge and 15 LSB of overshoot at ff and -40 C.
* A capacitor from the inverted PD onto VCAS brought VCAS up at once, but the pin's
  charge still reached VBN: 2.9 LSB of overshoot at ff and -40 C.
* A PMOS diode from the pin into VCAS could not pass the charge, because the hv PMOS
  threshold with its well on VDDA left VCAS at 0.53 V.
* The release window below with its valve devices in the order pin, PDW switch, PD
  switch lost the operating point with PD high at ss and -40 C (gmin and source stepping
  failed), because the node between two off devices floated. The order was swapped, so
  that node sits at the pin in power-down.

The bias now holds three changes. The hv PMOS pass device stays, with its gate on PD. A
release window of about 15 to 25 ns, made by an rhigh resistor and a MIM capacitor on PD
and an inverter, connects the pin to VCAS through two hv PMOS switches, so the pin's
power-down charge goes to VCAS, which needs it, and the reference diode's cascodes are on
before VBN rises. VCAS is made by three copies of the mirror current in a diode three
times as wide, over 0.36 V of rppd, so it settles ahead of VBN and the sources sit clear
of their knee at 85 C. In the same scratch decks the wake-up then took 83 to 120 ns at ss
and ff at -40 C and 85 C and at tt, with at most 0.003 LSB of overshoot, and VBN rose
to its level from below at every point.

The pass device puts the pin at 1.24 to 1.33 V, against about 0.6 V before. The
testbenches' host mirror of 4/1 um lost up to 6 % of its current there at a 1.71 V supply,
so the pin table now states the pin voltage, and the host in every testbench is a 32/2 um
hv PMOS mirror that holds its current within 1.5 % at 1.35 V. These figures come from
scratch runs of that time, not recorded further.

The wake row now runs at both temperature ends of every corner, six runs where there were
three. The second run of the wake deck now releases PD at 5 ns and ends 260 ns after the
release, 305 ns in all against 360, which still leaves 140 ns past the slowest wake-up of
the scratch decks above.

lv drains lifted by data moving in power-down
---------------------------------------------

The drivers' hv cascodes had their gates at VDDA. In power-down the tails are off and the
drains of the lv input pairs (d1, d2) float, so every code change coupled through the
input devices' gate-drain capacitance into them. In active mode the off side's drain, held
by leakage alone, rested about 0.37 V under VDDA at fast_hot, with its gate at 0 V (a run
at the time of commit 78c15be, not recorded further). hdrm now reads both cases.
vlv_moving_v is the largest lv device voltage in a 204 ns transient from the power-down
operating point with the clock at 250 MS/s and the code alternating between 0 and 63 (50
clock edges), and vlv_active_v is the largest at the operating points of codes 0 and 63
with PD low and without the node shunt. With the old circuit they read 1.7615 V and
1.5273 V at fast_hot, 85 C, 1.89 V, and the moving figure was over the 1.65 V limit at
slow_cold, 85 C, 1.89 V as well (1.6659 V), in the hdrm runs of the second table below.

The cascodes' gates now sit at a new bias line, VCG. The bias cell makes it from a fifth
copy of the 15.9 uA mirror current (MPG, hv PMOS 4/1 um on PG) into the hv NMOS diode MCG
of 1.5/0.45 um, which runs at the on-side cascode's 10.6 uA/um, over the rppd RG of
0.5/68 um to VSS. The on-side drain then sits near the drop on RG at every corner, and the
off-side drain follows the cascode's threshold down at the fast corner. In power-down PG
at VDDA turns MPG off and MDG (hv NMOS 1/0.45 um, gate PD) holds VCG at VSS, so the
cascodes are off and the line draws no current. Operating points of the core with its
driver inputs held at VDDD and VSS gave these levels in the MSB driver, in runs at the
time of commit 78c15be that are not recorded further:

==========================  =======  ===========  ==============  ===============
point                       VCG (V)  RG drop (V)  on-side d1 (V)  off-side d2 (V)
==========================  =======  ===========  ==============  ===============
tt, 27 C, 1.80 V            1.502    0.546        0.498           1.129
ss, -40 C, 1.71 V           1.510    0.518        0.446           1.019
ss, 85 C, 1.71 V            1.493    0.492        0.439           1.175
ss, 85 C, 1.89 V            1.607    0.571        0.526           1.264
ff, -40 C, 1.71 V           1.380    0.516        0.455           0.975
ff, -40 C, 1.89 V           1.419    0.545        0.485           1.009
ff, 85 C, 1.89 V            1.450    0.547        0.515           1.182
ff, 85 C, 1.89 V, rppd wcs  1.536    0.629        0.585           1.246
==========================  =======  ===========  ==============  ===============

A line at VDDA less a fixed rppd drop was tried first, with the cascode gate forced by a
source in scratch runs of the same kind. At ff, 85 C, 1.89 V the off side's drain stays
under 1.32 V only with the gate at about 1.63 V or less, and at slow_cold the base swing
falls by 1.2 % with the gate at 1.5 V and by 6 % at 1.3 V. A drop that leaves 0.07 V of
margin at the fast end (0.36 V with bcs rppd) grows to 0.44 V with wcs rppd, which puts
the gate at 1.27 V at slow_cold and cuts the swing there by about 7 %. The diode stack
tracks the cascode's own threshold instead, and its rppd corner moves the level the
helpful way. It charges the cascode gates from the mirror current once PG has settled, and
the wake time moved by less than 1 ns (the table of the other benches below).

hdrm with the extracted array, before (cascode gates at VDDA) and after (VCG), both with
the new bench (``signoff sim signoff/dac.toml hdrm --corner X --samples 0``, run at the
time of commit 78c15be):

========================  ================  ================  ================  ================  ================
point                     vlv_max_v         vlv_moving_v      vlv_active_v      ve_min_v          vce_max_v
========================  ================  ================  ================  ================  ================
fast_hot, -40 C, 1.71 V   1.320 to 1.320    1.4895 to 1.320   1.320 to 1.320    0.6639 to 0.6782  1.0439 to 1.0182
fast_hot, -40 C, 1.89 V   1.4089 to 1.333   1.6333 to 1.333   1.3919 to 1.320   0.8279 to 0.8468  1.0527 to 1.0333
fast_hot, 85 C, 1.71 V    1.3875 to 1.320   1.6206 to 1.320   1.3852 to 1.320   0.8102 to 0.8249  0.8894 to 0.8732
fast_hot, 85 C, 1.89 V    1.5296 to 1.320   1.7615 to 1.320   1.5273 to 1.320   0.9800 to 0.9958  0.9012 to 0.8757
slow_cold, -40 C, 1.71 V  1.2095 to 1.1201  1.3680 to 1.1202  1.1839 to 1.080   0.6450 to 0.6507  1.0592 to 1.0547
slow_cold, -40 C, 1.89 V  1.3639 to 1.2736  1.5095 to 1.2736  1.3270 to 1.1160  0.8133 to 0.8190  1.0671 to 1.0665
slow_cold, 85 C, 1.71 V   1.3503 to 1.0934  1.5287 to 1.0934  1.3478 to 1.1844  0.7805 to 0.7885  0.9179 to 0.9123
slow_cold, 85 C, 1.89 V   1.4886 to 1.2464  1.6659 to 1.2464  1.4863 to 1.2738  0.9523 to 0.9562  0.9246 to 0.9194
========================  ================  ================  ================  ================  ================

Each lv figure starts from VDDD, because the latches and the drivers' gates see it, so
1.320 V at the fast corner means that no other lv node is higher. The 1.333 V at ff,
-40 C, 1.89 V in power-down was node nb of the bias cell, the source of the hv cascode
MBC, whose gate stayed at VDDA in power-down. MBC's gate is now on PDB, so nb rests near
VSS in power-down, and the CI run of db673ea read 1.32 V there, the latch supply. At an operating point every node an lv
device touches is at or above VSS, so the highest node against VSS bounds the voltage
between any two of its terminals, gate to drain included. In the moving run a drain can
be kicked under VSS, so the driver pairs are also read terminal to terminal there.

The other benches, with the extracted array and without mismatch (``signoff sim`` with
``--samples 0`` at the time of commit 78c15be):

=====================================  ======  ======
figure and point                       before  after
=====================================  ======  ======
settle.t_settle_ns, tt                 0.8357  0.8807
settle.t_settle_ns, slow_cold          1.0020  1.0209
settle.t_settle_ns, fast_hot           0.7238  0.7740
settle.t_settle_ns, ss, 85 C, 1.71 V   1.0456  1.0869
settle.t_settle_ns, ss, 85 C, 1.89 V   1.0351  1.0584
settle.t_settle_ns, ff, -40 C, 1.71 V  0.6859  0.7390
settle.t_settle_ns, ff, -40 C, 1.89 V  0.6775  0.7319
settle.skew_ps, tt                     95.81   104.76
settle.skew_ps, slow_cold              111.43  113.56
settle.skew_ps, fast_hot               83.03   93.99
power.p_active_mw, tt                  3.9044  3.8875
wake.t_wake_ns, tt, -40 C              137.21  137.88
wake.t_wake_ns, tt, 85 C               195.85  196.64
=====================================  ======  ======

The settling time grew by up to 8 %, most at the fast corner. With VCG near 1.45 V at
fast_hot the on-side input device is close to its linear region and the tail node sits
0.19 V lower, so the short hv tail cells carry about 5 % less current and the base swing
falls from 0.305 to 0.288 V. At slow_cold the swing falls by 1 %. The VCG level is that of
the operating points above, and the other figures of these two sentences come from
operating points of the same time that are not recorded further. The skew grew by 2 to
11 ps against its 30 ps target, which it missed before. The lin and mismatch benches at tt
ran through with the new line, lin without a nodeset on it.

hdrm took 48.2 s alone at fast_hot, 85 C, 1.89 V before, with its old figures, and 114.0 s
after. These times and the iteration counts below come from runs at the time of commit
78c15be that are not recorded further. The moving run is most of the difference. It
crosses 50 clock edges, and each edge of the clock, the data and the latch outputs sets
the step. It runs with gear integration and trtol 40, which took 9,809 iterations against
11,867 with the defaults and moved its figure by 0.1 mV on the old circuit. The operating
points start from a nodeset on every latch's slave, which also fixes the latch state that
they would otherwise leave to the solver. Nodesets on the driver nodes saved no
iterations. A reset in ngspice drops every option set before it, so the power-down points
never ran with the code pattern's options or its shunt. The bench's comment that credited
``option rshunt=0`` with removing the shunt was wrong, and the line is gone.

OUTP coupled more than OUTN to the last column
----------------------------------------------

In the first drawing of the array with the source matrix apart from the switch strips, the
OUTP trunk stood 0.8 um beyond the last column's cells and the OUTN trunk 2.8 um further
on. The extracted netlist gave OUTP 10.748 fF to the emitter nodes and bias lines against
10.464 fF for OUTN, 2.68 % apart against a 1 % target. Every inner column coupled alike
(0.162 fF to each side), and the difference came from the last column of each strip,
whose emitter node reached the via stack of the nearer OUTP trunk (0.245 against
0.184 fF). Moving both trunks out by 4 um brought the difference to 0.80 % and by 6 or
8 um to 0.01 %, where the extraction finds no coupling from that column to either trunk.
The trunks now stand 6.8 um clear of the last column, which cost 453 um2 of area. These
figures come from make extracted and layout/coupling.py on the working tree before commit
5a3b061 and are not recorded further. make extracted prints the comparison on every build.

The same drawing first failed DRC three ways: via arrays of more than three by three vias
at the 0.22 um spacing of single vias (V1.b1, 1,842 places), a notch in Metal2 where a
0.3 um jog joined two 0.38 um via pads of a base line (M2.b), and Metal4 pads of the
Metal5 jumps of strip 4 side by side on drain lines 0.5 um apart (M4.b). Via arrays now
use a 0.48 um pitch, base jogs are as wide as their pads, and the jumps are staggered.

Wake-up 13 % slower with the array drawn again
----------------------------------------------

With the array drawn again the wake-up took 132.1 ns at slow_cold, 85 C, against 117.3 ns
before (wake in the CI runs of 5a3b061 and 33f062d), and 88.0 to 132.1 ns over the corners
against 89.6 to 117.3 ns. The limit of 250 ns still holds with 118 ns to spare, so nothing
was changed. VBN follows the same path in both runs up to 60 ns after PD falls and then
approaches its level with a time constant of about 26 ns against 19 ns before. Scratch
runs of the slow_cold, 85 C wake deck of each CI run, each alone, show where the time went:

=======================================================  ========
array in the wake deck                                    wake-up
=======================================================  ========
drawn before, extracted (CI run of 33f062d)               117.3 ns
drawn before, its schematic in place of the extraction    127.1 ns
drawn again, its schematic in place of the extraction     129.0 ns
drawn again, extracted (CI run of 5a3b061)                132.1 ns
drawn again, extracted, no capacitance on SR              131.6 ns
drawn again, extracted, no capacitance on the drain lines 132.6 ns
drawn again, extracted, reference sources in the bias     132.1 ns
drawn again, extracted, 250 fF more on VCAS               127.6 ns
=======================================================  ========

The new structure, where a bit's sources share one drain line, adds 1.9 ns on the
schematic. The rest is the wiring. The old array's wiring shortened the wake-up by 10 ns
against its schematic, and the new one lengthens it by 3 ns. Its SR line, its drain lines
and the place of the reference sources do not account for it. VCAS now carries 115 fF of
wiring and no dummy cascode gates, against 361 fF and 36 more gates before, so the pin's
power-down charge, which the release window sends to VCAS, lifts VCAS to 1.24 V 5 ns after
the release against 0.84 V before. Restoring 250 fF on VCAS gave back 4.5 ns, and the
remaining 10 ns are not attributed. These scratch runs were made on the working tree of
5a3b061 and are not recorded further.

Switch strips tied to the substrate only at their left ends
-----------------------------------------------------------

The array drawn at commit 5a3b061 tied the switch strips' substrate to VSS through one
ptap at the left end of each strip's axis. The farthest n+ active, the collector contact
of the top strip's last QP, lay 101.9 um from a contacted tie, and 52 of the 63 cascodes
and 104 of the 126 collector contacts lay more than 20 um from one. DRC passed all the
same, because the kit's latch-up rule LU.b counts any p+ active in the p-well as a tie,
the uncontacted p+ rings of the npn13G2 cells included. The side of each HBT's ring that
faces its strip's axis now carries contacts under a Metal1 VSS line fed from the matrix's
right VSS trunk, and ``make gds`` measures the distance on the GDS it writes instead of
trusting LU.b. The largest distance is now 3.61 um against 20 um. The area stays 12,517
um2, and the outputs' coupling to the emitter nodes and bias lines reads 10.238 fF from
OUTP and 10.237 fF from OUTN, 0.01 % apart. The distances before the fix come from the
same measurement on the GDS of 5a3b061.

Overshoot after a short power-down pulse
----------------------------------------

The wake testbench released PD only after a long power-down, from the operating point
with PD high. A short pulse on PD from operation, with code 63 and the clock running,
makes the output overshoot its level by several LSB, against under 0.003 LSB after a
long power-down. The release window is driven from PD through the rhigh resistor and MIM
capacitor, whose node charges only while PD is high. After a pulse of a few nanoseconds
that node has not reached the threshold of the window's inverter, so the window stays shut
when PD falls, and the release goes as it did before the window was added (see Wake-up
overshoot and late settling at the temperature ends). At ss, 85 C the overshoot is 7.2 to
9.5 LSB for pulses of 3 to 14 ns and under 0.001 LSB for 20 ns. At ss, -40 C the 20 ns
pulse still overshoots by 10.9 LSB.

The wake testbench now follows the long power-down with pulses of 3, 5, 10, 14 and 20 ns,
each asserted 260 ns after the previous release, with the clock running throughout. The
wake and wake_overshoot rows take the worst of the six releases, and each case's own
figures are printed beside them. The record after each release, and the output at its
end, are checked as for the long case, and a record with a pulse missing or of the wrong
length fails. The second run of the deck is 1,617 ns long in place of 265 ns, and
ngspice took 387 s alone at slow_cold, 85 C, against 96 s before. Against a 50 ps step limit
the deck's 200 ps limit moved the worst overshoot by 0.03 % and the wake-up by 0.02 ns.

.. list-table::
   :header-rows: 1

   * - case
     - wake-up, ss, 85 C (ns)
     - overshoot, ss, 85 C (LSB)
     - wake-up, ss, -40 C (ns)
     - overshoot, ss, -40 C (LSB)
     - wake-up, ff, -40 C (ns)
     - overshoot, ff, -40 C (LSB)
   * - long power-down
     - 132.07
     - 0
     - 105.67
     - 0.0015
     - 88.02
     - 0.0021
   * - 3 ns pulse
     - 101.52
     - 7.67
     - 81.70
     - 11.85
     - 77.53
     - 8.51
   * - 5 ns pulse
     - 110.69
     - 9.48
     - 86.38
     - 11.77
     - 79.35
     - 6.30
   * - 10 ns pulse
     - 113.33
     - 8.19
     - 92.60
     - 9.54
     - 84.42
     - 4.99
   * - 14 ns pulse
     - 113.98
     - 7.18
     - 95.01
     - 9.31
     - 77.62
     - 0.0019
   * - 20 ns pulse
     - 91.48
     - 0.0003
     - 95.25
     - 10.92
     - 84.65
     - 0.0019

The runs are ``signoff sim signoff/dac.toml wake --corner slow_cold --at temp=85`` and the
same at slow_cold, -40 C and fast_hot, -40 C, on the working tree of bd03343 with the new
testbench. Every case settles within 250 ns, and wake_overshoot fails at each of these
points. Runs of the same kind at the other three points give a worst overshoot of
10.7 LSB at tt, -40 C, 8.2 LSB at tt, 85 C and 7.6 LSB at fast_hot, 85 C, each after a
pulse of 3 or 5 ns. At fast_hot, 85 C the 20 ns pulse sets the wake row, at 114.0 ns
against 108.3 ns after the long power-down.

A PMOS on the inverted PD (6/0.45 um) now charges the window's capacitor within a few
ns of any PD pulse. With 2 um it reached only 1.2 V at ss, 85 C, and the pulse of 3 ns
still overshot by 2.9 LSB.
With 6 um the capacitor charged fully, and the overshoot was still 1.8 LSB at ss, 85 C
and 5.7 LSB at ff, -40 C. The window opened, but after a short pulse the pin sits at its
operating level (1.0 to 1.2 V), and at that level the window's two PMOS devices, with
their wells on VDDA, barely conducted, so VCAS stayed near VSS for 10 ns. A variant that
also kept the pass device to VBN off through the window cured the 3 ns pulse only in part
(4.8 LSB at ff, -40 C) and made the release after a long power-down overshoot by 1.7 LSB
at ss, 85 C, so it was dropped. With the window's wells on the pin side (IREF and PV) the
pulses of 3 and 10 ns and the long power-down overshoot by at most 0.08 LSB at ss, 85 C
and ff, -40 C. These were scratch copies of the wake testbench on the working tree of
commit 559d3bd, and the wake bench now plays the short pulses at every corner.

IREF pin above the host's compliance
------------------------------------

The host's mirror must hold its current with the pin at 1.35 V, and the pin table gave
the pin 1.24 to 1.33 V in operation from scratch copies of the wake testbench. In those
copies, as in every testbench then, the host's supply was at VDDA or at 1.89 V, so VDDA
never stood at the top of its range while the host's supply stood at the bottom. The pin
is the source of the hv PMOS pass device XMSW, whose body is on VDDA. A higher VDDA raises
the threshold of XMSW through the body effect, and the pin with it. At ss, -40 C, with
VDDA at 1.89 V and the host's supply at 1.71 V, the pin sits at 1.375 V, and the
testbenches' mirror delivers 31.43 uA there, 1.0 % under its nominal current.

The iref testbench reads the pin at code 63 with PD low and the clock held, from the
operating point of a short transient, with VDDA at 1.89 V and the host's supply at
1.71 V, and then the other way round. It runs at both temperature ends of every corner,
and the iref_pin row holds the higher pin level to 1.30 V, 50 mV under the compliance.
One run takes about 10 s. The latches' state is held by .ic through the operating point,
because an operating point that fell back to gmin stepping at ss, -40 C left every
latch at code 0 in spite of the nodesets.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - pin, VDDA 1.89 V, host 1.71 V (V)
     - pin, VDDA 1.71 V, host 1.89 V (V)
     - host current, VDDA 1.89 V (uA)
   * - tt
     - -40
     - 1.3165
     - 1.2694
     - 31.53
   * - tt
     - 85
     - 1.2945
     - 1.2467
     - 31.49
   * - slow_cold
     - -40
     - 1.3755
     - 1.3272
     - 31.43
   * - slow_cold
     - 85
     - 1.3524
     - 1.3039
     - 31.31
   * - fast_hot
     - -40
     - 1.2563
     - 1.2106
     - 31.59
   * - fast_hot
     - 85
     - 1.2352
     - 1.1886
     - 31.58

These figures come from ``signoff sim signoff/dac.toml iref --at temp=-40,85`` on the
working tree of bd03343 with the new testbench. The row fails at tt, -40 C and at
slow_cold at both temperatures.

The pass device's well is now on IREF, which removes the body effect from the pin's level.

Drivers' edges tied to each other and to their history
------------------------------------------------------

The transistor tone's spur beyond quantisation was -49.6 dBc at slow_cold with a warm-up
error of 0.058 LSB (make tone at commit 5a3b061). Two causes were found in settle runs at
tt. Each code change kicked the drivers' shared bias lines, VBD by up to -34 mV and VCG by
+89 and -33 mV, so every bit's edge depended on how many bits switched with it. And the
cascode on a driver's off side cut off, so its source crept up on leakage for tens of
nanoseconds, and the next edge of that bit depended on how long it had been off. VCG
recovered from each kick over about 10 ns for the same reason.

A keep-alive sink of about 1/16 of the tail on each cascode's source settled both sources
within a nanosecond, and the warm-up error fell to 0.003 LSB, but the spur did not improve
(-48.5 dBc at slow_cold, with the kicks at 23 and 59 mV and the tails already cut for the
power target). A filtered VBD and VCG of each driver's own cut the kicks on the shared
lines to 2.9 and 3.7 mV, and the spur to -50.7 dBc at slow_cold, -52.8 at tt and -54.5 at
fast_hot. The rest followed the tails: with 1.6 times the tail, and RL scaled to keep the
swing and RL x C, the spur was -57.3 dBc at slow_cold. The tails now carry that factor,
and the power is 3.31 mW at tt against the 2.9 mW target. These were scratch runs of the
tone bench on the working tree before commit 559d3bd, and make tone records the design as
committed.

Tail current a third low in wide devices
----------------------------------------

The tails were first drawn as one hv device of the tail's whole width. Bit 5's base swing
came out at 0.18 V against 0.27 V for bit 0 in a settle run at tt, because a 36 um device
carried 3.2 uA a um at VBD against 4.9 uA a um in the diode's 1 um cells. The tails are
again cells of about 1 um.

lv stress inside the flip-flops read as VDDD
--------------------------------------------

The lv_stress rows read the lv nodes outside the flip-flops, against VSS and across the
driver pairs, and took VDDD as the bound of every node inside the flip-flops. Read across
every terminal pair, the flip-flops' devices see up to 1.576 V at fast_hot, -40 C, with
VDDD at 1.32 V, whenever the clock runs, in power-down and after its release alike. Node
nb of the bias cell, the drain of the lv source MB, rises at each release of PD (to 1.269
V at fast_hot, -40 C, 1.89 V, in a scratch copy of hdrm's moving run that is not recorded
further), and no row read it there.

The slave's clocked inverters and its keepers are stacks of a data device and a clock
device, and the node between the two floats while the clock device is off. When the data
device then turns off, its channel charge and gate overlap carry that node past VDDD (K3,
K5, H1, H3) or under VSS (K4, K6, H2, H4) until the drain junction clamps it, so the
excursion is largest at -40 C. The master is transparent while CLK is low, so K3 and K5
are lifted at each code change, and H1 and H3 at each rising edge that changes the slave.
In a scratch copy of the six flip-flops at ff, -40 C, VDDD 1.32 V, K5 reached 1.614 V, K3
1.604 V and H1 1.575 V, and K6 fell to -0.234 V. The largest voltage across a device is
across the keeper's clock device MHP2, from H1 to SB, which holds the lifted node against
the low output for half a period. At 85 C the input inverter's output DN, which falls
0.2 V under VSS as D rises, sets the figure instead.

``benches/lvnodes.py`` now finds every sg13_lv device under the macro's instance in the
netlists that hdrm simulates (the bench frame, the levels above the leaves, the leaf
netlists and the extracted array) and writes the save lines and node pairs that the deck
includes. Every pair of terminals is read, bulk included, once for each distinct pair of
nodes: 523 pairs over 143 nodes from 332 devices, of which the 40 dummy sources, with
every terminal on VSS, are left out. The deck stops if any pair was not read. The moving
run now releases PD at its end and runs on for 40 ns with the clock and codes moving, and
the new row lv_stress_release reads that window. hdrm at commit 621b9cf (``signoff sim
signoff/dac.toml hdrm --corner fast_hot`` and ``--corner slow_cold,tt --at vdd=1.89 --at
temp=-40 --samples 0``) read:

========================  =========  ============  =============  ============
point                     vlv_max_v  vlv_moving_v  vlv_release_v  vlv_active_v
========================  =========  ============  =============  ============
fast_hot, -40 C, 1.71 V   1.320      1.5752        1.5757         1.320
fast_hot, -40 C, 1.89 V   1.320      1.5753        1.5762         1.320
fast_hot, 85 C, 1.71 V    1.320      1.5183        1.5183         1.320
fast_hot, 85 C, 1.89 V    1.320      1.5183        1.5183         1.320
slow_cold, -40 C, 1.89 V  1.080      1.4021        1.4021         1.1094
tt, -40 C, 1.89 V         1.200      1.5039        1.5039         1.200
========================  =========  ============  =============  ============

The two mismatch samples at fast_hot, -40 C, 1.71 V read 1.5793 V and 1.5809 V after the
release. At rest and at static codes the flip-flops' nodes sit at the rails, so VDDD sets
the figure, except in active mode at slow_cold, where the drain of an off driver input
device (bit 1's d2) sets it.

The flip-flop was not changed. Two other orders of its stacks were tried in the scratch
copy, with the clock edge at the flip-flop's pin and Q loaded by the driver pair's gate:

.. list-table::
   :header-rows: 1

   * - flip-flop
     - largest, tt (V)
     - clock to Q, tt, Q rising and falling (ps)
     - largest, ff, -40 C (V)
   * - as drawn
     - 1.451
     - 164, 175
     - 1.578
   * - keepers with their clock devices at the rails
     - 1.420
     - 168, 179
     - 1.559
   * - slave and keepers with their clock devices at the rails, and the middle nodes
       of both halves joined
     - 1.382
     - 144, 192
     - 1.503

Both slow an edge. The first leaves the slave's own stacks as they are, and the second
moves the lift onto S itself, so neither removes it. The 1.32 V that the datasheet
stated for every mode holds only at rest and at static codes, and the rows hold the
1.65 V limit with 0.07 V to spare. These scratch runs were made on the working tree of
621b9cf and are not recorded further.

hdrm alone at fast_hot, -40 C, 1.89 V took 102 s before and 115 s after, with the eight
cores shared with five to seven runs of other work, which also made an earlier pair of the
same runs read 162 and 215 s. Run side by side, the moving run took 19,508 iterations and
108 s for its 204 ns before and 23,457 iterations and 123 s with the release, which is
most of the difference.

Flip-flop nodes past the thin-oxide limit at ss, -40 C
------------------------------------------------------

The crossed corners read the flip-flops' stress where the locked corners do not reach it,
with a slow process, -40 C and VDDD at 1.32 V. make crossed at commit 90ae136 read
1.659 V in hdrm's moving run at ss_cold_high_supply (ss, -40 C, VDDA 1.89 V, VDDD 1.32 V),
over the 1.65 V limit, and 1.627 V at tt_cold_vdda_low_vddd_high, from the floating nodes
inside the slave's clocked stacks described in the entry above. That run was stopped
there. The slave is now two transmission gates that write S and SB from the master's two
outputs at once, with keepers that are inverters behind transmission gates, so no node
inside the slave floats between two off devices. The master inverters grew from
1.2/0.6 um to 1.8/0.9 um to drive the slave through its gates. The same two points then
read 1.564 and 1.523 V (scratch runs of the crossed hdrm bench on the working tree of
90ae136). The largest pair is now across the master's input gate, from CKB to the input
inverter's output DN, which D's edges kick under VSS through the inverter's gate-drain
capacitance. At tt the major-carry step settled in 0.384 and 0.498 ns up and down, with a
base skew of 4.4 ps, against 0.445 and 0.467 ns with the old slave, and func read the
same 0.008 LSB.

Flip-flops left in an arbitrary state by the sfdr operating point
-----------------------------------------------------------------

With the transmission-gate slave, the sfdr bench stopped at two of its fifteen mismatch
samples in the clean-clone CI run of cde6b3e (tt sample 2 and slow_cold sample 5): the
first clock edge did not move the output. The sequence starts from code 0, and the clock
is low at the operating point, so the slave holds, and its loop of two keepers was left
to the solver. It came up at code 1 in those two samples, and at code 2 in tt sample 1,
where the first step was then read from code 2 in place of code 0. The deck now holds
code 0 on every slave with .ic through the operating point. Run again at tt and
slow_cold, every sample gave its figures, with sfdr_60 at 51.58 to 51.67 dBc (scratch
runs on the working tree of cde6b3e). Samples 4 and 5 at slow_cold had read 47.3 dBc in
the CI run of d8a6a19 with the slave of clocked inverters. That run's first steps were
not checked for the same fault, and the datasheet's earlier attribution of those two
figures to the mismatch draw is not confirmed.
