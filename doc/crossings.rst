Corner crossings
================

The locked corners pair each process extreme with the temperature, supply and
passives that make one group of rows worst. The crossings below pair them the
other way, and are run once outside CI by ``make crossings`` with
corners/crossings.toml, which adds the four corners to signoff/syltune.toml.
The figures come from one run at commit d643201 on 2026-12-24 (5 min 5 s on
8 cores), on the extracted core and banks, with the sweep, trim, stability and
power benches. Every row that those benches feed was met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 16

   * - row
     - ff_085C_1v62_rclow
     - ss_n40C_1v98_rchigh
     - ff_n40C_1v62_rclow
     - ss_085C_1v98_rchigh
     - limit
   * - nf_285 (dB)
     - 1.29
     - 0.87
     - 0.80
     - 1.39
     - at most 4.0
   * - nf_315 (dB)
     - 1.19
     - 0.77
     - 0.75
     - 1.21
     - at most 4.0
   * - nf_345 (dB)
     - 1.15
     - 0.76
     - 0.73
     - 1.18
     - at most 4.0
   * - s11_285 (dB)
     - -12.4
     - -12.6
     - -16.9
     - -10.7
     - at most -10
   * - s11_315 (dB)
     - -13.8
     - -15.8
     - -20.2
     - -13.3
     - at most -10
   * - s11_345 (dB)
     - -15.2
     - -12.8
     - -23.8
     - -11.3
     - at most -10
   * - gain_285 (dB)
     - 27.1
     - 30.3
     - 28.4
     - 29.5
     - at least 20
   * - gain_315 (dB)
     - 27.7
     - 30.9
     - 28.9
     - 30.2
     - at least 20
   * - gain_345 (dB)
     - 28.3
     - 31.2
     - 29.4
     - 30.6
     - at least 20
   * - peak_285 (MHz)
     - 0.06
     - 3.01
     - 0.41
     - 2.74
     - at most 8
   * - peak_315 (MHz)
     - 2.98
     - 2.65
     - 2.43
     - 3.02
     - at most 8
   * - peak_345 (MHz)
     - 3.93
     - 3.17
     - 3.17
     - 2.74
     - at most 8
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - stability (least K)
     - 7.77
     - 10.8
     - 8.46
     - 11.5
     - above 1
   * - power (mW)
     - 5.68
     - 6.32
     - 5.71
     - 6.29
     - at most 8 (typical only)
   * - input_step
     - 0.85
     - 0.86
     - 0.85
     - 0.86
     - at least 0.5
   * - reach_code0 (MHz)
     - 356.6
     - 350.9
     - 357.4
     - 351.4
     - at least 349
   * - reach_code15 (MHz)
     - 278.1
     - 261.2
     - 278.4
     - 261.4
     - at most 281
   * - inband_step (MHz)
     - 7.76
     - 9.05
     - 7.82
     - 9.10
     - at most 9.7
   * - power_settled (%)
     - 0.0001
     - 0.022
     - 0.0001
     - 0.031
     - at most 1
   * - power_startup (%)
     - 0.001
     - 0.14
     - 0.001
     - 0.18
     - at most 1

The slow and hot crossing at high supply with passives high holds the worst
input match, -10.7 dB at 285 MHz, because high resistance and capacitance with
slow devices leave the least gm against the largest loop capacitance. That is
0.7 dB inside the limit, against 2.0 dB at the worst locked corner. No row
missed, so no row of the project's own was added for the crossings.
