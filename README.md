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
`.ci/run` (`make test`) in a clean clone of commit 71efed5 on 2026-12-21, with an empty
HOME and CI=true, and was written by `benches/results_table.py` from that run's
`build/signoff/dac/spec/values.csv`. That commit holds the mended bias, the drivers sized
again from the drawn array's base-line loads with bias lines of their own, and the
flip-flop with a transmission-gate slave. Every row of the macro is simulated with the
array extracted from its layout (capacitance only, the switches' self-heating off as in
the schematic) and the other blocks as schematics with estimated wire loads, except
unit_sigma, which simulates separate unit cells from the schematic. model_agree, sfdr_60
and sfdr_nyquist come from the error model, built in each run from that run's transistor
simulation with the array extracted. Rows with samples give the worst of their 30 (or 5,
or 2) fixed mismatch seeds, dnl_carry_3sigma gives the mean less or plus three sigma of
the signed carry DNL over the 30 seeds, the headroom and stress rows give the worst of
their four supply and temperature ends, and the wake and pin rows the worse of -40 C and
85 C.

| row | limit | unit | tt | slow_cold | fast_hot | status | source |
|---|---|---|---|---|---|---|---|
| function_tt | at most 0.5 | LSB | 0.007987 |  |  | met | extracted array |
| function | at most 0.5 | LSB | 0.007987 | 0.01062 | 0.008479 | met | extracted array |
| dnl | at most 0.5 | LSB | 0.1194 | 0.1562 | 0.09696 | met | extracted array |
| inl | at most 0.5 | LSB | 0.1039 | 0.1242 | 0.09003 | met | extracted array |
| settle | at most 2 | ns | 0.4979 | 0.587 | 0.4225 | met | extracted array |
| wake | at most 250 | ns | 128.1 | 136 | 119.8 | met | extracted array |
| pd_current | at most 2 | uA |  |  | 0.1338 | met | extracted array |
| power | at most 5 | mW | 3.303 |  |  | met | extracted array |
| emitter_min | at least 0.5 | V | 0.6302 | 0.6263 | 0.6502 | met | extracted array |
| vce_max | at most 1.4 | V | 1.085 | 1.08 | 1.062 | met | extracted array |
| model_agree | at most 0.1 | LSB | 0.003298 |  |  | met | model, from extracted array |
| sfdr_60 | at least 35 | dBc | 51.58 | 51.58 | 51.58 | met | model, from extracted array |
| sfdr_nyquist | at least 35 | dBc | 49.62 | 49.48 | 49.64 | met (stretch) | model, from extracted array |
| full_scale | at least 0.97 and at most 1.03 |  | 1.003 | 1.001 | 1.007 | met | extracted array |
| unit_sigma | at most 1.5 | % | 0.8702 | 1.066 | 0.7298 | met | schematic |
| dnl_carry_3sigma | at least -0.5 and at most 0.5 | LSB | -0.1862 | -0.2287 | -0.1544 | met | extracted array |
| pd_current_vddd_off | at most 2 | uA |  |  | 0.004491 | met | extracted array |
| pd_total | at most 2 | uA |  |  | 0.1339 | met | extracted array |
| wake_overshoot | at most 1 | LSB | 0.002187 | 0.003733 | 0.1671 | met | extracted array |
| iref_pin | at most 1.3 | V | 1.096 | 1.171 | 1.021 | met | extracted array |
| lv_stress | at most 1.65 | V | 1.2 | 1.08 | 1.32 | met | extracted array |
| lv_stress_moving | at most 1.65 | V | 1.432 | 1.308 | 1.534 | met | extracted array |
| lv_stress_release | at most 1.65 | V | 1.432 | 1.308 | 1.534 | met | extracted array |
| lv_stress_active | at most 1.65 | V | 1.2 | 1.08 | 1.32 | met | extracted array |
| hbt_reverse | at most 1 | V | 0 | 0 | 0 | met | extracted array |
| base_skew | at most 30 | ps | 4.411 | 8.123 | 3.085 | met | extracted array |
| settle_target | at most 0.8 | ns | 0.4979 | 0.587 | 0.4225 | met (stretch) | extracted array |
| power_target | at most 2.9 | mW | 3.303 |  |  | missed (stretch) | extracted array |
| noise | at most 0.01 | LSB | 0.004302 | 0.003925 | 0.004616 | met (stretch) | extracted array |
| emitter_min_mismatch | at least 0.5 | V |  | 0.602 |  | met | extracted array |

The verdicts of that run were `SIGNOFF PASS` for both `signoff/dac_array.toml` and
`signoff/dac.toml`, with every locked row met at every corner. The wake bench releases PD
after a long power-down and after pulses of 3, 5, 10, 14 and 20 ns from operation, and
both wake rows take the worst of the six releases: 119.8 to 136.0 ns and at most 0.17 LSB
of overshoot. The long power-down alone takes 57.6 to 121.9 ns, and the longest wake-up
follows the 20 ns pulse at slow_cold, 85 C. The IREF pin sits at 0.98 to 1.17 V with VDDA
and the host's supply at opposite ends, against 1.375 V at ss, -40 C before the pass
device's well was moved to IREF. The lv stress rows read every terminal pair of every lv
device: 1.08 to 1.32 V at rest and at static codes, where the flip-flops' supply sets the
figure, and up to 1.534 V inside the flip-flops with the clock and codes moving, in
power-down and through the release of PD. The base skew is 3.1 to 8.1 ps against its 30
ps target, and base_skew now gates. The major-carry step settles in 0.42 to 0.59 ns, within
the 0.8 ns target, and the active power is 3.30 mW at tt, over the 2.9 mW target, because
the drivers' tails are sized for the transistor tone (see below and the failure record on
the drivers' edges). The error model agrees with the transistors within 0.0033 LSB over
the five seeds at tt and gives 51.6 dBc up to 60 MHz and at least 49.5 dBc up to 125 MHz
at every sample, within 0.25 dB of the 51.6 and 49.7 dBc of an ideal 6-bit converter for
the same tones, so the quantisation sets the spurs. The planted circuit faults failed their rows:
`tests/faults/msb_31_units.patch` (applied to the array netlist and the layout script,
with the GDS and the extracted netlist made again) failed function_tt with 1.00 LSB, and
`tests/faults/bias_on_output.patch` failed model_agree with 4.4 to 4.7 LSB. The planted
layout fault (`tests/faults/layout_base_swap.patch`, bit 0's base pins swapped, with the
GDS drawn again) failed lvs. `signoff/pending` lists only the blocks and macros that are
not built yet: the drawn bias, driver bank, latch bank and loads, dac6 drawn whole, and
dac8 with its array.

A run of the same commit before it, cde6b3e, failed `signoff/dac.toml`: the sfdr bench
gave no figure at two of its fifteen mismatch samples, because the flip-flops' slave came
up at a code other than 0 at the operating point (failure record). 71efed5 holds code 0
there. hdrm's code pattern carries a 1 nS node shunt, which its operating point needed at
tt, 85 C, 1.89 V while the extracted switches ran with self-heating on. Its lv stress
points run without the shunt, and its run with the clock and codes moving in power-down
needs reltol 1e-4 at tt, 85 C, 1.71 V. All three are described in the failure record.

The drawn array in `signoff run signoff/dac_array.toml` of the same run: DRC with no
violation, LVS matched, area 12,517 um2, and the major-carry step settled in 0.494, 0.585
and 0.423 ns at tt, slow_cold and fast_hot. `make gds` prints the matrix's gradient table
(linear gradients cancel exactly, and a 1 % bowl leaves 0.0039 LSB of INL against 0.042
LSB for the same sites filled row by row), no base line over a matched gate, a VSS drop
estimate of 0.001 mV between the unit and reference sources against a 0.5 mV target, and
the largest distance from any n+ active to a contacted substrate tie, 3.61 um against
20 um. `make extracted` prints the outputs' coupling to the emitter nodes and bias lines,
10.238 fF from OUTP and 10.237 fF from OUTN (doc/design.rst).

Outside CI, `make crossed` at commit 27d37e7 (func and hdrm at aa65ba7, whose only change
is their step limit) ran every testbench at 19 crossed corners, ss at 85 C among them, the
pin-level bench included, and wake at both temperature ends with IREF at -3 and +3 % at
each locked corner, and no figure missed its limit (`doc/corners.rst`). The longest
wake-up there is 138.7 ns, the largest overshoot 0.27 LSB, the longest settling 0.592 ns,
the largest base skew 12.8 ps and the largest lv stress 1.564 V, at ss, -40 C with VDDD at
1.32 V. A first run of it with the flip-flop's slave of clocked inverters read 1.659 V
there, over the 1.65 V limit, and the slave was changed. `make tone` at 27d37e7 played 128
codes of a 60.55 MHz tone through the transistors of the whole macro at each corner: the
transistors add -58.5 to -61.8 dBc to the quantisation, bin by bin, the warm-up error is
at most 0.0005 LSB, and the drivers' shared bias lines move by at most 10.7 mV
(`doc/tone.rst`), against -49.6 dBc, 0.058 LSB and 89 mV before. `make timing` at 27d37e7
found a setup time of at most 516 ps and a hold time of at most -75 ps for the MSB in the
whole macro (`doc/timing.rst`), each with D held steady on the other side of the edge. The
two do not hold together: a low on D5 valid only from the setup time before to the hold
time after the edge was not captured at any corner. D that changes at the falling edge of
CLK, as in every other testbench, is taken at every corner. `make spectrum` at 71efed5 (48.8 to 54.2 dBc from 1 to 124 MHz, `doc/spectrum.rst`)
and `make characterise` at 3d39bfc (`doc/characteristics.rst`) are described in the datasheet. `make yield` was not run again: its record (`doc/yield.rst`) is
from commit 5a3b061, before the drivers and the flip-flop changed, and lin's figures in
the table above, from the same 30 seeds, stay within 0.16 LSB of DNL and 0.13 LSB of INL.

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
| pin voltage in operation | 0.98 to 1.17 V with VDDA and the host supply at opposite ends, at both temperature ends of every corner (iref bench, CI run of 71efed5) |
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
| `make tone` | plays 128 codes of a 60.5 MHz tone through the whole macro and through the error model at each corner and writes `doc/tone.rst`, with the largest kick on the drivers' bias lines VBD and VCG, and `doc/tone_spectrum.png` |
| `make plots RUN=... RUN_NAME=...` | writes the datasheet's plots into `doc/` from the sign-off run in `RUN` and the `make spectrum` runs |

`.ci/run` installs the packaged tools (make, patch, rsync, gawk, numpy, pytest), checks that
the simulators, the layout tools, KLayout's Python module, the kit and `signoff` are
present, and calls `make test`. The plots of `make plots` and `make tone` need matplotlib
(`python3 -m pip install matplotlib`), which CI does not install, because no test imports
it.

### Run time

ngspice elapsed time of each run, from the rusage line of its log, as printed by
`benches/runtimes.py`, for both configurations and their planted faults, in the
clean-clone CI run of 71efed5 and in that of d8a6a19 before the bias, drivers and
flip-flop changed. In each, up to eight runs shared the eight cores, with nothing else
running on the machine. The whole `.ci/run` took 26.5 minutes of wall time for 71efed5 and
20 minutes for d8a6a19.

| runs of | bench | corner | runs, d8a6a19 | seconds, d8a6a19 | runs, 71efed5 | seconds, 71efed5 |
|---|---|---|---|---|---|---|
| dac | agree | tt | 5 | 84 | 5 | 95 |
| dac | func | fast_hot | 1 | 196 | 1 | 183 |
| dac | func | slow_cold | 1 | 192 | 1 | 202 |
| dac | func | tt | 1 | 197 | 1 | 212 |
| dac | hdrm | fast_hot -40 C 1.71 V | 1 | 158 | 1 | 223 |
| dac | hdrm | fast_hot -40 C 1.89 V | 1 | 160 | 1 | 220 |
| dac | hdrm | fast_hot 85 C 1.71 V | 1 | 140 | 1 | 203 |
| dac | hdrm | fast_hot 85 C 1.89 V | 1 | 146 | 1 | 195 |
| dac | hdrm | slow_cold -40 C 1.71 V | 3 | 490 | 3 | 513 |
| dac | hdrm | slow_cold -40 C 1.89 V | 1 | 144 | 1 | 207 |
| dac | hdrm | slow_cold 85 C 1.71 V | 1 | 141 | 1 | 202 |
| dac | hdrm | slow_cold 85 C 1.89 V | 1 | 144 | 1 | 199 |
| dac | hdrm | tt -40 C 1.71 V | 1 | 146 | 1 | 213 |
| dac | hdrm | tt -40 C 1.89 V | 1 | 161 | 1 | 228 |
| dac | hdrm | tt 85 C 1.71 V | 1 | 151 | 1 | 211 |
| dac | hdrm | tt 85 C 1.89 V | 1 | 152 | 1 | 205 |
| dac | iref | fast_hot -40 C |  |  | 1 | 9 |
| dac | iref | fast_hot 85 C |  |  | 1 | 7 |
| dac | iref | slow_cold -40 C |  |  | 1 | 9 |
| dac | iref | slow_cold 85 C |  |  | 1 | 10 |
| dac | iref | tt -40 C |  |  | 1 | 10 |
| dac | iref | tt 85 C |  |  | 1 | 10 |
| dac | lin | fast_hot | 30 | 559 | 30 | 515 |
| dac | lin | slow_cold | 30 | 529 | 30 | 624 |
| dac | lin | tt | 30 | 469 | 30 | 386 |
| dac | mismatch | fast_hot | 2 | 3 | 2 | 2 |
| dac | mismatch | slow_cold | 2 | 6 | 2 | 3 |
| dac | mismatch | tt | 2 | 3 | 2 | 2 |
| dac | noise | fast_hot | 1 | 2 | 1 | 5 |
| dac | noise | slow_cold | 1 | 6 | 1 | 7 |
| dac | noise | tt | 1 | 6 | 1 | 7 |
| dac | pdcur | fast_hot | 1 | 21 | 1 | 18 |
| dac | power | tt | 1 | 64 | 1 | 71 |
| dac | settle | fast_hot | 1 | 73 | 1 | 66 |
| dac | settle | slow_cold | 1 | 73 | 1 | 65 |
| dac | settle | tt | 1 | 74 | 1 | 63 |
| dac | sfdr | fast_hot | 5 | 216 | 5 | 220 |
| dac | sfdr | slow_cold | 5 | 219 | 5 | 211 |
| dac | sfdr | tt | 5 | 222 | 5 | 260 |
| dac | wake | fast_hot -40 C | 1 | 98 | 1 | 475 |
| dac | wake | fast_hot 85 C | 1 | 83 | 1 | 465 |
| dac | wake | slow_cold -40 C | 1 | 100 | 1 | 478 |
| dac | wake | slow_cold 85 C | 1 | 96 | 1 | 447 |
| dac | wake | tt -40 C | 1 | 100 | 1 | 488 |
| dac | wake | tt 85 C | 1 | 98 | 1 | 434 |
| dac faults/bias_on_output/run | agree | tt | 5 | 88 | 5 | 87 |
| dac faults/msb_31_units/run | func | tt | 1 | 218 | 1 | 221 |
| dac_array | settle | fast_hot | 1 | 43 | 1 | 47 |
| dac_array | settle | slow_cold | 1 | 55 | 1 | 40 |
| dac_array | settle | tt | 1 | 51 | 1 | 46 |
| total | | | 156 | 6374 | 162 | 9322 |

The 162 runs took 9,322 s, 155 CPU minutes of ngspice, against 6,374 s before. Most of the
increase is the wake bench, whose six runs now cross a long power-down and five short PD
pulses, 1,617 ns with the clock running, and took 2,787 s against 575 s. hdrm's runs read
every lv device's terminal pairs and go on 40 ns past the release of PD (2,819 s for 14
runs against 2,133 s), the pin-level bench adds six runs of about 10 s, and func and hdrm's
code pattern now take a 100 ps step limit (func took 130 s at ss, 85 C in a scratch run
with it, against 178 s with 200 ps and the slave before). The rows, corners, samples and
codes are all kept. Without the model's agree and sfdr runs and the faults' runs, the
macro takes 137 CPU minutes against an aim of 75, which is not met, and the whole run is
26.5 minutes against the aim of 30. On a machine four times slower per core this CI would
take about 106 minutes on eight cores, close to CI's 120-minute limit.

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
