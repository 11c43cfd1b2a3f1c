skomer-dac datasheet
====================

skomer-dac is a 6-bit, 250 MS/s binary-weighted current-steering DAC hard macro for IHP
SG13G2. It sets the envelope reference of the supply modulator of an RF power amplifier,
sits in power-down between transmit bursts and returns to a settled output within 250 ns
of the release of PD.

Sixty-three equal unit cells steer 1.0 mA of full-scale current into two 400 ohm rppd
loads tied to VDDA. Each unit has an sg13_lv NMOS source, an sg13_hv NMOS cascode and an
npn13G2 differential switch, which keeps the source's drain still while the current is
steered. Bit k drives 2^k units, so no decoder is needed. The code is retimed by static
flip-flops on VDDD and shifted to the switch levels by current-mode drivers on VDDA. The
bias takes its reference from a current that the host's mirror sources into IREF, so the full-scale
current follows the host's reference.

::

               VDDD                              VDDA
                |                                 |
    D[5:0] --> dac_latch x6 --Q/QB--> dac_driver x6 --BP/BN[5:0]--+
    CLK  ----->   (VDDD)                (VBD, VCG)                 |
                                            ^                      v
    IREF ---> dac_bias --VBD, VCG----------+          dac_array: source matrix
    PD   --->  (VDDA)  --VBN, VCAS, SR----------------->   (63 units, 2 references),
                                                              cascode and switch strips
                                                                   |
                                            OUTP, OUTN <-- dac_load: 2 x 400 ohm rppd to VDDA

Every figure in this datasheet comes from a transistor simulation in ngspice 45 with the
kit's models, or from the error model built from one, and each names its run. Unless
stated otherwise, the array is simulated as extracted from its layout (capacitance only),
and the bias, drivers, flip-flops and loads as schematics with estimated wire loads,
because only the array is drawn. "CI run of 71efed5" is ``.ci/run`` (``make test``) in a
clean clone of commit 71efed5 on 2026-12-21, with an empty HOME, in which every check of the
sign-off passed. That commit holds the mended bias, the drivers fitted to the drawn array
and the flip-flop with a transmission-gate slave. The plots were made from that run by
``make plots``. "CI run of 5a3b061" is the same run of the design before those changes, and
``make yield`` at 5a3b061, the one record from before them, was not made again. Later
changes to the testbenches alone, the step limit of power (6d12dc6), do not move its
figures by more than 0.1 %. The corners are those of the sign-off:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors, capacitors, HBT
     - VDDA (V)
     - VDDD (V)
     - temperature (C)
   * - tt
     - typical
     - typical
     - 1.80
     - 1.20
     - 27
   * - slow_cold
     - ss
     - wcs
     - 1.71
     - 1.08
     - -40
   * - fast_hot
     - ff
     - bcs
     - 1.89
     - 1.32
     - 85

Summary
-------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - conditions and source
   * - resolution
     - 6 bits, binary weighted
     -
   * - update rate
     - 250 MS/s
     - the only rate simulated
   * - full-scale current
     - 1.0 mA (31.5 x IREF, within 0.7 %)
     - IREF 31.75 uA, func at every corner
   * - differential output
     - -0.40 to +0.40 V, 12.70 mV a step
     - typical resistors; the span follows the rppd loads (0.72 to 0.89 V)
   * - DNL, INL
     - at most 0.16 and 0.12 LSB
     - 30 mismatch samples at each corner, lin
   * - major-carry settling to 0.5 LSB
     - at most 0.587 ns from CLK
     - settle, every corner
   * - wake-up to 0.5 LSB
     - at most 136.0 ns from PD falling
     - wake, every corner at -40 and 85 C, after a long power-down and after PD pulses of
       3 to 20 ns
   * - active power
     - 3.30 mW at tt, 2.95 to 3.62 mW over the corners
     - power, 250 MS/s, full-scale toggling
   * - power-down current
     - 0.13 uA at fast_hot
     - pdcur, clock held, host current into IREF included
   * - SFDR to 60 MHz, 125 MHz
     - at least 51.6 and 49.5 dBc
     - error model, 5 mismatch samples at each corner
   * - array area
     - 165.65 x 75.56 um (12,517 um2)
     - drawn array; the other blocks are not drawn yet

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - VDDA
     - supply
     - 1.8 V
     - bias, drivers, switches and output loads
   * - VDDD
     - supply
     - 1.2 V
     - input flip-flops only
   * - VSS
     - supply
     - 0 V
     - common ground and substrate, one net for both domains
   * - CLK
     - input
     - VDDD CMOS
     - D is sampled on the rising edge
   * - D[5:0]
     - input
     - VDDD CMOS
     - code, D5 is the MSB
   * - PD
     - input
     - VDDA CMOS
     - high powers the macro down; works while VDDD is absent; a long PMOS to VDDA holds
       it high when left open and draws about 0.45 uA while it is driven low
   * - IREF
     - analog input
     - VDDA
     - reference current of 31.75 uA sunk from the pin by the macro, sourced by the
       host's PMOS mirror
   * - OUTP, OUTN
     - analog outputs
     - VDDA
     - the two load nodes; v(OUTP) - v(OUTN) = (2c - 63) x 6.35 mV for code c at
       typical resistors

Code c sends c units into OUTN and 63 - c into OUTP, so the differential output rises
with the code. The outputs carry their own loads to VDDA, and the next stage must draw no
DC current from them.

The input thresholds are the input voltages at which each input's first stage crosses half
its supply (DC sweep), and the capacitance is the imaginary part of the pin current at
10 MHz at the low and the high logic level, both from ``make timing`` at commit 27d37e7
(``doc/timing.rst``, schematic flip-flops and bias, core with the extracted array for PD
and IREF).

.. list-table::
   :header-rows: 1

   * - pin
     - threshold, tt (V)
     - threshold over the corners (V)
     - capacitance, tt, low / high (fF)
     - capacitance over the corners (fF)
   * - CLK
     - 0.493
     - 0.468 to 0.510
     - 29.1 / 29.5
     - 28.9 to 30.0
   * - D[5:0], each
     - 0.560
     - 0.549 to 0.561
     - 1.50 / 1.03
     - 1.00 to 1.52
   * - PD
     - 0.848
     - 0.817 to 0.888
     - 88.1 / not given
     - 60.9 to 120.4 low; 174 to 202 low at 100 kHz
   * - IREF, in operation
     -
     -
     - 41.8
     - 30.1 to 61.3

The CLK figure is the whole pin, computed as six times one flip-flop's CLK and 15 fF of
estimated wire. PD's capacitance rises at low frequency, because the release window's
rhigh resistor and MIM capacitor reach the pin there. PD's capacitance at its high level
is not given: the testbench feeds IREF from an ideal source, which with PD high lifts IREF
above VDDA (2.67 V against 1.8 V at tt, in an operating point of the pins testbench outside
the recorded runs), where no host's mirror can hold it. IREF was read with the pin at its
operating level (0.98 to 1.17 V over the corners), and it carries the pass device's well.

Absolute limits
---------------

The runs below bound the voltages that the devices see. Nothing outside them was
simulated, so they are the limits for which the design is shown to work, not breakdown
figures.

.. list-table::
   :header-rows: 1

   * - quantity
     - simulated range or worst figure
     - limit held
     - run
   * - VDDA
     - 1.71 to 1.89 V
     -
     - every bench, at its corners
   * - VDDD
     - 1.08 to 1.32 V, and 0 V with PD high
     -
     - every bench; pdcur and hdrm with VDDD absent
   * - temperature
     - -40 to 85 C
     -
     - hdrm and wake at both ends of every corner
   * - largest voltage across an sg13_lv device, power-down with the clock held, VDDD
       present or absent, and active at static codes
     - 1.32 V
     - 1.65 V (lv_stress, lv_stress_active)
     - hdrm, every terminal pair of every lv device, CI run of 71efed5
   * - largest voltage across an sg13_lv device, power-down with the clock and codes
       moving
     - 1.534 V (across the flip-flops' input gate, fast_hot, -40 C); 1.564 V at ss, -40 C,
       VDDD 1.32 V in ``make crossed``
     - 1.65 V (lv_stress_moving)
     - hdrm, as above
   * - largest voltage across an sg13_lv device, 40 ns after the release of PD with the
       clock and codes moving
     - 1.534 V, as above
     - 1.65 V (lv_stress_release)
     - hdrm, as above
   * - largest Vce of a switch
     - 1.085 V
     - 1.4 V (vce_max)
     - hdrm, CI run of 71efed5
   * - least emitter voltage of a unit
     - 0.626 V
     - 0.5 V (emitter_min)
     - hdrm, CI run of 71efed5
   * - largest reverse VBE of a switch, power-down
     - none (every junction at zero or forward bias)
     - 1 V (hbt_reverse)
     - hdrm, CI run of 71efed5
   * - IREF pin
     - 0.98 to 1.17 V in operation with VDDA and the host's supply at opposite ends, up to
       the host supply (1.89 V) in power-down
     - 1.30 V in operation (iref_pin)
     - iref at both temperature ends of every corner, CI run of 71efed5; pdcur

Every node lies between VSS and VDDA or the host's supply, so the sg13_hv devices see at
most 1.89 V between any two terminals (a hand estimate, because no row reads them). Not
simulated: supply ramps, VDDA absent while
VDDD is present, inputs beyond their supply, electrostatic discharge, latch-up, and
device ageing.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - VDDA
     - 1.71
     - 1.80
     - 1.89
     - V
   * - VDDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - -40
     -
     - 85
     - C
   * - IREF, the host's current into the pin
     - 30.80
     - 31.75
     - 32.70
     - uA
   * - host mirror compliance, pin voltage at which it must hold its current
     - 1.35
     -
     -
     - V
   * - capacitance on IREF, host side
     -
     -
     - 2
     - pF
   * - load on each output, capacitive, no DC path
     -
     - 0.2
     -
     - pF
   * - clock rate
     -
     - 250
     -
     - MHz
   * - clock duty cycle
     -
     - 50
     -
     - %

The host drives IREF from a PMOS mirror on its own supply of 1.71 to 1.89 V, and every
testbench models it so (an hv PMOS mirror of 32/2 um, which loses under 1.5 % of its
current with the pin at 1.35 V from 1.71 V). The pin sits at 1.17 V at most, so the
compliance keeps 180 mV of margin. The tolerance of IREF is that of the crossed-corner
runs: wake-up with IREF at -3 and +3 % took at most 137.4 ns at every locked corner at
both temperature ends (``make crossed`` at 27d37e7, ``doc/corners.rst``). In power-down the host's mirror
may keep running; the pin is then open and rests at the host supply, and the mirror
must be running when PD falls. CLK is driven by a kit buffer of drive 4 and each D by
one of drive 1 on 1.2 V in every testbench, with 50 ps edges at their inputs. Only
250 MS/s with a 50 % clock was simulated.

Electrical characteristics
--------------------------

The table below was written by ``benches/characterise.py`` (``make characterise``) from
the CI run of 71efed5 and from power and pdcur runs of the same circuit at the three
corners (``doc/characteristics.rst``). Minimum and maximum are over the three corners and
their samples. Typical is the tt corner, the median of its samples, or for the wake-up its
worse temperature end, or for SFDR its worst sample. DNL, INL, offset and the output span
come from the core with mismatch (lin, 30 samples a corner), the SFDR from the error
model, and the noise is an estimate from .noise. Every other figure is a transistor run
without mismatch.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - bench
   * - DNL, largest over the codes
     - 30 mismatch samples a corner
     -
     - 0.05924
     - 0.1562
     - LSB
     - lin
   * - INL, largest over the codes
     - 30 mismatch samples a corner
     -
     - 0.04642
     - 0.1242
     - LSB
     - lin
   * - Offset, midpoint of codes 0 and 63
     - 30 mismatch samples a corner
     - -0.2855
     - 0.005982
     - 0.3987
     - LSB
     - lin
   * - Full-scale current over 31.5 x IREF
     - no mismatch
     - 1.001
     - 1.003
     - 1.007
     -
     - func
   * - Differential full-scale span, v(63) - v(0)
     - 30 mismatch samples a corner, follows rppd
     - 0.7247
     - 0.8007
     - 0.8834
     - V
     - lin
   * - Output common mode
     - codes 0 and 63, no mismatch
     - 1.494
     - 1.6
     - 1.707
     - V
     - func
   * - Swing of each output
     - codes 0 and 63, no mismatch
     - 0.3668
     - 0.3993
     - 0.4323
     - V
     - func
   * - Output resistance, each output
     - 50 uA test current, 5 mismatch samples a corner
     - 360.5
     - 401.1
     - 438
     - ohm
     - sfdr
   * - Clock to output, CLK rising to the midpoint of the output
     - full-scale steps 0 to 63 and back
     - 0.416
     - 0.4927
     - 0.637
     - ns
     - func
   * - Settling of the major carry to 0.5 LSB
     - 31 to 32 and back, from CLK rising
     -
     - 0.4979
     - 0.587
     - ns
     - settle
   * - Glitch area at the major carry, absolute
     - 31 to 32 and back
     -
     - 1.424
     - 1.495
     - pV s
     - settle
   * - Glitch area at the major carry, net
     - 31 to 32 and back
     - -0.6232
     - -0.6034
     - -0.2806
     - pV s
     - settle
   * - Glitch excursion at the major carry
     - beyond the two levels, 31 to 32 and back
     -
     - 0.157
     - 0.2656
     - mV
     - settle
   * - Base skew between the bits
     - at the major carry
     -
     - 4.411
     - 8.123
     - ps
     - settle
   * - Wake-up to 0.5 LSB of full scale
     - from PD falling, -40 and 85 C
     -
     - 128.1
     - 136
     - ns
     - wake
   * - Overshoot after wake-up
     - -40 and 85 C
     -
     - 0.002187
     - 0.1671
     - LSB
     - wake
   * - Active power, both supplies
     - 250 MS/s, D toggling 0 and 63
     -
     - 3.3
     - 3.624
     - mW
     - power
   * - Active power from VDDA
     - 250 MS/s, D toggling 0 and 63
     -
     - 3.164
     - 3.438
     - mW
     - power
   * - Active power from VDDD
     - 250 MS/s, D toggling 0 and 63
     -
     - 0.1363
     - 0.1867
     - mW
     - power
   * - Power-down current, VDDA and VDDD
     - PD high, clock held high or low, codes 0 and 63
     -
     - 0.00839
     - 0.1338
     - uA
     - pdcur
   * - Power-down current from VDDA, VDDD absent
     - PD high
     -
     - 0.001553
     - 0.004491
     - uA
     - pdcur
   * - Host current into IREF in power-down
     - host mirror running
     -
     - 0.00513
     - 0.1224
     - nA
     - pdcur
   * - Output noise, 0 to 125 MHz, estimate from .noise
     - midscale
     -
     - 0.004302
     - 0.004616
     - LSB rms
     - noise
   * - SFDR up to 60 MHz, model
     - 5 mismatch samples a corner
     - 51.58
     - 51.58
     -
     - dBc
     - sfdr
   * - SFDR up to 125 MHz, model
     - 5 mismatch samples a corner
     - 49.48
     - 49.62
     -
     - dBc
     - sfdr

The differential span is set by the full-scale current and the rppd loads, so it
follows the resistor corner (0.725 V at wcs and 0.886 V at bcs), while the full-scale
current follows IREF within 0.7 %. The active power rises to 3.62 mW at fast_hot, where
both supplies are at their highest. The power-down current with VDDD
present is the flip-flops' leakage; with VDDD absent the macro draws 4.5 nA from VDDA
at fast_hot.

Timing
------

::

                  |<- tS -->|<- tH -->|
    D      XXXXXXX====== code n ======XXXXXXXXXXXXXXXXXXXXXXXXXXXX
                             _________________          ____________
    CLK    _________________/                 \________/
                            |<-- tCO -->|
                            |<------- tSETTLE ------->|
    OUT    ==== n-1 ========XXXXXXXXXXXXXXXXXXXXXXXXXX===== n ======

The code on D is sampled on the rising edge of CLK. The output moves to the new code after
the clock-to-output delay tCO and is within 0.5 LSB of it after tSETTLE, both measured from
the same edge, so the latency is one clock edge and no more. A negative setup or hold
time means that D may change that much after or before the edge, with D steady on the
other side of it; the diagram's tS and tH are not a window of valid D (below the table).

Setup and hold come from a testbench of the whole macro, with the array extracted, in
which only D5 moves against CLK and bits 0 to 4 hold code 0 (``make timing`` at commit
27d37e7, ``doc/timing.rst``). CLK and D reach the flip-flops through kit buffers on 1.2 V,
and the times are taken from their 50 % points at the MSB's flip-flop to the crossing of
its driver's BP5 and BN5. The setup time is the least lead of D
that gives a delay at most 10 % longer than with a long setup, and the hold time the least
time D must stay after CLK with the base lines moving by at most 10 % of their swing. Each
boundary was bisected to 1 ps, for D rising and falling, and the table gives the worse.
The figures of func and settle are the worst of the steps in each run.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - fast_hot
     - unit
     - source
   * - setup time tS, D to CLK rising
     - 356
     - 516
     - 263
     - ps
     - timing, D falling
   * - hold time tH, CLK rising to D
     - -99
     - -167
     - -75
     - ps
     - timing, D rising
   * - CLK rising to the MSB's base crossing, long setup
     - 339
     - 462
     - 279
     - ps
     - timing
   * - clock to output tCO, CLK rising to the output's midpoint, full-scale step
     - 0.496
     - 0.637
     - 0.420
     - ns
     - func, CI run of 71efed5
   * - settling tSETTLE of the major carry to 0.5 LSB
     - 0.498
     - 0.587
     - 0.422
     - ns
     - settle, CI run of 71efed5
   * - glitch area at the major carry, absolute
     - 1.5
     - 1.5
     - 1.3
     - pV s
     - settle, CI run of 71efed5
   * - latency
     - 1
     - 1
     - 1
     - clock edge
     -

D falling needs about twice the setup of D rising, because the input inverter's PMOS
pulls its output up more slowly than its NMOS pulls it down. Each of tS and tH was found
with D held steady on the other side of the edge. The two do not hold together: a low
level on D5, valid only from tS before to tH after the rising edge of CLK, was not
captured at any corner (a check outside the recorded runs, on the timing testbench's
circuit). D that changes at the falling edge of CLK, as in every other testbench, is
taken at every corner.
Before the drivers carried keep-alive sinks on their cascodes' sources, the delay
depended on the data before it: with the flip-flop switched 3.5 ns earlier it was 22 ps
shorter (a scratch run at tt on an earlier form of the testbench). The sinks now settle
those sources within a nanosecond of each edge (design description, drivers). The lower bits' setup and hold were not simulated. The glitch area is the
area between the differential output and an ideal step at the output's first crossing of
its midpoint, from the clock edge to the next.

At the major carry the six bits switch together. Their base crossings spread by 3.1 to
8.1 ps (settle, CI run of 71efed5), and the output makes an excursion of at most 0.27 mV
(0.02 LSB) beyond the two codes before it settles, with an absolute glitch area of 1.0 to
1.5 pV s. The figure shows the step at the three corners on the extracted array.

.. image:: carry_step.png
   :alt: major-carry step at the three corners

Power-down and wake-up
----------------------

PD is a VDDA-level input and needs no VDDD. While PD is high, IREF is opened by an hv PMOS
pass device, the bias lines VBN, VCAS, VBD and VCG are pulled to VSS, and every branch
stops, so the bases rise to VDDA and no current flows in the array, the drivers or the
bias. The flip-flops stay on VDDD and keep their code while the clock is held. The clock
and codes may also keep running, and the flip-flops then see what they see in operation,
up to 1.534 V across an lv device at fast_hot, -40 C, against the 1.65 V limit
(lv_stress_moving, and lv_stress_release for the 40 ns after the release of PD).
With VDDD absent the flip-flops lose their code, and it is undefined until the first
rising edge of CLK after VDDD returns (the return of VDDD was not simulated).

When PD falls, the host's current charges VBN from below, and for a window after the
release the charge that the pin's capacitance held in power-down goes into VCAS instead
of VBN. The window is about 12 ns wide at ff, -40 C and 18 ns at ss, 85 C (scratch copies
of the wake testbench), and it is armed within a few nanoseconds of any PD pulse, so a
pulse of 3 ns is released as a long power-down is. The output therefore reaches its
level from below. PD left open is pulled high, into power-down, by a long PMOS to VDDA.

.. list-table::
   :header-rows: 1

   * - corner
     - wake-up at -40 C (ns)
     - wake-up at 85 C (ns)
     - after a long power-down, -40 and 85 C (ns)
     - overshoot, worse end (LSB)
   * - tt
     - 108.0
     - 128.1
     - 77.7, 97.5
     - 0.0022
   * - slow_cold
     - 116.4
     - 136.0
     - 93.9, 121.9
     - 0.0037
   * - fast_hot
     - 100.2
     - 119.8
     - 57.6, 66.8
     - 0.17

The wake-up is the time from PD's fall to the last exit from 0.5 LSB of the full-scale
level held before power-down, with code 63 and the clock running, the worst of six
releases: one after a long power-down and one after each PD pulse of 3, 5, 10, 14 and 20 ns
from operation (wake, CI run of 71efed5, limit 250 ns). The pulses set the worst figure
at every corner, and the long power-down alone takes the times in the fourth column. The
figure shows the output after the long power-down at both temperature ends.

.. image:: wake.png
   :alt: output after the release of PD

PD must be high while either supply ramps, and the host's mirror must be running before
PD falls. Supply ramps were not simulated.

Dynamic performance
-------------------

One tone was played through the transistors of the whole macro at each corner and through
the error model for the same codes: a coherent full-scale sine of 128 samples at bin 31
(60.55 MHz), after 16 warm-up periods, with the array extracted and no mismatch (``make
tone`` at commit 27d37e7, ``doc/tone.rst``). The model takes its parameters from an sfdr
run of the same corner in the same bench folder and is compared without its noise
sequence, because ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR, transistors (dBc)
     - SFDR, model (dBc)
     - difference (dB)
     - SFDR, ideal 6-bit converter (dBc)
   * - tt
     - 46.05
     - 46.06
     - -0.01
     - 46.06
   * - slow_cold
     - 46.09
     - 46.06
     - +0.03
     - 46.06
   * - fast_hot
     - 46.05
     - 46.05
     - +0.01
     - 46.06

In a record of 128 samples the quantisation spurs sit near 46 dBc, and the transistors
and the model both land within 0.1 dB of the ideal converter. What the transistors add
beyond the quantisation lies at -58.5 to -61.8 dBc, bin by bin, and the part of it that
the model does not reproduce at -52.9 to -55.1 dBc. The largest spur is at 48.83 MHz in
every spectrum. The drivers' shared bias lines VBD and VCG move by at most 8.6 to 10.7 mV
over the record, and each driver sees them through its own filter. The output repeats
within 0.001 LSB between the warm-up and the end of the record.

.. image:: tone_spectrum.png
   :alt: transistor and model spectra of a 60.5 MHz tone

The SFDR comes from the error model, built in each run from that run's transistor
simulation of the whole macro with the extracted array: each bit's current, its rise and
fall through the flip-flop, driver and switch, the load resistances and the .noise
estimate. The model reads the largest spur from DC to 125 MHz for coherent full-scale
sines. In the CI run of 71efed5, with 5 mismatch samples a corner, it gives at least
51.6 dBc up to 60 MHz and 49.5 dBc up to 125 MHz. Every sample lies within 0.1 dB of the
51.6 dBc of an ideal 6-bit converter for the same tones (the model with ideal parameters)
up to 60 MHz, and within 0.25 dB of its 49.7 dBc up to 125 MHz, so the quantisation sets
the spurs. Against output frequency, without mismatch, the SFDR stays between 48.8 and
54.2 dBc from 1 to 124 MHz and is lowest near 110 MHz (``make spectrum`` at 71efed5,
``doc/spectrum.rst``).

.. image:: sfdr_frequency.png
   :alt: SFDR against output frequency, model

Static performance
------------------

The DNL and INL are read against the endpoint line of each sample, on the core with the
extracted array and bench levels on the driver inputs (lin, 64 operating points). Over the
30 mismatch samples at slow_cold, the corner with the largest unit mismatch, the worst
DNL is -0.156 LSB at the major carry (code 31 to 32) and the worst INL -0.124 LSB at code
45. The carry DNL has a mean of -0.005 LSB and a sigma of 0.074 LSB there. The figure
shows every sample (lin, CI run of 71efed5).

.. image:: transfer.png
   :alt: transfer, DNL and INL at slow_cold

The linearity yield over 10,000 draws of 63 unit currents, with the unit sigma measured in
the array at each corner, is 100 % within 0.5 LSB of DNL and INL at every corner, with a
largest DNL of 0.32 LSB at slow_cold (error model, ``make yield`` at 5a3b061,
``doc/yield.rst``). That record was not made again after the drivers and the flip-flop
changed. The unit sources and the array did not change, and the separate units' sigma in
the CI run of 71efed5 (unit_sigma, the worse of two seeds) is 0.73 to 1.07 %, against 0.77 to
1.09 % in that of 5a3b061.

Layout
------

.. image:: dac_array.png
   :alt: the array's layout

Only the array is drawn. ``layout/dac_array.py`` places the 63 unit sources and the two
reference sources in a matrix of 13 by 5 sites inside a ring of 40 dummy sources, and the
cascodes and switch pairs in four strips beside it. The matrix placement is
point-symmetric about bit 0 at the centre, so every bit's centroid is the centre, and it
is chosen to cancel a bowl as far as the bits' sizes allow (see the design description).
The array measures 165.65 x 75.56 um (12,517 um2), is DRC clean and matches its schematic
in LVS (``signoff run signoff/dac_array.toml``, CI run of 71efed5). The substrate is tied
to VSS by a contacted ptap under every row of the matrix and, in the strips, by contacts on
the side of each HBT's p+ ring that faces the strip's axis, under Metal1 VSS lines fed from
the matrix. No n+ active lies farther than 3.61 um from a contacted tie, against the
20 um of the kit's latch-up rule LU.b (printed by ``make gds``). The array's pins are labels
on the metal of their trunks and lines, with positions in um from the array's centre:

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position
   * - BP5, BN5
     - Metal3
     - right edge, y = 32.0 and 23.5, each joined on Metal4 to a second strip's line
   * - BP4, BN4
     - Metal3
     - right edge, y = -5.3 and -13.8
   * - BP3 to BP0
     - Metal3
     - right edge, y = -25.4 (BP3) to -23.9 (BP0) in 0.5 um steps
   * - BN3 to BN0
     - Metal3
     - right edge, y = -30.9 (BN3) to -32.4 (BN0) in 0.5 um steps
   * - OUTP, OUTN
     - Metal4
     - vertical trunks near the right edge, x = 75.1 and 77.9
   * - VBN, SR
     - Metal4
     - top edge, x = -78.2 (over the matrix's left dummy column) and -41.3
   * - VCAS
     - Metal2
     - vertical trunk left of the strips, x = -39.0
   * - VSS
     - Metal2
     - lower ends of the two matrix trunks, x = -81.8 and -49.4

Known limits
------------

.. list-table::
   :header-rows: 1

   * - limit
     - figure
     - run
   * - The drivers' tails are sized for the transistor tone's spurs, so the active power is
       over its 2.9 mW design target.
     - 3.30 mW at tt; the tone's spur beyond quantisation at -58.5 dBc or below
     - power, CI run of 71efed5 (power_target, which gates nothing); ``make tone`` at 27d37e7
   * - The output span follows the rppd loads, because the full-scale current follows IREF
       and nothing trims the loads. A gain error in volts is the resistor's tolerance.
     - span 0.725 to 0.883 V against 0.801 V at typical
     - lin, CI run of 71efed5
   * - The host's mirror needs compliance to 1.35 V, 180 mV above the highest pin level.
     - pin at 0.98 to 1.17 V in operation, VDDA and the host's supply at opposite ends
     - iref, CI run of 71efed5
   * - Only the array is drawn. The bias, drivers, flip-flops and loads are schematics with
       estimated wire loads, and the macro has no drawn top level or pin frame.
     - array 12,517 um2
     - ``signoff run signoff/dac_array.toml``, CI run of 71efed5
   * - Extraction holds capacitance only, so the drop on VSS between unit and reference
       sources is a hand estimate from the kit's sheet and via resistances, not a
       simulation.
     - 1,485 fF of wiring capacitance and no resistor; 0.001 mV between units and
       references, 0.51 mV at most across the matrix (estimate)
     - CI run of 71efed5; ``make gds``
   * - The output noise is an estimate from .noise at midscale, because ngspice's devices
       are silent in transient and it has no periodic noise analysis.
     - 0.0039 to 0.0046 LSB rms, 0 to 125 MHz
     - noise, CI run of 71efed5
   * - The SFDR comes from the error model, held against the transistors at one tone only.
     - transistors within 0.03 dB of the model at 60.55 MHz; their own spurs beyond
       the model's at -52.9 to -55.1 dBc
     - ``make tone`` at 27d37e7
   * - Active power is held to 5 mW at tt only, and is higher at fast_hot.
     - 3.62 mW at fast_hot
     - power, ``make characterise`` at 3d39bfc
   * - While the clock and D run, D's edges kick the flip-flops' input inverter output past
       the rails through its gate-drain capacitance, so the master's input gate sees more
       than VDDD.
     - 1.534 V at fast_hot, -40 C, 1.519 V at 85 C, 1.564 V at ss, -40 C, VDDD 1.32 V,
       against the 1.65 V limit
     - hdrm, CI run of 71efed5 (lv_stress_moving, lv_stress_release); ``make crossed``
   * - Only 250 MS/s with a 50 % clock was simulated, and no supply ramp, no VDDA absent
       with VDDD present, and no ESD or latch-up case.
     -
     -
   * - Setup and hold were found for the MSB alone, with D5 moving and the other bits
       held, each with D steady on the other side of the edge. They do not hold together:
       a low on D5 valid only from tS before to tH after the edge was not captured at any
       corner. D that changes at the falling edge of CLK is taken at every corner.
     - setup up to 516 ps at slow_cold, hold up to -75 ps at fast_hot, each alone
     - ``make timing`` at 27d37e7; func, CI run of 71efed5
   * - The unit's mismatch is measured on two seeds of 100 separate units a corner in CI,
       and in the array from 30 lin samples a corner.
     - 0.71 to 1.07 % separate, 0.73 to 1.02 % in the array
     - mismatch, CI run of 71efed5; ``make yield`` at 5a3b061
