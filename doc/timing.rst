.. written by benches/timing_record.py (make timing) from the timing and pins runs listed
   under Runs

Input timing and input pins
===========================

Each code bit is sampled by its static master-slave flip-flop (dac_latch) on the rising
edge of CLK. The flip-flop drives the bit's current-mode driver (dac_driver), whose base
lines BP and BN steer the bit's switches. The figures below are those of the MSB, bit 5,
whose driver carries the heaviest base-line load, the bases of 32 unit cells. Every time
is taken from the 50 % points of CLK and D5 at the flip-flop's pins, and the output event
is the crossing of BP5 and BN5 at the driver's output.

Timing
------

The clock-to-output delay is read from CLK to the base crossing with D at its new level
from the start. The setup time is the least lead of D before CLK at which the new value
reaches the base lines at that edge with a delay at most 10 % longer than
this one. The hold time is the least time that D must stay after CLK for the old value
to be kept, with v(BP5) - v(BN5) moving by at most 10 % of its swing
(550 mV at tt). A negative setup or hold time means that D may change after or
before the clock edge by that much. Each table gives D rising, D falling and the worse
of the two.

Each of the setup and hold times was found with D held steady on the other side of the
edge: the setup time with D kept long after it, the hold time with D set long before it.
The two do not hold together. In a check outside these runs, on this testbench's circuit,
a low level on D5 between two highs, valid only from the setup time before to the hold
time after the rising edge of CLK, was not captured at tt, slow_cold or fast_hot. D that
changes at the falling edge of CLK, as in every other testbench, is taken at every corner.

Setup time
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - setup time (ps)
     - tt
     - slow_cold
     - fast_hot
   * - D rising
     - 119.1
     - 203.5
     - 88.3
   * - D falling
     - 355.5
     - 516.0
     - 263.3
   * - worst
     - 355.5
     - 516.0
     - 263.3

Hold time
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - hold time (ps)
     - tt
     - slow_cold
     - fast_hot
   * - D rising
     - -98.9
     - -166.6
     - -75.2
   * - D falling
     - -310.6
     - -447.3
     - -236.7
   * - worst
     - -98.9
     - -166.6
     - -75.2

Clock-to-output delay
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - clock-to-output delay (ps)
     - tt
     - slow_cold
     - fast_hot
   * - D rising
     - 336.8
     - 458.4
     - 276.4
   * - D falling
     - 339.2
     - 461.6
     - 278.5
   * - worst
     - 339.2
     - 461.6
     - 278.5

Method
~~~~~~

The testbench (benches/timing.sp, run by benches/timing.py) is the whole macro in the
bench frame of the sign-off benches: the six flip-flops with the clock line's
15 fF wire estimate, the bias fed by the host's PMOS mirror, the six drivers, the
array extracted from its layout and the loads, with 0.2 pF on each output. CLK and D
come from the kit's sg13g2_buf_4 and sg13g2_buf_1 on VDDD with 50 ps edges at their
inputs. Only D5 moves, and bits 0 to 4 hold code 0. The flip-flops, drivers, bias and
loads are schematics.

Each run is one clock edge from the operating point, with the flip-flop holding the old
value, so the bias and base lines start settled. D's edge is moved against CLK's edge,
and each boundary is bisected to 1 ps of edge time, for setup and for hold and
for each direction of D. The step limit is 20 ps. Two scratch checks at tt, outside
these runs and on an earlier form of this testbench (one flip-flop and the MSB's driver
into bit 5's units cut from the extracted array, with the other units' current drawn by
a source), bound the method. Against a 5 ps step limit the delays, setup leads and
hold lags moved by at most 0.6 ps. In a run where the flip-flop had switched 3.5 ns
before the measured edge, VCG was still 14 mV under its settled level and the delay was
22 ps shorter, so the delay depends on the data history by about that much.

Input pins
----------

The switching threshold is the input voltage at which the first stage's output crosses
half its supply in a DC sweep (DN for D, CKB for CLK and PDB for PD, which is on VDDA).
The capacitance is the imaginary part of the pin current at 10 MHz divided by
2 pi f, with the pin at its low level and at its high level, PD at its low level only.
D and CLK are one flip-flop's inputs. The macro's CLK pin is computed as
6 times one flip-flop's CLK and the 15 fF wire estimate.
PD and IREF are read on the core at code 32 with the bias running. PD also reaches the
release window's rhigh resistor and MIM capacitor, which follow the pin only at low
frequencies, so PD is given at 100 kHz as well. IREF is read at its operating level
with an ideal current source in place of the host's mirror, so that only the pin's own
capacitance is counted. PD's capacitance at its high level is not given: with PD high
the pass device opens IREF, and the ideal source then lifts the pin above VDDA (2.67 V
against 1.8 V at tt, in an operating point of this testbench outside these runs), a level
that no host's mirror can give, so a reading there would not hold for a host.

Switching threshold
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - pin, threshold (V)
     - tt
     - slow_cold
     - fast_hot
   * - CLK
     - 0.493
     - 0.510
     - 0.468
   * - D
     - 0.560
     - 0.549
     - 0.561
   * - PD (VDDA domain)
     - 0.848
     - 0.817
     - 0.888

Capacitance
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - pin, level (fF)
     - tt
     - slow_cold
     - fast_hot
   * - CLK, one flip-flop, low
     - 2.36
     - 2.32
     - 2.39
   * - CLK, one flip-flop, high
     - 2.42
     - 2.36
     - 2.49
   * - D, low
     - 1.50
     - 1.47
     - 1.52
   * - D, high
     - 1.03
     - 1.00
     - 1.06
   * - PD, low
     - 88.1
     - 60.9
     - 120.4
   * - CLK pin of the macro, low
     - 29.1
     - 28.9
     - 29.3
   * - CLK pin of the macro, high
     - 29.5
     - 29.1
     - 30.0
   * - PD at 100 kHz, low
     - 187.7
     - 201.6
     - 174.0
   * - IREF in operation
     - 41.8
     - 30.1
     - 61.3

IREF sat at 1.078 V at tt, 1.172 V at slow_cold, 0.983 V at fast_hot during its reading.

Runs
----

The runs were made at commit 27d37e7 on 2026-12-21 12:48 UTC with these
commands, each on the schematics of the flip-flop, driver and bias and on the extracted
array:

- ``signoff sim corners/datasheet.toml timing --corner tt --samples 0 --out build/timing/timing_tt``
- ``signoff sim corners/datasheet.toml pins --corner tt --samples 0 --out build/timing/pins_tt``
- ``signoff sim corners/datasheet.toml timing --corner slow_cold --samples 0 --out build/timing/timing_slow_cold``
- ``signoff sim corners/datasheet.toml pins --corner slow_cold --samples 0 --out build/timing/pins_slow_cold``
- ``signoff sim corners/datasheet.toml timing --corner fast_hot --samples 0 --out build/timing/timing_fast_hot``
- ``signoff sim corners/datasheet.toml pins --corner fast_hot --samples 0 --out build/timing/pins_fast_hot``

The tree differed from that commit in these files:

- ``M benches/iref.sp``
- ``M benches/wake.sp``

The calls ran one after another, each with one ngspice process at a time, on a machine
that other work shared. The ngspice time is the sum of the elapsed times in the runs'
logs, and the wall time is that of the whole signoff sim call.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - ngspice runs
     - ngspice (s)
     - wall (s)
   * - timing
     - tt
     - 42
     - 444
     - 451
   * - pins
     - tt
     - 1
     - 36
     - 41
   * - timing
     - slow_cold
     - 42
     - 402
     - 408
   * - pins
     - slow_cold
     - 1
     - 54
     - 60
   * - timing
     - fast_hot
     - 39
     - 300
     - 307
   * - pins
     - fast_hot
     - 1
     - 22
     - 27

