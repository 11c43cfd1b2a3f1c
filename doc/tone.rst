.. written by benches/tone_record.py from the tone runs in build/tone/tt/spec/tone/tt, build/tone/slow_cold/spec/tone/slow_cold, build/tone/fast_hot/spec/tone/fast_hot

Coherent tone through the transistors
-------------------------------------

The whole macro plays a coherent full-scale sine of 128 codes at 250 MS/s in bin 31
(60.546875 MHz) at each locked corner, with the array extracted from its layout
(capacitance only), the other blocks as schematics and no mismatch.
The model plays the same codes with the parameters of an sfdr run of the same corner,
made in the same bench folder. Every SFDR figure reads the largest spur from DC to
125 MHz against the fundamental, and the difference is the transistors' figure less
the model's.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (dBc)
     - model (dBc)
     - difference (dB)
     - largest spur, transistors (MHz)
     - largest spur, model (MHz)
     - model with noise (dBc)
     - ideal 6-bit (dBc)
   * - tt
     - 46.05
     - 46.06
     - -0.01
     - 48.828
     - 48.828
     - 46.09
     - 46.06
   * - slow_cold
     - 46.09
     - 46.06
     - +0.03
     - 48.828
     - 48.828
     - 46.09
     - 46.06
   * - fast_hot
     - 46.05
     - 46.05
     - +0.01
     - 48.828
     - 48.828
     - 46.08
     - 46.06

The model's figure is taken without its noise sequence, because ngspice's devices are
silent in transient. The figure with the noise sequence (seed 1) is given beside it, and
the ideal 6-bit converter's for the same codes shows what the quantisation alone gives.

Method
~~~~~~

The deck (``benches/tone.sp``) plays the last 16 codes of the record first, so the output
is periodic from the clock edge of the record's first code, and then the 128 codes of
the record. The transient runs with gear integration, reltol 1e-4, trtol 40 and a
200 ps step limit, the settings of the sfdr deck whose step responses build the model.
The differential output v(OUTP) - v(OUTN) over the record's 128 periods is
interpolated onto an even grid of 64 points a period from that clock edge, and the
model's waveform is made on the same grid from the same edge.

The spectra are also compared bin by bin. Each is divided by its own fundamental, and
the largest bin of the transistors' spectrum less the model's (DC and the fundamental
left out) is what the model misses. The same against the ideal 6-bit converter gives
all that the transistors add to the quantisation.

The window is checked as follows. The fundamental of the transistors is divided by the
model's, and its phase must stay near zero because both records start at the same
clock edge (a window one period late turns it by -87 degrees, swapped outputs by 180).
The warm-up column gives the largest difference between the last 4 warm-up periods and
the same codes at the end of the record, in LSB of the model. The kick columns give the
largest excursion of the drivers' bias lines VBD and VCG from their median over the
record. The times are ngspice's elapsed time from each deck's log, with the three
corners running at once.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors less model, largest bin (dBc)
     - at (MHz)
     - transistors less ideal, largest bin (dBc)
     - fundamental against model (dB)
     - fundamental against model (degrees)
     - warm-up against record (LSB)
     - VBD kick (mV)
     - VCG kick (mV)
     - tone deck (s)
     - sfdr and noise decks (s)
   * - tt
     - -54.6
     - 68.359
     - -60.0
     - -0.0003
     - -0.127
     - 0.0004
     - 9.8
     - 10.7
     - 433
     - 78
   * - slow_cold
     - -52.9
     - 68.359
     - -58.5
     - -0.0004
     - -0.164
     - 0.0005
     - 8.6
     - 10.5
     - 421
     - 77
   * - fast_hot
     - -55.1
     - 68.359
     - -61.8
     - -0.0001
     - -0.100
     - 0.0002
     - 9.7
     - 9.6
     - 415
     - 73

Runs
~~~~

The runs were made at commit 27d37e7 on 2026-12-21 12:47 UTC by ``make tone``,
with these commands:

- ``signoff sim corners/datasheet.toml tone --corner tt --samples 0 --out build/tone/tt``
- ``signoff sim corners/datasheet.toml tone --corner slow_cold --samples 0 --out build/tone/slow_cold``
- ``signoff sim corners/datasheet.toml tone --corner fast_hot --samples 0 --out build/tone/fast_hot``
