Error model
===========

``model/dac_model.py`` describes the output as the sum of the bit currents in the two
loads. Bit k carries I_k into OUTN when it is set and into OUTP when it is clear, and
leaks L_k into the other output. Its current follows the voltage of the output it flows
into, I_k + G_k (V - V_REF), so each output is the solution of one linear equation::

    V_N = (VDDA - R_N (sum over set bits of I_k - G_k V_REF + sum over clear bits of L_k))
          / (1 + R_N x sum over set bits of G_k)

and likewise for V_P with the bits reversed. The model also shapes each bit's change by
its own rise and fall response, adds noise from a .noise density as a seeded sequence
(an estimate, because ngspice's devices are silent in transient), and gives the SFDR of
coherent tones. Its tests cover an ideal DAC, known weight errors, a known delay on one
bit and damaged parameter files.

Static parameters
-----------------

The agree bench (``benches/agree.py``, a command bench) runs the core once with the
mismatch seed of its sample, through the 64 codes as lin does and then four more holds in
which a 50 uA test current is drawn from one output. The holds give the model its
parameters: R_P and R_N from the test current on the output that carries no bit, the
units' total conductance from the test current on the output that carries all 63, the
total leakage from the drop on the output that carries no bit, and each bit's current
from the codes in which it is alone on OUTN and alone on OUTP, averaged. Conductance and
leakage are shared among the bits by unit count. The model's 64 levels are then held
against the transistors' own, and agree.err_max_lsb is the largest difference.

In the clean-clone CI run of commit 5a3b061 the five samples at tt read R_P and R_N of
396.8 to 405.7 ohm, 9 to 62 nA of leakage and a total conductance of -0.02 to +0.10 uS,
and the model agreed with the transistors within 0.0022 LSB. A negative total cannot be the
units' own. The rppd loads' dependence on their voltage, which the model does not hold,
is the likely cause and was not checked.

Dynamic parameters and spectrum
-------------------------------

The sfdr bench (``benches/sfdr.py``) runs the whole macro at 250 MS/s with the mismatch
seed of its sample, setting each bit alone for one clock period and clearing it again,
then holding full scale and zero with the test current as above. Each bit's rise and fall
response is read from the clock edge that takes it to the end of its period, so the
latch, driver and switch delays, the skew between bits and the output pole all enter the
model. The bit currents come from the periods in which each bit is alone. A second run,
the noise bench's deck, gives the output noise density of the core at midscale from
.noise. The model then plays coherent full-scale sines of 1024 samples near 5, 15, 30,
45 and 60 MHz (sfdr.sfdr_60_dbc) and near 80, 100 and 120 MHz as well
(sfdr.sfdr_nyq_dbc), each with a seeded noise sequence, and reads the largest spur from
DC to 125 MHz. The model omits the output conductance in this bench, which the agree
bench shows to be small.

The model's spectrum is held against a transistor run of the whole macro by ``make
tone``, which plays the same 128 codes of a 60.5 MHz tone through both (``doc/tone.rst``).

Planted fault
-------------

The planted fault ``tests/faults/bias_on_output.patch`` puts the bias cell's supply pin
on OUTP, so every bit's current follows the code of the others. The model built from
single bits then misses the transistors by 4.4 to 4.6 LSB over the five samples at tt
(model_agree in the CI run of d8a6a19).

Long records
------------

``make yield`` and ``make spectrum`` use the model for records too long for CI: the
linearity yield over 10,000 draws of the unit sigma measured in the array
(``doc/yield.rst``), and the SFDR against output frequency from 1 to 124 MHz
(``doc/spectrum.rst``).
