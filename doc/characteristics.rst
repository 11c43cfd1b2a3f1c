.. written by benches/characterise.py from /work/ci-clone/build/signoff/dac/spec (CI run of 71efed5)
   and build/characterise/spec (signoff sim corners/datasheet.toml power pdcur, commit 3d39bfc, 2026-12-21)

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
