# skomer-dac

skomer-dac is a 6-bit, 250 MS/s binary-weighted current-steering DAC hard macro for IHP
SG13G2. It sets the envelope reference of the supply modulator of an RF power amplifier.
Between transmit bursts it sits in power-down, and it must return to a settled output
within 250 ns of the release of PD.

Sixty-three equal unit cells give 1.0 mA of full-scale current into two 400 ohm rppd loads
tied to VDDA, so each output swings 0.4 V. Each unit has an sg13_lv NMOS source, an
sg13_hv NMOS cascode and an npn13G2 differential switch, which keeps the drain of the
source still while the current is steered. Bit k drives 2^k units, so no decoder is
needed. The sources are drawn in a matrix of their own, with the bias block's reference
sources and a ring of dummy sources, and the cascodes and switches in strips beside it.
The code is retimed by static flip-flops on VDDD and shifted to the switch levels by
current-mode drivers on VDDA.

```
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
```

The [datasheet](doc/datasheet.rst) describes the macro for a chip team that integrates it. The
design of each block is in [doc/design.rst](doc/design.rst) and the error model in
[doc/error_model.rst](doc/error_model.rst).

## Results

The table gives the worst figure of every row at each corner. It comes from
`.ci/run` (`make test`) in a clean clone of commit d8a6a19 on 2026-12-21, with an empty
HOME and CI=true, and was written by `benches/results_table.py` from that run's
`build/signoff/dac/spec/values.csv`. The clean-clone run of 5a3b061, the first with the
array drawn again, the source matrix apart from the switch strips, read the same values
to the last digit, and the datasheet takes its figures from it.
Every row of the macro is simulated with the array
extracted from its layout (capacitance only, the switches' self-heating off as in the
schematic) and the other blocks as schematics with estimated wire loads, except
unit_sigma, which simulates separate unit cells from the schematic. model_agree, sfdr_60
and sfdr_nyquist come from the error model, built in each run from that run's transistor
simulation with the array extracted. Rows with samples give the worst of their 30 (or 5,
or 2) fixed mismatch seeds, dnl_carry_3sigma gives the mean less or plus three sigma of
the signed carry DNL over the 30 seeds, the headroom and stress rows give the worst of
their four supply and temperature ends, and the wake rows the worse of -40 C and 85 C.

| row | limit | unit | tt | slow_cold | fast_hot | status | source |
|---|---|---|---|---|---|---|---|
| function_tt | at most 0.5 | LSB | 0.007185 |  |  | met | extracted array |
| function | at most 0.5 | LSB | 0.007185 | 0.008614 | 0.007243 | met | extracted array |
| dnl | at most 0.5 | LSB | 0.1318 | 0.1565 | 0.1148 | met | extracted array |
| inl | at most 0.5 | LSB | 0.07731 | 0.09319 | 0.06506 | met | extracted array |
| settle | at most 2 | ns | 0.6605 | 0.7901 | 0.5795 | met | extracted array |
| wake | at most 250 | ns | 121 | 132.1 | 108.3 | met | extracted array |
| pd_current | at most 2 | uA |  |  | 0.1263 | met | extracted array |
| power | at most 5 | mW | 3.899 |  |  | met | extracted array |
| emitter_min | at least 0.5 | V | 0.6567 | 0.6501 | 0.678 | met | extracted array |
| vce_max | at most 1.4 | V | 1.06 | 1.068 | 1.039 | met | extracted array |
| model_agree | at most 0.1 | LSB | 0.002143 |  |  | met | model, from extracted array |
| sfdr_60 | at least 35 | dBc | 51.55 | 47.31 | 51.57 | met | model, from extracted array |
| sfdr_nyquist | at least 35 | dBc | 48.77 | 44.36 | 49.16 | met (stretch) | model, from extracted array |
| full_scale | at least 0.97 and at most 1.03 |  | 1.003 | 1.001 | 1.007 | met | extracted array |
| unit_sigma | at most 1.5 | % | 0.9003 | 1.09 | 0.7742 | met | schematic |
| dnl_carry_3sigma | at least -0.5 and at most 0.5 | LSB | 0.1842 | 0.2216 | 0.1587 | met | extracted array |
| pd_current_vddd_off | at most 2 | uA |  |  | 0.004065 | met | extracted array |
| pd_total | at most 2 | uA |  |  | 0.1264 | met | extracted array |
| wake_overshoot | at most 1 | LSB | 0.001535 | 0.001545 | 0.002149 | met | extracted array |
| lv_stress | at most 1.65 | V | 1.2 | 1.08 | 1.32 | met | extracted array |
| lv_stress_moving | at most 1.65 | V | 1.2 | 1.08 | 1.32 | met | extracted array |
| lv_stress_active | at most 1.65 | V | 1.233 | 1.268 | 1.32 | met | extracted array |
| hbt_reverse | at most 1 | V | 0 | 0 | 0 | met | extracted array |
| base_skew | at most 30 | ps | 61.21 | 67.64 | 55.6 | missed (stretch) | extracted array |
| noise | at most 0.01 | LSB | 0.004308 | 0.003933 | 0.004622 | met (stretch) | extracted array |
| emitter_min_mismatch | at least 0.5 | V |  | 0.6419 |  | met | extracted array |

The verdicts of that run were `SIGNOFF PASS` for both `signoff/dac_array.toml` and
`signoff/dac.toml`, with every locked row met at every corner. In the run of 5a3b061 one
planted fault, `tests/faults/bias_on_output.patch`, no longer applied to the core netlist,
whose bias instance had gained the pin SR, so `signoff/dac.toml` failed there. d8a6a19
mended the patch. The wake-up takes 88.0 to 132.1 ns at both temperature ends of the three
corners, against 89.6 to 117.3 ns with the array drawn before (see the failure record),
and the output overshoots its level by at most 0.002 LSB. Every lv device stays at or
under 1.32 V, the thin-oxide supply plus 10 %, in every mode. The stress rows read the
latch supply (1.08, 1.2 and 1.32 V), which every lv figure starts from, except in active
mode at tt and slow_cold, where they read 1.23 and 1.27 V. The error model agrees with the
transistors within 0.0022 LSB over the five seeds at tt. It gives an SFDR of at least 51.5
dBc up to 60 MHz at 13 of the 15 samples, near the 51.6 dBc of an ideal 6-bit converter
for the same tones, so the quantisation sets their spurs. Samples 4 and 5 at slow_cold
give 47.3 and 47.5 dBc up to 60 MHz and 44.4 and 44.6 dBc up to 125 MHz, where the
mismatch of those draws sets the spur. The mismatch draws are new, because the seeds fall
on a new list of devices. The planted circuit faults failed their rows:
`tests/faults/msb_31_units.patch` (applied to the array netlist and the layout script,
with the GDS and the extracted netlist made again) failed function_tt with 1.00 LSB, and
`tests/faults/bias_on_output.patch` failed model_agree with 4.4 to 4.6 LSB. The planted
layout fault (`tests/faults/layout_base_swap.patch`, bit 0's base pins swapped, with the
GDS drawn again) failed lvs. `signoff/pending` is empty.

The base skew misses its 30 ps target at every corner, at 56 to 68 ps against 94 to
114 ps with the array drawn before, whose base lines carried four times the wiring.
hdrm's code pattern carries a 1 nS node shunt, which its operating point needed at tt,
85 C, 1.89 V while the extracted switches ran with self-heating on. Its lv stress points
run without the shunt, and its run with the clock and codes moving in power-down needs
reltol 1e-4 at tt, 85 C, 1.71 V. All three are described in the failure record.

The drawn array in `signoff run signoff/dac_array.toml` of the same run: DRC with no
violation, LVS matched, extraction 1,429 fF of wiring capacitance, area 12,517 um2
(20,858 um2 before), and the major-carry step settled in 0.660, 0.790 and 0.581 ns at tt,
slow_cold and fast_hot (0.887, 1.025 and 0.784 ns before). `make gds` prints the matrix's
gradient table (linear gradients cancel exactly, and a 1 % bowl leaves 0.0039 LSB of INL
against 0.042 LSB for the same sites filled row by row), no base line over a matched
gate, and a VSS drop estimate of 0.001 mV between the unit and reference sources against
a 0.5 mV target. `make extracted` prints the outputs' coupling to the emitter nodes and
bias lines, 10.376 fF from OUTP and 10.375 fF from OUTN (doc/design.rst).

Outside CI, `make crossed` at commit 5a3b061 ran every testbench at 19 crossed corners, ss
at 85 C among them, and wake at both temperature ends with IREF at -3 and +3 % at each
locked corner, and no figure missed its limit (`doc/corners.rst`). The longest wake-up
there is 132.5 ns, at slow_cold with IREF 3 % low, and the longest settling 0.842 ns, at
ss and 85 C. `make yield` at commit 5a3b061 drew 10,000 sets of 63 unit currents at each
corner with the unit sigma measured in the array, pooled from the bit errors of lin's 30
mismatch samples there (0.85 %, 1.02 % and 0.73 % at tt, slow_cold and fast_hot, each with
a standard error near 6 %, against 0.86 %, 1.05 % and 0.74 % from the mismatch bench's two
seeds of separate units), and every draw held DNL and INL within 0.5 LSB
(`doc/yield.rst`). The largest DNL over the draws is 0.32 LSB at slow_cold, and the 99th
percentile 0.21 LSB. The separate units miss no contributor: at slow_cold 120 lin samples
of an earlier commit gave 1.007 % in the array and ten seeds of the mismatch bench 0.985
%, and the devices outside the unit sources add 0.15 % in quadrature in both (failure
record on the carry DNL spread). `make spectrum` at the same commit played 21 tones from 1
to 124 MHz through the model of one sfdr run at each corner, without mismatch, and read
48.8 to 54.2 dBc at every corner, lowest near 110 MHz (`doc/spectrum.rst`).

For the datasheet, `make tone` at commit 5a3b061 played 128 codes of a 60.55 MHz tone
through the transistors of the whole macro at each corner, with the array extracted, and
read an SFDR within 0.06 dB of the model's for the same codes (`doc/tone.rst`). `make
timing` at the same commit found a setup time of at most 562 ps and a hold time of at
most -79 ps for the MSB in the whole macro (`doc/timing.rst`), and `make characterise`
ran power and pdcur at every corner beside the figures of the CI run of 5a3b061
(`doc/characteristics.rst`).

## Pins

| pin | domain | function |
|---|---|---|
| VDDA | 1.8 V (1.71 to 1.89 V) | bias, drivers, switches and output loads |
| VDDD | 1.2 V (1.08 to 1.32 V) | input flip-flops only |
| VSS | 0 V | common ground and substrate |
| CLK | VDDD CMOS | D is sampled on the rising edge |
| D[5:0] | VDDD CMOS | code, D5 is the MSB |
| PD | VDDA CMOS | high powers the macro down; works while VDDD is absent; held high by a weak pull-up when left open |
| IREF | analog input | 31.75 uA (within 3 %) sunk from the host's PMOS mirror; see below |
| OUTP, OUTN | analog outputs | across the loads, each loaded by 0.2 pF of next stage |

Code c sends c units into OUTN and 63 - c into OUTP, so v(OUTP) - v(OUTN) =
(2c - 63) x 6.35 mV and one LSB is 12.70 mV differential. Full scale follows IREF.
PD must be high while either supply ramps.

The host drives IREF as follows, and every testbench models it so:

| condition | value |
|---|---|
| host | PMOS mirror sourcing 31.75 uA into the pin, from a supply of 1.71 to 1.89 V |
| pin voltage in operation | 1.24 to 1.33 V (settled end of scratch copies of the wake testbench at ss and ff at -40 and 85 C and at tt, extracted array) |
| compliance | the mirror must hold its current with the pin at 1.35 V from its lowest supply; the testbenches' 32/2 um hv PMOS mirror loses under 1.5 % there |
| capacitance on the pin | at most 2 pF |
| power-down | the mirror may keep running; the pin is then open and rests at the host supply, and the current into it counts in the power-down current |
| release of PD | the mirror must be running |

## Building and testing

The project needs the machine image's ngspice 45 (with the kit's OSDI models), xschem,
KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists, the array's GDS and its extracted netlist and runs every bench once at the typical corner with the extracted array, all in one `signoff sim` call across the cores |
| `make test` | what CI runs: the unit tests, the open items, `signoff run signoff/dac_array.toml` and `signoff run signoff/dac.toml`, each whole, and the run-time table |
| `make gds` | draws `build/gds/dac_array.gds`, writes the array's LVS schematic and prints the matrix's gradient table, the base lines over gates, the VSS drop estimate and the largest distance from n+ active to a contacted substrate tie |
| `make extracted` | extracts the array with Magic (`signoff extract`, which also matches it against the schematic), writes the netlist that the benches simulate, `build/netlist/dac_array_extracted.spice`, and prints the outputs' coupling to the emitter nodes and bias lines in it |
| `make array-png` | writes `doc/dac_array.png` from the GDS |
| `make crossed` | runs the benches at the crossed corners of `corners/crossed.toml`, outside CI, and writes `doc/corners.rst` |
| `make yield` | runs lin's 30 mismatch samples and the mismatch bench at each corner and writes `doc/yield.rst`, the model's DNL and INL yield over 10,000 draws of the unit sigma measured in the array |
| `make spectrum` | runs one sfdr sample at each corner and writes `doc/spectrum.rst`, the model's SFDR against output frequency from 1 to 124 MHz |
| `make characterise RUN=... RUN_NAME=...` | runs power and pdcur at each corner and writes `doc/characteristics.rst`, the datasheet's electrical characteristics, from those runs and the sign-off run in `RUN` (the folder holding its `dac/spec`), named by `RUN_NAME` |
| `make timing` | runs the flip-flop and driver testbench at each corner and writes `doc/timing.rst`, the setup and hold of D against CLK and the input pins |
| `make tone` | plays 128 codes of a 60.5 MHz tone through the whole macro and through the error model at each corner and writes `doc/tone.rst` and `doc/tone_spectrum.png` |
| `make plots RUN=... RUN_NAME=...` | writes the datasheet's plots into `doc/` from the sign-off run in `RUN` and the `make spectrum` runs |

`.ci/run` installs the packaged tools (make, patch, rsync, gawk, numpy, pytest), checks that
the simulators, the layout tools, KLayout's Python module, the kit and `signoff` are
present, and calls `make test`. The plots of `make plots` and `make tone` need matplotlib
(`python3 -m pip install matplotlib`), which CI does not install, because no test imports
it.

### Run time

ngspice elapsed time of each run, from the rusage line of its log, as printed by
`benches/runtimes.py`, for both configurations and their planted faults, in the
clean-clone CI run of d8a6a19 with the array drawn again and in that of 17aafb1 with the
array drawn before. In each, up to eight runs shared the eight cores, with nothing else
running on the machine. The whole `.ci/run` took 20 minutes of wall time for d8a6a19 and
24 minutes for 17aafb1.

| runs of | bench | corner | runs | seconds, 17aafb1 | seconds, d8a6a19 |
|---|---|---|---|---|---|
| dac | agree | tt | 5 | 110 | 84 |
| dac | func | fast_hot | 1 | 264 | 196 |
| dac | func | slow_cold | 1 | 227 | 192 |
| dac | func | tt | 1 | 249 | 197 |
| dac | hdrm | fast_hot -40 C 1.71 V | 1 | 194 | 158 |
| dac | hdrm | fast_hot -40 C 1.89 V | 1 | 206 | 160 |
| dac | hdrm | fast_hot 85 C 1.71 V | 1 | 192 | 140 |
| dac | hdrm | fast_hot 85 C 1.89 V | 1 | 185 | 146 |
| dac | hdrm | slow_cold -40 C 1.71 V | 3 | 600 | 490 |
| dac | hdrm | slow_cold -40 C 1.89 V | 1 | 172 | 144 |
| dac | hdrm | slow_cold 85 C 1.71 V | 1 | 189 | 141 |
| dac | hdrm | slow_cold 85 C 1.89 V | 1 | 180 | 144 |
| dac | hdrm | tt -40 C 1.71 V | 1 | 183 | 146 |
| dac | hdrm | tt -40 C 1.89 V | 1 | 185 | 161 |
| dac | hdrm | tt 85 C 1.71 V | 1 | 161 | 151 |
| dac | hdrm | tt 85 C 1.89 V | 1 | 171 | 152 |
| dac | lin | fast_hot | 30 | 598 | 559 |
| dac | lin | slow_cold | 30 | 681 | 529 |
| dac | lin | tt | 30 | 711 | 469 |
| dac | mismatch | fast_hot | 2 | 3 | 3 |
| dac | mismatch | slow_cold | 2 | 6 | 6 |
| dac | mismatch | tt | 2 | 3 | 3 |
| dac | noise | fast_hot | 1 | 3 | 2 |
| dac | noise | slow_cold | 1 | 10 | 6 |
| dac | noise | tt | 1 | 8 | 6 |
| dac | pdcur | fast_hot | 1 | 22 | 21 |
| dac | power | tt | 1 | 72 | 64 |
| dac | settle | fast_hot | 1 | 70 | 73 |
| dac | settle | slow_cold | 1 | 63 | 73 |
| dac | settle | tt | 1 | 72 | 74 |
| dac | sfdr | fast_hot | 5 | 280 | 216 |
| dac | sfdr | slow_cold | 5 | 277 | 219 |
| dac | sfdr | tt | 5 | 273 | 222 |
| dac | wake | fast_hot -40 C | 1 | 102 | 98 |
| dac | wake | fast_hot 85 C | 1 | 100 | 83 |
| dac | wake | slow_cold -40 C | 1 | 100 | 100 |
| dac | wake | slow_cold 85 C | 1 | 94 | 96 |
| dac | wake | tt -40 C | 1 | 100 | 100 |
| dac | wake | tt 85 C | 1 | 98 | 98 |
| dac faults/bias_on_output/run | agree | tt | 5 | 144 | 88 |
| dac faults/msb_31_units/run | func | tt | 1 | 231 | 218 |
| dac_array | settle | fast_hot | 1 | 51 | 43 |
| dac_array | settle | slow_cold | 1 | 61 | 55 |
| dac_array | settle | tt | 1 | 52 | 51 |
| total | | | 156 | 7750 | 6374 |

The 156 runs took 6,374 s, 106 CPU minutes of ngspice, against 7,750 s before. The
extracted array holds 294 devices against 396, with 126 HBTs on the outputs against 198.
The benches that step through many codes ran about a fifth faster (func 21 %, hdrm 19 %,
lin 22 %, sfdr 21 %, agree 24 %), while settle, power, pdcur and wake moved by 11 % or
less either way, within the spread of about a fifth that the clean-clone runs of db673ea
and 33f062d showed for the same 156 runs on the array drawn before (8,177 s in 25
minutes and 6,723 s in 21 minutes). hdrm's 14 runs took 2,133 s, because each also
crosses 204 ns of power-down with the clock and codes moving, lin's 90 mismatch runs
1,557 s and wake's six runs, at both temperature ends, 575 s. With the model the whole
run meets its aims of 110 CPU minutes and 30 minutes. Without the model's agree and sfdr
runs and the faults' runs, the macro takes 89 CPU minutes against its aim of 75, which is
not met. The rows, corners, samples and codes are all kept. On a machine four times slower
per core this CI would take about 80 minutes on eight cores, inside CI's 120-minute
limit.

## Documents

| document | contents |
|---|---|
| [`doc/datasheet.rst`](doc/datasheet.rst) | the datasheet: pins, limits, operating conditions, electrical characteristics over the corners, timing, power-down and wake-up, layout and known limits |
| [`doc/design.rst`](doc/design.rst) | the design of each block and of the array layout, and the reasons for its sizes |
| [`doc/error_model.rst`](doc/error_model.rst) | the Python error model, how its parameters are taken from transistor runs, and how it is held against them |
| [`doc/design_review.rst`](doc/design_review.rst) | the design review: failing cases, severity, fix and the run that covers each |
| [`doc/failures.rst`](doc/failures.rst) | the record of design failures, each with its cause and fix |
| [`doc/characteristics.rst`](doc/characteristics.rst) | the electrical characteristics table, written by `make characterise` |
| [`doc/corners.rst`](doc/corners.rst) | every bench at the crossed corners, written by `make crossed` |
| [`doc/yield.rst`](doc/yield.rst), [`doc/spectrum.rst`](doc/spectrum.rst) | the model's long records, written by `make yield` and `make spectrum` |
| [`doc/timing.rst`](doc/timing.rst) | setup and hold of D against CLK and the input pins, written by `make timing` |
| [`doc/tone.rst`](doc/tone.rst) | a 60.5 MHz tone through the transistors and through the model, written by `make tone` |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: `dac_unit`, `dac_bias`, `dac_latch`, `dac_driver`, `dac_load` |
| `spice/` | levels above the leaves: `dac_array`, `dac_core`, `dac6` (top) |
| `layout/` | `dac_array.py`, the array's layout script, `matrix.py`, the source matrix's placement, gradient table and VSS network solver, `ties.py`, the distance from n+ active to the substrate ties, `plot_array.py`, its picture, `extracted.py` with `extract.toml`, which write the extracted netlist that the benches simulate, and `coupling.py`, the outputs' coupling in it |
| `benches/` | ngspice decks, one per bench, the shared bench frame, the stimulus writer, the post-processing script, the command benches (`agree.py`, `sfdr.py`, `timing.py`, `tone.py`), the table and record writers, and the datasheet's characterisation and plot scripts |
| `signoff/` | `dac.toml` (the macro, kind models) and `dac_array.toml` (the drawn array, kind analog), with their locked limits and the open items `pending` |
| `corners/` | `crossed.toml`, the crossed corners, and `datasheet.toml`, the locked corners of the datasheet's own benches, which CI does not run, and `notes.rst`, the findings placed in `doc/corners.rst` |
| `model/` | `dac_model.py`, the Python model of the DAC's static errors, step responses and noise, with its SFDR and linearity figures |
| `tests/` | pytest tests of the project's own measurements, stimulus and table writers, the model, and the planted faults |
| `doc/` | the datasheet with its plots and records, the design and error model descriptions, the design review table, the record of design failures, the crossed corners and the model's long records |
