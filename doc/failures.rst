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
give Newton a start it converges from. The lin bench now solves one operating point per
code, in 18 s a run at tt, with results equal to the gmin-stepped ones within 1 uV.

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
