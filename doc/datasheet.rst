Syltune tuned LNA
=================

Syltune is a tuned low-noise amplifier hard macro for SKY130 that serves the
receive path of a reader of one-port SAW resonator sensors between 285 and
345 MHz. It is an inductively degenerated cascode on nfet_01v8 with off-chip
gate, source and drain inductors. A 4-bit binary bank of switched MIM units
across the input device's gate and source sets the input resonance, and a
matching bank on the drain tank, driven by the same code, moves the output
resonance with it. You pick the code for each sensor with the production trim
procedure from a tester's gain sweep at four codes, and fuse it outside the
macro onto the static code pins. The macro holds no logic.

Block diagram
-------------

::

    off-chip          |                  syltune_lna                      | off-chip
                      |                                                   |
   EMF -50R- Lg ----- RFIN --CB--+-- GATE ------ M1 gate                  |
                      |          |                                        |
                      |       gsbank (GATE to SRC)   M1 drain - M2 - OUT -+- Ld - VDD
                      |          |                                  |     |
   gnd ------ Ls ---- SRC -------+------ M1 source               dbank    +- 2 pF load
                      |                                      (OUT to VSS) |
   VDD - Iref ------> IREF - bias: M3 mirror, feed resistor -> GATE       |
                      |            VCAS (decoupled) -> M2 gate            |
                      |  RL: OUT to VDD (core)                            |
                      |  CODE[3:0] -> gsbank and dbank                    |

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input after the off-chip Lg, DC-blocked on chip by CB
   * - SRC
     - inout
     - source of M1, to ground through the off-chip Ls
   * - OUT
     - output
     - cascode drain, to VDD through the off-chip Ld, and to the mixer input
       (2 pF, AC-coupled)
   * - IREF
     - input
     - 100 uA reference current into the pin, drawn from VDD
   * - CODE3..CODE0
     - input
     - trim code, binary, CODE3 the MSB, static at VSS or VDD; a higher code
       tunes lower
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate

Absolute maximum ratings
------------------------

The kit on this machine states no voltage rating for nfet_01v8, so no
absolute maximum input level is given here. The table gives the largest
voltage between any two terminals of a bank switch, M1 or M2 against the power
available from the 50 ohm source, from a transient at ff_n40C_1v98_rchigh with
the tone at each code's own gain peak (doc/records/device_voltages.txt, made by
``make devices`` at commit d234933 with Ls at 3.3 nH). Hold it against the foundry's rating for the 1.8 V nfet to
find the largest input that you may apply. Held to 1.98 V, the highest supply,
no input qualifies, because at VDD = 1.98 V the off switches already hold the
supply from gate to drain without a signal (finding G7 of doc/design_review.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Input
     - Largest device voltage, code 0
     - Largest device voltage, code 15
   * - none
     - 1.98 V
     - 1.98 V
   * - -40 dBm
     - 2.19 V (drain-bank switch, drain to source)
     - 1.98 V
   * - -30 dBm
     - 2.65 V (drain-bank switch, drain to source)
     - 2.18 V (M2, drain to source)
   * - -20 dBm
     - 3.72 V (drain-bank switch, drain to source)
     - 3.24 V (M2, drain to source)
   * - -10 dBm
     - 3.74 V (M2, drain to source)
     - 3.58 V (M2, drain to source)
   * - -5 dBm
     - 3.89 V (M2, drain to source)
     - 3.72 V (M2, drain to source)

The supply must stay within the operating range below.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Reference current into IREF
     - 100 uA, within 10%
     - from a source with at least 0.2 V of headroom below VDD
   * - Lg, Ls, Ld
     - 100 nH, 4.7 nH, 68 nH
     - Q of 40 at 315 MHz, Lg and Ld within 1%
   * - Load on OUT
     - 2 pF, AC-coupled
     - the following mixer's input
   * - Source
     - 50 ohm
     -
   * - Code pins
     - static at VSS or VDD
     - fused, through about 1 kohm

The reference current and the board's inductors were varied at three locked
corners (ss_085C_1v62_rchigh, ff_n40C_1v98_rchigh and ss_085C_1v62_rclow) in
the tolerance records of doc/crossings.rst, on the trim, sweep and stability
benches. One code tunes both tanks and follows the drain tank, so an error in
Ld moves the whole tuning range while an error in Lg leaves the input tank off
tune. With the reference within 10% and Lg and Ld within 1%, alone or in the
pairs that detune the tanks the same way, every row that those benches feed
held.

With 2% inductors every row of the specification still held, at worst S11 of
-11.78 dB, a noise figure of 1.53 dB and a peak error of 4.35 MHz, but two of
the project's tuning margins did not. The largest in-band step reached
9.83 MHz at ff_n40C_1v98_rchigh with Lg 2% low and Ld 2% high (9.7 MHz at
most), and code 15 peaked at 281.48 MHz at ss_085C_1v62_rclow with Ld 2% low
(281 MHz at most). With 5% inductors S11 reached -9.29 dB at 285 MHz
(ss_085C_1v62_rchigh, Lg 5% high, Ld 5% low, reference 10% low), and the trim
refused the part at ss_085C_1v62_rclow with Lg 5% low. Ls stayed at its value
in every record.

Electrical characteristics
--------------------------

Every figure below comes from one run of ``.ci/run`` (``signoff run`` on
both configurations) on a clean clone of commit 750032b on 2026-12-24, whose
configurations both ended in SIGNOFF PASS. Typical is tt_027C_1v80. Least and
most are taken over the five locked corners (tt_027C_1v80,
ss_085C_1v62_rclow, ss_n40C_1v62_rchigh, ss_085C_1v62_rchigh and
ff_n40C_1v98_rchigh) and, where a row names it, over 20 fixed-seed mismatch
samples of both banks at typical. The source column says what was simulated:
extracted means the core and both banks from their layout (capacitance only)
with the bias block and the routes between the cells from the schematic.
Trimmed figures are taken at the target frequency with the code that the trim
procedure picks for it at that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 14 19

   * - Parameter
     - Least
     - Typical
     - Most
     - Limit
     - Source
   * - Noise figure at 285, 315, 345 MHz (dB)
     - 0.76
     - 1.05, 1.02, 0.93
     - 1.44
     - at most 4.0
     - extracted, .noise
   * - S11 at 285, 315, 345 MHz (dB)
     - -32.0
     - -23.6, -18.1, -20.8
     - -13.6
     - at most -10
     - extracted
   * - Voltage gain, source EMF to loaded OUT, at 285, 315, 345 MHz (dB)
     - 26.8
     - 28.0, 28.4, 29.0
     - 29.9
     - at least 20
     - extracted
   * - Gain-peak error after trim at 285, 315, 345 MHz (MHz)
     - 0.60
     - 0.95, 2.97, 2.46
     - 2.97
     - at most 8
     - extracted
   * - Gain-peak error after trim, 20 mismatch samples (MHz)
     - 0.86
     -
     - 3.09
     - at most 8
     - extracted
   * - Gain peak of code 0 (MHz)
     - 353.8
     - 356.1
     - 359.5
     - at least 349
     - extracted
   * - Gain peak of code 15 (MHz)
     - 261.6
     - 270.1
     - 279.3
     - at most 281
     - extracted
   * - Largest in-band step between codes (MHz)
     - 7.94
     - 8.58
     - 9.52
     - at most 9.7
     - extracted
   * - Peak frequency monotonic in code (corners and mismatch)
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - Least Rollett K, 10 MHz to 3 GHz, all codes
     - 11.13
     - 11.28
     - 14.44
     - above 1
     - extracted
   * - Largest abs(Delta), 10 MHz to 3 GHz, all codes
     - 0.966
     - 0.970
     - 0.975
     - at most 1
     - extracted
   * - Supply power at typical, reference included (mW)
     -
     - 5.90
     -
     - at most 8
     - extracted
   * - Supply current settled 20 us after a supply ramp (error, %)
     - 0.0008
     - 0.021
     - 0.20
     - at most 1
     - extracted
   * - Transient gain of a 315 MHz tone (dB)
     - 27.3
     - 28.4
     - 29.5
     - at least 20
     - extracted
   * - IIP3 at 315 MHz, typical (dBm)
     -
     - -5.1
     -
     - at least -15 (stretch)
     - extracted
   * - Model peak gain against the transistors, all codes (dB)
     - 0.056
     - 0.065
     - 0.170
     - at most 1
     - model and extracted
   * - Model peak frequency against the transistors (MHz)
     - 0.90
     - 0.91
     - 1.03
     - at most 2
     - model and extracted
   * - Model noise figure against the transistors (dB)
     - 0.035
     - 0.040
     - 0.071
     - at most 0.2
     - model and extracted
   * - Model supply power at typical (mW)
     -
     - 5.88
     -
     - at most 8
     - model

The noise figures leave out M1's gate resistance, because nfet_01v8 is modelled
without it and the extraction is capacitance only. The drawn M1 has about
5.2 ohm, which adds 0.044 to F-1 at 285 MHz with code 15 at
ss_085C_1v62_rclow (NF 1.32 to 1.46 dB there, in a run with Ls at 3.3 nH).
At typical the noise figure at 315 MHz is 1.02 dB, against a stretch goal of
at most 3.0 dB.

Trim procedure
--------------

The code is fused once per sensor, from a gain sweep on the tester at 27 C and
1.80 V:

1. Sweep the gain from the source to OUT at codes 0, 5, 10 and 15, from 250 to
   380 MHz in steps of 0.5 MHz or finer.
2. Write the sweep as a CSV file with the columns ``code``, ``freq_mhz`` and
   ``gain_db``, one row a point.
3. Run ``syltune-trim SWEEP.csv --target F``, where F is the sensor's resonance
   in MHz. It finds each code's gain peak, fits 1/f^2 of the peak as a
   straight line in code, and prints the code whose predicted peak lies
   nearest F.
4. Fuse that code onto CODE3..CODE0.

The procedure refuses, with a message that names the fault, a sweep with fewer
than three codes or without codes 0 and 15, a peak at the edge of the window,
peaks that do not fall with code, a peak more than 1 MHz from the fitted line,
and a target beyond the reach of the codes. A refused part is not trimmed.

The procedure was run on the Verilog-A model for every MHz from 285 to
345 MHz at the four corners then locked, with Ls at 3.3 nH
(doc/records/trim.rst, ``make records-trim``, commit d234933):
no target missed 8 MHz, the largest peak error was 5.49 MHz at
ff_n40C_1v98_rchigh and the median 1.29 to 1.81 MHz. On 200 process points
drawn from the kit's statistics (doc/records/spread.rst,
``make records-spread``) no sample missed, and the largest error was
5.96 MHz. These figures include the model's own offset of about 1 MHz from the
transistors.

At the tester point of fast process with passives low (27 C, 1.80 V), the
procedure refuses the part: code 0's peak lies 1.01 MHz off the fitted line,
against the 1 MHz that it allows (doc/crossings.rst). The two tanks bend the
line most where the capacitance corner brings them closest together.

Layout
------

The core and both banks are drawn by layout/syltune.tcl from the kit's Magic
device generators. The bias block and the routes between the cells are not
drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 38

   * - Cell
     - Size
     - Area
     - Contents
   * - syltune_core
     - 131.0 x 200.4 um
     - 26,260 um2
     - M1 and M2 with dummy fingers and gates contacted at both ends, CB as 20
       MIM units, RL, VCAS decoupling
   * - syltune_gsbank
     - 184.4 x 68.0 um
     - 12,536 um2
     - 15 switched units in a ring of dummy units, each bit spread about the
       centre, fixed MIM, hold and gate-feed resistors
   * - syltune_dbank
     - 178.4 x 73.0 um
     - 13,020 um2
     - built like the gate-source bank

.. image:: layout_syltune_core.png
.. image:: layout_syltune_gsbank.png
.. image:: layout_syltune_dbank.png

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make curves``) from the
runs that doc/curves.txt names, on the extracted core and banks at
tt_027C_1v80 unless stated.

.. image:: gain_codes.png
.. image:: nf_s11.png
.. image:: stability_k.png
.. image:: peak_code.png

Checks with nothing to judge
----------------------------

The macro has no logic, because the code is fused outside it onto static pins.
The sign-off's logic, Liberty, timing-arc and flow checks therefore have
nothing to judge and report N/A, and the project has no logic bench, reset
test or OpenROAD run.
