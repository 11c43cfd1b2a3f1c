.. written by benches/characterise.py from build/runs/ci_33f062d/dac/spec (clean-clone CI run of 33f062d, make test, 2026-12-21)
   and build/characterise/spec (signoff sim corners/datasheet.toml power pdcur, commit a5da6f8, 2026-12-21)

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
     - 0.07142
     - 0.2078
     - LSB
     - lin
   * - INL, largest over the codes
     - 30 mismatch samples a corner
     -
     - 0.04852
     - 0.136
     - LSB
     - lin
   * - Offset, midpoint of codes 0 and 63
     - 30 mismatch samples a corner
     - -0.2403
     - 0.02025
     - 0.2357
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
     - 0.7268
     - 0.799
     - 0.8907
     - V
     - lin
   * - Output common mode
     - codes 0 and 63, no mismatch
     - 1.494
     - 1.601
     - 1.707
     - V
     - func
   * - Swing of each output
     - codes 0 and 63, no mismatch
     - 0.3659
     - 0.3984
     - 0.4312
     - V
     - func
   * - Output resistance, each output
     - 50 uA test current, 5 mismatch samples a corner
     - 359
     - 401.3
     - 442.3
     - ohm
     - sfdr
   * - Clock to output, CLK rising to the midpoint of the output
     - full-scale steps 0 to 63 and back
     - 0.4641
     - 0.5409
     - 0.6755
     - ns
     - func
   * - Settling of the major carry to 0.5 LSB
     - 31 to 32 and back, from CLK rising
     -
     - 0.8854
     - 1.025
     - ns
     - settle
   * - Glitch area at the major carry, absolute
     - 31 to 32 and back
     -
     - 7.025
     - 7.932
     - pV s
     - settle
   * - Glitch area at the major carry, net
     - 31 to 32 and back
     - -6.786
     - -6.027
     - -4.567
     - pV s
     - settle
   * - Glitch excursion at the major carry
     - beyond the two levels, 31 to 32 and back
     -
     - 22.59
     - 25.16
     - mV
     - settle
   * - Base skew between the bits
     - at the major carry
     -
     - 105
     - 113.7
     - ps
     - settle
   * - Wake-up to 0.5 LSB of full scale
     - from PD falling, -40 and 85 C
     -
     - 104.7
     - 117.3
     - ns
     - wake
   * - Overshoot after wake-up
     - -40 and 85 C
     -
     - 0.0009591
     - 0.006931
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
     - 0.1517
     - 0.2013
     - mW
     - power
   * - Power-down current, VDDA and VDDD
     - PD high, clock held high or low, codes 0 and 63
     -
     - 0.0105
     - 0.1267
     - uA
     - pdcur
   * - Power-down current from VDDA, VDDD absent
     - PD high
     -
     - 0.00182
     - 0.004488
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
     - 0.004293
     - 0.004608
     - LSB rms
     - noise
   * - SFDR up to 60 MHz, model
     - 5 mismatch samples a corner
     - 50.79
     - 51.55
     -
     - dBc
     - sfdr
   * - SFDR up to 125 MHz, model
     - 5 mismatch samples a corner
     - 47.8
     - 49.56
     -
     - dBc
     - sfdr
