.. written by benches/characterise.py from build/runs/ci_5a3b061/dac/spec (CI run of 5a3b061)
   and build/characterise/spec (signoff sim corners/datasheet.toml power pdcur, commit 5a3b061, 2026-12-21)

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
     - 0.06
     - 0.1565
     - LSB
     - lin
   * - INL, largest over the codes
     - 30 mismatch samples a corner
     -
     - 0.04757
     - 0.09319
     - LSB
     - lin
   * - Offset, midpoint of codes 0 and 63
     - 30 mismatch samples a corner
     - -0.2716
     - 0.009957
     - 0.3445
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
     - 0.7248
     - 0.8001
     - 0.8855
     - V
     - lin
   * - Output common mode
     - codes 0 and 63, no mismatch
     - 1.495
     - 1.601
     - 1.707
     - V
     - func
   * - Swing of each output
     - codes 0 and 63, no mismatch
     - 0.366
     - 0.3983
     - 0.4309
     - V
     - func
   * - Output resistance, each output
     - 50 uA test current, 5 mismatch samples a corner
     - 363.7
     - 402.1
     - 444.4
     - ohm
     - sfdr
   * - Clock to output, CLK rising to the midpoint of the output
     - full-scale steps 0 to 63 and back
     - 0.3966
     - 0.4702
     - 0.5977
     - ns
     - func
   * - Settling of the major carry to 0.5 LSB
     - 31 to 32 and back, from CLK rising
     -
     - 0.6605
     - 0.7901
     - ns
     - settle
   * - Glitch area at the major carry, absolute
     - 31 to 32 and back
     -
     - 4.832
     - 5.644
     - pV s
     - settle
   * - Glitch area at the major carry, net
     - 31 to 32 and back
     - -4.752
     - -4.159
     - -3.326
     - pV s
     - settle
   * - Glitch excursion at the major carry
     - beyond the two levels, 31 to 32 and back
     -
     - 24.85
     - 26.76
     - mV
     - settle
   * - Base skew between the bits
     - at the major carry
     -
     - 61.21
     - 67.64
     - ps
     - settle
   * - Wake-up to 0.5 LSB of full scale
     - from PD falling, -40 and 85 C
     -
     - 121
     - 132.1
     - ns
     - wake
   * - Overshoot after wake-up
     - -40 and 85 C
     -
     - 0.001535
     - 0.002149
     - LSB
     - wake
   * - Active power, both supplies
     - 250 MS/s, D toggling 0 and 63
     -
     - 3.899
     - 4.297
     - mW
     - power
   * - Active power from VDDA
     - 250 MS/s, D toggling 0 and 63
     -
     - 3.747
     - 4.096
     - mW
     - power
   * - Active power from VDDD
     - 250 MS/s, D toggling 0 and 63
     -
     - 0.1519
     - 0.2013
     - mW
     - power
   * - Power-down current, VDDA and VDDD
     - PD high, clock held high or low, codes 0 and 63
     -
     - 0.0102
     - 0.1263
     - uA
     - pdcur
   * - Power-down current from VDDA, VDDD absent
     - PD high
     -
     - 0.001534
     - 0.004065
     - uA
     - pdcur
   * - Host current into IREF in power-down
     - host mirror running
     -
     - 0.01793
     - 0.1172
     - nA
     - pdcur
   * - Output noise, 0 to 125 MHz, estimate from .noise
     - midscale
     -
     - 0.004308
     - 0.004622
     - LSB rms
     - noise
   * - SFDR up to 60 MHz, model
     - 5 mismatch samples a corner
     - 47.31
     - 51.55
     -
     - dBc
     - sfdr
   * - SFDR up to 125 MHz, model
     - 5 mismatch samples a corner
     - 44.36
     - 48.77
     -
     - dBc
     - sfdr
