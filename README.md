# skomer-dac

skomer-dac is a 6-bit, 250 MS/s binary-weighted current-steering DAC hard macro for IHP
SG13G2. It sets the envelope reference of the supply modulator of an RF power amplifier.
Between transmit bursts it sits in power-down, and it must return to a settled output
within 250 ns of the release of PD.

Sixty-three equal unit cells give 1.0 mA of full-scale current into two 400 ohm rppd loads
tied to VDDA, so each output swings 0.4 V. Each unit has an sg13_lv NMOS source, an
sg13_hv NMOS cascode and an npn13G2 differential switch, which keeps the drain of the
source still while the current is steered. Bit k drives 2^k units, so no decoder is
needed. The code is retimed by static flip-flops on VDDD and shifted to the switch levels
by current-mode drivers on VDDA.

```
             VDDD                              VDDA
              |                                 |
  D[5:0] --> dac_latch x6 --Q/QB--> dac_driver x6 --BP/BN[5:0]--+
  CLK  ----->   (VDDD)                (VBD tail)                 |
                                          ^                      v
  IREF ---> dac_bias --VBD---------------+          dac_array: 63 units + 36 dummies
  PD   --->  (VDDA)  --VBN, VCAS---------------------->   (lv source, hv cascode,
                                                            npn13G2 pair)
                                                                 |
                                          OUTP, OUTN <-- dac_load: 2 x 400 ohm rppd to VDDA
```

## Pins

| pin | domain | function |
|---|---|---|
| VDDA | 1.8 V (1.71 to 1.89 V) | bias, drivers, switches and output loads |
| VDDD | 1.2 V (1.08 to 1.32 V) | input flip-flops only |
| VSS | 0 V | common ground and substrate |
| CLK | VDDD CMOS | D is sampled on the rising edge |
| D[5:0] | VDDD CMOS | code, D5 is the MSB |
| PD | VDDA CMOS | high powers the macro down; works while VDDD is absent |
| IREF | analog input | 31.75 uA (within 3 %) sunk from the host's PMOS mirror, whose supply is at most 1.89 V, with at most 2 pF on the pin; open in power-down |
| OUTP, OUTN | analog outputs | across the loads, each loaded by 0.2 pF of next stage |

Code c sends c units into OUTN and 63 - c into OUTP, so v(OUTP) - v(OUTN) =
(2c - 63) x 6.35 mV and one LSB is 12.70 mV differential. Full scale follows IREF.
PD must be high while either supply ramps.

## Design

| block | file | contents |
|---|---|---|
| unit cell | `xschem/dac_unit.sch` | source M1 sg13_lv_nmos 3/1.5 um (4.5 um2, sigma(I)/I 1.5 %), cascode M2 sg13_hv_nmos 3/0.45 um at VCAS, npn13G2 pair QP and QN with joined emitters at node E |
| array | `spice/dac_array.spice` | 63 units, bit k as 2^k separate instances, and 36 dummy units with source gates and bases on VSS |
| bias | `xschem/dac_bias.sch` | IREF into two unit sources cascoded at VCAS (VBN), one unit source into an hv PMOS mirror that feeds the VCAS stack (hv diode over 0.30 V of rppd) and the VBD diode, PD switches |
| latch | `xschem/dac_latch.sch` | static master-slave flip-flop on VDDD, 34 sg13_lv devices, Q and QB from matched inverters |
| driver | `xschem/dac_driver.sch` | lv input pair under hv cascodes with gates at VDDA, RL to a node held by RC from VDDA, tail of mt cells of 5.3 uA from VBD |
| loads | `xschem/dac_load.sch` | two rppd of 400 ohm, w = 2 um |
| core, top | `spice/dac_core.spice`, `spice/dac6.spice` | bias, six drivers, array, loads and equalising gate loads; six latches and the core |

The unit current is IREF/2 (15.9 uA). The reference sources sit under their own cascodes
at VCAS, so their drains sit at the unit's source voltage (0.30 V) and full scale follows
IREF within about 1 %. The drivers put the base-high level 0.10 V under VDDA and swing the
bases by 0.30 V. Both drops are IT x rppd, with IT mirrored from IREF, so they follow the
resistor corner and the reference. The tails are 11, 14, 19, 28, 48 and 82 cells from
bit 0 up. The lower bits get more tail than their weight, because the base line does not
scale with the bit, and the split lines up the six base crossings. Power-down pulls VBN,
VCAS and VBD to VSS, opens IREF and stops every branch, so the bases rise to VDDA and no
current flows. No decoupling sits on VBN, VCAS or VBD, which keeps wake-up short.

## Results

RESULTS_TABLE

## Building and testing

The project needs the machine image's ngspice 45 (with the kit's OSDI models), xschem,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every
row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists from xschem and runs every bench once at the typical corner, printing its figures |
| `make test` | what CI runs: the unit tests, the open items, then `signoff run signoff/dac.toml` whole |

`.ci/run` installs the packaged tools (make, patch, rsync, numpy, pytest), checks that
the simulators, the kit and `signoff` are present, and calls `make test`.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: `dac_unit`, `dac_bias`, `dac_latch`, `dac_driver`, `dac_load` |
| `spice/` | levels above the leaves: `dac_array`, `dac_core`, `dac6` (top) |
| `benches/` | ngspice decks, one per bench, the shared bench frame, the stimulus writer and the post-processing script |
| `signoff/` | `dac.toml` with the locked limits `dac.limits.toml` and the open items `pending` |
| `tests/` | pytest tests of the project's own measurements and stimulus, and the planted fault |
| `doc/` | design review table and the record of design failures |
