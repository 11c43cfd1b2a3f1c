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

The npn13G2 card carries a self-heating node. A unit dissipates about 14 uW, which heats
the device by 0.2 K, and the thermal node is a known cause of stalls at zero current, as
in power-down. Self-heating is switched off on the unit switches (selft=0).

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

Base skew over budget
---------------------

The spread of the six bits' base crossing times at the midscale step is 102 ps at tt
against a design target of 30 ps. The latch outputs of the six bits cross within 3 ps
of each other, so the spread comes from the drivers: bit 0 crosses 115 ps after its
latch and bit 5 216 ps after it, although a driver slice with ideal input edges showed
13 ps of spread. With equal 8 um input pairs on every bit the spread falls to 72 ps, so
part of it is the size-dependent load of the pair and its cascode, and part is the shared
VBD line, which carries no decoupling. The topology is kept and the figure is printed by
settle on every run. The settle row is met, because the whole transition is within
0.72 ns at tt. Retuning the tails per bit is still open.

A planted fault on the row's bound
----------------------------------

Dropping the 32nd MSB unit leaves 62 units, and the endpoint line then puts codes 31 and
32 exactly 0.5 LSB off, which is the row's bound, so whether function_tt catches it
depends on the last digit of the simulation. The planted slip instead wires the 32nd MSB
unit to the base lines of bit 4. The MSB still has 31 units, full scale keeps 63, and
codes 16 and 32 move by one LSB.
