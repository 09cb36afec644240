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
macro onto the static code pins. A receive-enable pin, RXEN, blanks the
amplifier while the reader transmits and brings it back within nanoseconds for
the sensor's ring-down. The macro holds no clocked logic.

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
                      |                                     (OUT to VSSD) |
   VDD - Iref ------> IREF - bias: M3 mirror, feed resistor -> GATE       |
                      |            VCAS divider (decoupled)               |
                      |  blank: VCAS -> switch -> VCAS2 -> M2 gate        |
                      |         14 pF switched from GATE to VSS, VHOLD    |
   controller ------> RXEN -> blank (VDD receive, VSS blank)              |
                      |  RL: OUT to VDD (core)                            |
                      |  CODE[3:0] -> gsbank and dbank                    |
                      |  VDD decoupled to VSSD (11 pF)                    |
   gnd -- bond wire - VSS (core, bias, gsbank, substrate)                 |
   gnd -- bond wire - VSSD (dbank: switch sources, p-wells, fixed MIM)    |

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
       tunes lower. The drain bank's switch gates sit on these pins, so drive
       them through about 1 kohm or less.
   * - RXEN
     - input
     - receive enable from the reader's controller: VDD to receive, VSS to
       blank while the reader transmits
   * - VDD
     - supply
     - 1.62 to 1.98 V, decoupled to VSSD on chip by 11 pF
   * - VSS
     - ground
     - ground of the core, the bias block and the gate-source bank, and the
       substrate. Bond it on a wire of its own to the board's ground.
   * - VSSD
     - ground
     - ground of the drain bank (its switch sources, isolated p-wells, fixed
       MIM and the VDD decoupling), which returns the drain tank's current.
       Bond it on a wire of its own to the board's ground, apart from VSS.

The two grounds meet only on the board. With 1 nH and 0.1 ohm of bond wire in
series with each of VDD, VSS and VSSD, the amplifier stays unconditionally
stable from 10 MHz to 3 GHz at every code (the package rows under Electrical
characteristics). Do not join VSS and VSSD on one wire or on chip. With the
drain bank's ground on VSS behind 1 nH, K fell to -0.23 at 2.2 GHz at
ff_n40C_1v98_rchigh (finding N1 of doc/design_review.rst).

Modes
-----

RXEN selects the mode. In receive (RXEN at VDD) the amplifier is the one that
the characteristics below describe. In blank (RXEN at VSS) the reader's own
burst reaches RFIN through its transmit-receive switch. A 14 pF switched MIM
then ties GATE to VSS, which detunes the input without moving the gate's DC,
and M2's gate (VCAS2) is cut from VCAS and pulled to VSS, so the drain current
stops. The replica cascode in the bias block keeps VCAS, so the mirror and the
gate stay where they were, and when RXEN rises M2's gate takes its charge from
VCAS's decoupling. The gain is back within 1 dB of its settled value in about
10 to 16 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Mode
     - Condition
     - Row
   * - receive
     - -30 dBm at each picked code's target
     - receive_rating, receive_forward
   * - blank
     - 0 dBm at each picked code's target, RXEN at VSS
     - blank_rating, blank_forward
   * - blank, supply
     - reference current still drawn, typical
     - blank_power
   * - blank to receive
     - a 0 dBm burst ends, RXEN rises 20 ns later, a -50 dBm tone at the
       315 MHz code's target throughout
     - recovery, model_recovery

A sensor's ring-down decays with a time constant of about 1 us (a loaded Q of
1,000 at 315 MHz), so each 0.1 us of recovery costs about 0.9 dB of the first
echo. Raise RXEN once the burst has ended at RFIN. The rows' figures are in the
results table under Electrical characteristics.

Absolute maximum ratings
------------------------

Every nfet is held to one rating: at most 2.0 V peak from gate to source, gate
to drain and drain to source, and no source or drain junction forward-biased
by more than 0.3 V. The SkyWater SKY130 PDK documentation (Device details,
1.8V NMOS FET) gives the range in which the nfet_01v8 models are valid as VDS
and VGS from 0 to 1.95 V and VBS from +0.3 to -1.95 V, and the kit on this
machine states no other rating. Because an on switch's gate already holds the
supply without a signal, the rating is the highest supply, 1.98 V, plus 1%.
Reverse junction bias and the bodies of the MIM capacitors and poly resistors
are not held to it, because no document on this machine rates them. OUT swings
about VDD by design, so M2's drain and RL's end sit above the supply. M2's
drain-source voltage is rated, while its drain junction's reverse bias and the
resistor's body are not.

In receive the rating holds with a -30 dBm tone at the code that the trim
procedure picks for each target, and in blank with a 0 dBm tone the same way,
at every locked corner (the rows receive_rating, receive_forward, blank_rating
and blank_forward under Electrical characteristics). The off bank units rest
at VHOLD, 0.66 of VDD, and VCAS rises with the supply, which keeps the off
switches and M2 within the rating while OUT swings above the supply. In blank
M2 is cut and holds the supply from drain to source, so the burst must not
pull M1's drain below VSS: the blank unit returns the burst's current to VSS
rather than through Ls.

The largest safe input in receive is the highest power available from the
50 ohm source at which every device keeps the rating, with the tone at the
code's own gain peak. ``make devices`` finds it on the transistors for the end
codes and the codes that the trim procedure picks, climbing from -60 dBm to the
first level that breaks the rating and then to 1 dB
(doc/records/device_voltages.txt).

The record was made at commit bb39d00 (about 32 minutes a corner on three
cores).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Code
     - tt_027C_1v80
     - ff_n40C_1v98_rchigh
     - First broken by
   * - 0
     - -28 dBm
     - -30 dBm
     - M2 (tt), off drain-bank switch (ff), drain to source
   * - picked for 345 MHz
     - -28 dBm (code 1)
     - -30 dBm (code 1)
     - M2, drain to source
   * - picked for 315 MHz
     - -27 dBm (code 5)
     - -29 dBm (code 4)
     - M2, drain to source
   * - picked for 285 MHz
     - -27 dBm (code 11)
     - -28 dBm (code 9)
     - M2, drain to source
   * - 15
     - -26 dBm
     - -28 dBm
     - M2, drain to source

Keep the available input at or below -30 dBm in receive, and at or below
0 dBm in blank. Above that, OUT's swing takes M2's drain-source voltage past
the rating first.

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
   * - RXEN
     - VSS or VDD, edges of a few ns
     - VSS while the reader transmits, VDD 20 ns or more after the burst ends

The reference current and the board's inductors were varied at three locked
corners (ss_085C_1v62_rchigh, ff_n40C_1v98_rchigh and ss_085C_1v62_rclow) in
the tolerance records of doc/crossings.rst, on the trim, sweep and stability
benches. One code tunes both tanks and follows the drain tank, so an error in
Ld moves the whole tuning range while an error in Lg leaves the input tank off
tune. In the record made at commit bb39d00, with the reference within 10% and
Lg and Ld each within 1%, alone or in the pairs that detune the tanks the same
way, every row that those benches feed held. The largest in-band step was
9.65 MHz (ff_n40C_1v98_rchigh, Lg 1% low, Ld 1% high, reference 10% low).

With 2% inductors every row of the specification still held, at worst S11 of
-10.42 dB, a noise figure of 1.68 dB and a peak error of 6.35 MHz, but two of
the project's tuning margins did not. The largest in-band step reached
9.74 MHz at ff_n40C_1v98_rchigh with Lg 2% low and Ld 2% high, and code 0
peaked at 348.71 MHz at ss_085C_1v62_rchigh with Ld 2% high (349 MHz at
least). With 5% inductors S11 reached -9.12 dB at 315 MHz
(ss_085C_1v62_rchigh, Lg 5% high, Ld 5% low, reference 10% low), and with Ld
5% high the trim refused 4.5% and 23% of the noisy draws at
ss_085C_1v62_rchigh and ff_n40C_1v98_rchigh. Among the extremes that no
locked corner holds, code 0 peaked at 348.78 MHz at ff_085C_1v62_rchigh. Ls
stayed at its value in every record.

Board network
-------------

Every bench uses board/syltune_board.spice. The inductors are the E12 values
of the operating conditions, each an ideal inductor in series with
R = 2 pi 315 MHz L / 40, so their Q is 40 at 315 MHz. The source is an EMF
behind a noiseless 50 ohm resistor, and the noise figure adds the source's
noise back at 290 K. The load is 2 pF on OUT. IREF is a 100 uA source hung
from VDD, so the supply power includes it. Like a real reference it fades as
its headroom (VDD less IREF) falls below about 0.2 V, so the power bench starts
every node from zero on a supply ramp. The code pins are fused, so they are
static at VSS or VDD, through 1 kohm, and come up with the supply. RXEN is
driven like a controller's output, through 1 kohm with a 2 ns edge, and
follows the supply; a bench sets the time at which it rises (rxen_rise), and
receives throughout unless it sets one. The benches
take Lg, Ld and the reference current at their values unless a run sets the
factors lg_tol, ld_tol or iref_tol (``signoff sim ... --at ld_tol=0.98``), as
the tolerance records do.

Electrical characteristics
--------------------------

Every row simulates the core, both banks, the bias block and the
receive-enable cell extracted from their layout (capacitance only), under the
routed top netlist, whose capacitors come from the whole macro's extraction
(spice/syltune_lna_routed.spice). Least and most are taken over the five
locked corners (tt_027C_1v80, ss_085C_1v62_rclow, ss_n40C_1v62_rchigh,
ss_085C_1v62_rchigh and ff_n40C_1v98_rchigh) and, where a row names it, over 20
fixed-seed mismatch samples of both banks at typical. Trimmed figures are taken
at the target frequency with the code that the trim procedure picks for it at
that corner. The model rows compare the Verilog-A model with the extracted
transistors on the same board (see Model). The package rows run the stability
bench with a bond wire of 1 nH and 0.1 ohm in series with each of VDD, VSS and
VSSD, and the board's own stability rows run without them. The rows from
input_step down are the project's own (signoff/syltune.toml), and the others
are the locked rows of signoff/syltune.limits.toml.

.. begin electrical

.. Generated by make results (scripts/results.py) from build/signoff; do not edit.

The figures come from the sign-off reports in build/signoff of commit 7763230 (the HEAD of the tree
that ran, since the reports name no commit). Typical is tt_027C_1v80. The configuration syltune
ended in SIGNOFF PASS on 2026-12-25 (the report's file time). It met 45 of 45 rows and 2 of 2
stretch rows, and caught 6 of 6 planted faults. The configuration syltune_core ended in SIGNOFF PASS
on 2026-12-25 (the report's file time). It met 8 of 8 rows, and caught 1 of 1 planted faults. The
configuration syltune_lna ended in SIGNOFF PASS on 2026-12-25 (the report's file time). It met 2 of
2 rows.

.. list-table::
   :header-rows: 1
   :widths: 14 34 6 10 8 8 8 14 8

   * - Row
     - Parameter
     - Unit
     - Limit
     - Least
     - Typical
     - Most
     - Worst at
     - Status
   * - nf_285
     - noise figure at 285 MHz, from .noise, at the code picked for 285 MHz
     - dB
     - at most 4
     - 0.8593
     - 1.172
     - 1.459
     - ss_085C_1v62_rchigh
     - met
   * - nf_315
     - noise figure at 315 MHz, from .noise, at the code picked for 315 MHz
     - dB
     - at most 4
     - 0.8181
     - 1.106
     - 1.381
     - ss_085C_1v62_rclow
     - met
   * - nf_345
     - noise figure at 345 MHz, from .noise, at the code picked for 345 MHz
     - dB
     - at most 4
     - 0.8152
     - 1.091
     - 1.361
     - ss_085C_1v62_rclow
     - met
   * - s11_285
     - input reflection at 285 MHz, 50 ohm, at the code picked for 285 MHz
     - dB
     - at most -10
     - -24.11
     - -19.26
     - -16
     - ss_085C_1v62_rchigh
     - met
   * - s11_315
     - input reflection at 315 MHz, 50 ohm, at the code picked for 315 MHz
     - dB
     - at most -10
     - -26.03
     - -23.02
     - -17.02
     - ss_085C_1v62_rchigh
     - met
   * - s11_345
     - input reflection at 345 MHz, 50 ohm, at the code picked for 345 MHz
     - dB
     - at most -10
     - -22.8
     - -22.51
     - -13.7
     - ss_085C_1v62_rchigh
     - met
   * - gain_285
     - voltage gain from source EMF to the loaded output at 285 MHz, at the code picked for 285 MHz
     - dB
     - at least 20
     - 27.27
     - 28.5
     - 30.36
     - ss_085C_1v62_rclow
     - met
   * - gain_315
     - voltage gain from source EMF to the loaded output at 315 MHz, at the code picked for 315 MHz
     - dB
     - at least 20
     - 28.07
     - 29.23
     - 30.94
     - ss_085C_1v62_rclow
     - met
   * - gain_345
     - voltage gain from source EMF to the loaded output at 345 MHz, at the code picked for 345 MHz
     - dB
     - at least 20
     - 28.98
     - 29.99
     - 31.5
     - ss_085C_1v62_rclow
     - met
   * - peak_285
     - distance of the gain peak from 285 MHz at the picked code
     - MHz
     - at most 8
     - 0.573
     - 2.379
     - 2.379
     - tt_027C_1v80
     - met
   * - peak_315
     - distance of the gain peak from 315 MHz at the picked code
     - MHz
     - at most 8
     - 0.074
     - 0.429
     - 2.03
     - ff_n40C_1v98_rchigh
     - met
   * - peak_345
     - distance of the gain peak from 345 MHz at the picked code
     - MHz
     - at most 8
     - 1.404
     - 1.758
     - 6.31
     - ff_n40C_1v98_rchigh
     - met
   * - monotonic
     - 1 when the gain-peak frequency falls at every step of the code from 0 to 15
     -
     - at least 1
     - 1
     - 1
     - 1
     - tt_027C_1v80
     - met
   * - monotonic_mismatch
     - the same, in every sample of a fixed-seed mismatch run of both banks
     -
     - at least 1
     - 1
     -
     - 1
     - 20 samples
     - met
   * - stability
     - least Rollett K from 10 MHz to 3 GHz over all 16 codes, 50 ohm ports
     -
     - at least 1
     - 3.828
     - 5.386
     - 6.376
     - ss_n40C_1v62_rchigh
     - met
   * - power
     - supply power with the reference current drawn from the same supply, from a transient
     - mW
     - at most 8
     -
     - 5.842
     -
     - tt_027C_1v80 only
     - met
   * - model
     - largest difference of peak gain between the Verilog-A model and the transistors over all 16 codes
     - dB
     - at most 1
     - 0.1323
     - 0.1461
     - 0.1861
     - ff_n40C_1v98_rchigh
     - met
   * - function
     - transient gain of a 315 MHz tone from a 50 ohm source, with the code picked for 315 MHz
     - dB
     - at least 20
     - 28.07
     - 29.23
     - 30.94
     - ss_085C_1v62_rclow
     - met
   * - function_ringdown
     - transient gain on a SAW sensor's 315 MHz ring-down, with the code picked for 315 MHz
     - dB
     - at least 20
     -
     - 29.25
     -
     - tt_027C_1v80 only
     - met
   * - nf_315_stretch
     - noise figure at 315 MHz at typical
     - dB
     - at most 3 (stretch)
     -
     - 1.106
     -
     - tt_027C_1v80 only
     - met
   * - iip3_stretch
     - two-tone input third-order intercept at 315 MHz
     - dBm
     - at least -15 (stretch)
     -
     - -5.091
     -
     - tt_027C_1v80 only
     - met
   * - input_step
     - least step of the input resonance (S11 minimum) between adjacent codes, over the step that a straight line of 1/f^2 in code gives there
     -
     - at least 0.5
     - 0.8677
     - 0.8756
     - 0.8894
     - ss_085C_1v62_rclow
     - met
   * - input_step_mismatch
     - the same, in every sample of the fixed-seed mismatch run of both banks
     -
     - at least 0.5
     - 0.873
     -
     - 0.8776
     - 20 samples
     - met
   * - reach_code0
     - gain peak of code 0, which leaves half a step beyond 345 MHz for the trim
     - MHz
     - at least 349
     - 349.4
     - 351.9
     - 354.3
     - ss_n40C_1v62_rchigh
     - met
   * - reach_code15
     - gain peak of code 15, which leaves half a step beyond 285 MHz for the trim
     - MHz
     - at most 281
     - 259.2
     - 267.6
     - 276.6
     - ss_085C_1v62_rclow
     - met
   * - inband_step
     - largest gain-peak step between adjacent codes inside 285 to 345 MHz; half of it, the picker's fit and the peak search stay under 8 MHz
     - MHz
     - at most 9.7
     - 7.502
     - 8.641
     - 9.569
     - ff_n40C_1v98_rchigh
     - met
   * - power_settled
     - change of the supply current between the power bench's last two readings, 5 us apart; the first is ten time constants of the feed resistor into CB and the gate after the supply ramp
     - %
     - at most 1
     - 0.000006328
     - 0.0004927
     - 0.01028
     - ff_n40C_1v98_rchigh
     - met
   * - power_startup
     - supply current 20 us after the supply ramp starts, from all nodes at zero without uic, against its settled value
     - %
     - at most 1
     - 0.0001338
     - 0.005309
     - 0.07089
     - ff_n40C_1v98_rchigh
     - met
   * - stability_delta
     - largest \|Delta\| = \|S11 S22 - S12 S21\| from 10 MHz to 3 GHz over all 16 codes, 50 ohm ports; with K above 1 it makes the amplifier unconditionally stable
     -
     - at most 1
     - 0.9737
     - 0.9785
     - 0.9818
     - ss_085C_1v62_rchigh
     - met
   * - package_k
     - least Rollett K from 10 MHz to 3 GHz over all 16 codes, with 1 nH and 0.1 ohm of bond wire in series with VDD, VSS and VSSD
     -
     - at least 1
     - 1.524
     - 1.983
     - 2.472
     - ff_n40C_1v98_rchigh
     - met
   * - package_delta
     - largest \|Delta\| from 10 MHz to 3 GHz over all 16 codes, with the same bond wires
     -
     - at most 1
     - 0.9598
     - 0.9681
     - 0.9757
     - ff_n40C_1v98_rchigh
     - met
   * - trim_refused
     - share of the trim procedure's refusals over 200 fixed-seed draws of 0.05 dB RMS tester noise on the gain sweep, for 285, 315 and 345 MHz together
     - %
     - at most 1
     - 0
     - 0
     - 0
     - tt_027C_1v80
     - met
   * - peak_285_mismatch
     - distance of the gain peak from 285 MHz at the picked code, in every sample of the fixed-seed mismatch run
     - MHz
     - at most 8
     - 1.71
     -
     - 2.406
     - 20 samples
     - met
   * - peak_315_mismatch
     - the same at 315 MHz
     - MHz
     - at most 8
     - 0.251
     -
     - 0.559
     - 20 samples
     - met
   * - peak_345_mismatch
     - the same at 345 MHz
     - MHz
     - at most 8
     - 1.557
     -
     - 1.875
     - 20 samples
     - met
   * - model_power
     - supply power that the Verilog-A model draws on the board at code 7, 28 to 30 us after a supply ramp from zero, as the power bench reads it
     - mW
     - at most 8
     -
     - 5.848
     -
     - tt_027C_1v80 only
     - met
   * - model_peak_freq
     - largest difference of gain-peak frequency between the Verilog-A model and the transistors over all 16 codes, which the trim records on the model carry as an offset
     - MHz
     - at most 2
     - 1.411
     - 1.534
     - 1.695
     - ss_085C_1v62_rclow
     - met
   * - model_nf
     - largest difference of noise figure between the model and the transistors over all 16 codes, each at its own gain peak
     - dB
     - at most 0.2
     - 0.0074
     - 0.0214
     - 0.0621
     - ss_085C_1v62_rchigh
     - met
   * - model_supply
     - largest difference of supply current between the model and the transistors over a DC sweep of the supply from 0 to 1.98 V at code 7, as a share of the transistors' current at the corner's supply
     - %
     - at most 10
     - 2.418
     - 5.463
     - 6.625
     - ss_n40C_1v62_rchigh
     - met
   * - model_iip3
     - difference of IIP3 between the model and the transistors at the code picked for 315 MHz, from the iip3 bench's two tones and rule
     - dB
     - at most 1.5
     -
     - 0.389
     -
     - tt_027C_1v80 only
     - met
   * - model_recovery
     - difference of recovery time from blank between the model and the transistors at the code picked for 315 MHz: a 0 dBm burst in blank, RXEN rising 20 ns after it ends, a -50 dBm tone throughout, time until the gain stays within 1 dB of its settled value
     - us
     - at most 0.1
     -
     - 0.0032
     -
     - tt_027C_1v80 only
     - met
   * - receive_rating
     - largest gate-source, gate-drain or drain-source voltage of any MOS device in receive, under a -30 dBm tone at 285, 315 and 345 MHz, each at the code picked for it, from the operating point
     - V
     - at most 2
     - 1.727
     - 1.816
     - 1.988
     - ff_n40C_1v98_rchigh
     - met
   * - receive_forward
     - largest forward bias of any MOS source or drain junction in receive, under the same tones
     - V
     - at most 0.3
     - 0.0376
     - 0.0402
     - 0.0424
     - ss_085C_1v62_rclow
     - met
   * - blank_rating
     - largest gate-source, gate-drain or drain-source voltage of any MOS device in blank (RXEN at VSS), under a 0 dBm tone at 285, 315 and 345 MHz, each at the code picked for it
     - V
     - at most 2
     - 1.633
     - 1.813
     - 1.988
     - ff_n40C_1v98_rchigh
     - met
   * - blank_forward
     - largest forward bias of any MOS source or drain junction in blank, under the same tones
     - V
     - at most 0.3
     - 0.014
     - 0.0224
     - 0.0317
     - ss_085C_1v62_rclow
     - met
   * - recovery
     - time from RXEN's rise until the gain of a -50 dBm tone at 315 MHz, at the code picked for it, stays within 1 dB of its settled value; a 0 dBm burst in blank ends 20 ns before the rise
     - us
     - at most 0.3
     - 0.00635
     - 0.01587
     - 0.01587
     - tt_027C_1v80
     - met
   * - blank_power
     - supply power in blank under the 0 dBm burst, with the reference current drawn from the same supply, over whole periods from 0.1 us to the burst's end
     - mW
     - at most 1
     -
     - 0.2665
     -
     - tt_027C_1v80 only
     - met

signoff/pending also lists crossing_reach_code0, dbank_q_rc, gsbank_q_rc, mim_overcount and
spread_refused, which are not rows of these reports.

.. end electrical

S11 keeps at least 2.2 dB of margin at every locked corner. The thinnest
margins are the in-band step at ff_n40C_1v98_rchigh (0.08 MHz) and code 15's
reach at ss_085C_1v62_rclow, 3.94 MHz here and 0.37 MHz on the netlist without
Magic's MIM over-count (``make mim-check``, see Layout). The largest abs(Delta)
lies at the 3 GHz edge at every locked corner.

At ss_085C_1v62_rclow the trim bench's noise breakdown (F-1 at 285 MHz with
code 15, by block) is 0.19 from the core, 0.12 from the loss of Lg, 0.022 from
the gate-source bank and 0.020 from the bias. At 345 MHz with code 0 the
gate-source bank's off units add 0.032. ``make noise-devices`` prints the same
breakdown by device group on the schematic.

The noise figures leave out M1's gate resistance, because nfet_01v8 is modelled
without it and the extraction is capacitance only. Drawn with a poly bar at
both ends, each of the 60 fingers has 34.8 squares of poly (1.68 kohm, or
140 ohm as a distributed line contacted at both ends) and one 0.17 um contact
(161 ohm with its mcon), which gives about 5.0 ohm in all (5.2 ohm counting
the bars between fingers). With 5.2 ohm placed in series with M1's gate in the
extracted core, a copy of the trim bench's deck at ss_085C_1v62_rclow (commit
d643201, with Ls at 3.3 nH) gave F-1 0.044 higher at 285 MHz with code 15 (NF
1.32 to 1.46 dB) and 0.033 higher at 345 MHz with code 0.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Cell
     - File
     - Contents
   * - syltune_core
     - spice/syltune_core.spice
     - M1 (300 um, 60 fingers), M2 cascode (150 um) with its gate on VCAS2, CB
       (20 MIM units of 1.8 pF, top plates on RFIN), RL (res_high_po,
       485 ohm), VCAS decoupling (3.6 pF)
   * - syltune_gsbank
     - spice/syltune_gsbank.spice
     - 0.62 pF fixed MIM and 15 units of 136 fF MIM with a 30 um switch, bits
       of 1, 2, 4 and 8 units, 165 kohm hold resistors to VHOLD, 21 kohm
       switch-gate feeds
   * - syltune_dbank
     - spice/syltune_dbank.spice
     - 62 fF fixed MIM and 15 units of 168 fF MIM with a 30 um switch, built
       like the gate-source bank on VSSD but with the switch gates on the code
       pins, and 6 x 1.8 pF of VDD to VSSD decoupling
   * - syltune_bias
     - spice/syltune_bias.spice
     - M3 mirror (M1 over 30), M4 replica cascode (M2 over 30) under VCAS,
       VCAS from a res_high_po divider at 0.785 of VDD, 25 kohm feed to the
       gate, 1.8 pF mirror-node bypass
   * - syltune_blank
     - spice/syltune_blank.spice
     - blank unit (9 MIMs of 28 um, 14 pF, GATE to VSS through a 120 um
       switch), RXEN inverter, 20 um pfet pass from VCAS to VCAS2 and its
       pull-down, VHOLD divider at 0.66 of VDD with 1.8 pF of decoupling
   * - syltune_lna
     - spice/syltune_lna.spice
     - top cell: the five leaves and their wiring. The benches simulate
       spice/syltune_lna_routed.spice, the same instances with the routes'
       capacitance that scripts/routes.py writes from the macro's extraction

An off unit's inner node rests at VHOLD through its hold resistor, so the
switch's drain junction stays reverse-biased over the swing, and its
drain-source and drain-gate voltages stay within the rating at -30 dBm. VCAS
follows the supply, which keeps M1's drain near 0.7 V at 1.98 V, so M2's
drain-source voltage stays within the rating while OUT swings above the
supply. The mirror's drain sits under a replica of the cascode, so M3 and M1
see nearly the same drain voltage: at typical 0.49 and 0.54 V, and M1 carries
31.3 times the reference. The fingers alone set the nominal 30:1, because M1
and M3 are drawn from the same 5 um fingers. At ff_n40C_1v98_rchigh the mirror
node sits only 0.12 V above M3's drain, the replica leaves saturation, M3's
drain falls 0.11 V under M1's and the ratio reads 34.5.

Trim procedure
--------------

The code is fused once per sensor, from a gain sweep on the tester at 27 C and
1.80 V:

1. Sweep the gain from the source to OUT at codes 0, 5, 10 and 15, from 250 to
   380 MHz in steps of 0.5 MHz or finer. Take the sweep with the reader's own
   Lg, Ls and Ld and its 2 pF load on OUT, and nothing else on OUT. A probe or
   a 50 ohm port on OUT moves the drain tank's peak, so the picked code misses
   its target or the sweep is refused.
2. Write the sweep as a CSV file with the columns ``code``, ``freq_mhz`` and
   ``gain_db``, one row a point.
3. Run ``syltune-trim SWEEP.csv --target F`` (python/syltune/trim.py), where
   F is the sensor's resonance in MHz. It sorts the sweep by code, places each
   code's gain peak by a least-squares fit of one loaded tank's response (with
   a tilt and a curvature in log f) over the top 3 dB of that code's curve,
   fits 1/f^2 of the peaks as a straight line in code to check the sweep,
   predicts every code's peak by interpolating 1/f^2 between the nearest
   measured codes, and prints the code whose predicted peak lies nearest F.
4. Fuse that code onto CODE3..CODE0.

The procedure refuses, with a message that names the fault, a sweep with fewer
than three codes or without codes 0 and 15, a peak at the edge of the window,
peaks that do not fall with code, a peak whose fit spreads more than 0.5 MHz
RMS under the stated tester noise, a peak off the fitted line by more than
1 MHz plus three of its standard deviations at that noise, and a target beyond
the reach of the codes. A refused part is not trimmed.

The tester's gain must repeat to 0.05 dB RMS or better. The procedure takes
that figure as given (``TESTER_NOISE_DB``) and never widens its line check from
the sweep's own residuals, so a garbled sweep is still refused. At 0.05 dB it
refused none of 600 picks at any locked corner, and at 0.1 dB it refused none
to 3.5% of them (doc/records/trim_noise.rst, ``make records-noise``, commit
bb39d00). The trim bench applies 200 fixed-seed draws of 0.05 dB RMS to the
simulated tester sweep at every corner and mismatch sample, simulates each
distinct code that the draws pick, and judges every trimmed row at its worst
pick. The share of refused draws is the row trim_refused (1% at most).

The trim bench judges the part as it is shipped. The sweep and the pick run at
27 C and 1.80 V with the corner's process and passives, and the picked code is
then simulated at the corner's own temperature and supply. The drift between
the two is therefore inside the peak-error rows.

The procedure was run on the Verilog-A model for every MHz from 285 to
345 MHz at tt_027C_1v80, ss_085C_1v62_rclow, ss_n40C_1v62_rchigh and
ff_n40C_1v98_rchigh (doc/records/trim.rst, ``make records-trim``, commit
9c0c065): no target missed 8 MHz, the largest peak error was 5.37 MHz at
ff_n40C_1v98_rchigh (338 MHz) and the median 1.32 to 1.73 MHz. On 200 process
points drawn from the kit's statistics (doc/records/spread.rst,
``make records-spread``, commit 9c0c065) no trimmed target missed 8 MHz, and
the largest error was 6.44 MHz at ff_n40C_1v98_rchigh. One point of the 200,
sample 96, was refused at ss_n40C_1v62_rchigh and at ff_n40C_1v98_rchigh,
because its code 15 peak region placed the peak only to 0.55 and 0.81 MHz RMS
at the stated tester noise, against 0.5 MHz. Such a part is not trimmed, and
the record's target fails on it (listed in signoff/pending as
spread_refused). These figures include the model's own offset of about 1 MHz
from the transistors.

The two tanks bend the measured peaks off a straight line of 1/f^2 by up to
about 0.9 MHz, most where the capacitance corner brings the tanks closest
together. The line check allows for that, and the prediction follows the
measured codes, so the parts at the fast, passives-low crossings are trimmed
(doc/crossings.rst).

Model
-----

model/syltune_lna.va is a Verilog-A model of the whole amplifier between the
macro's pins, RXEN and VSSD included, compiled by OpenVAF (``make model``
writes build/model/syltune_lna.osdi). Its figures against the transistors are
the model rows under Electrical characteristics.

The core is one stage. Its drain current flows from OUT to SRC and depends on
the gate-source voltage (with the body effect of SRC above VSS), the
drain-source voltage and M2's own gate voltage (VCAS2) against SRC. It is a
smooth square law, pulled in proportion by the cascode gate and cut where the
cascode gate runs out, with a knee at low drain voltage. On top of it sit the
second- and third-order terms in the gate and drain deviations, mixed and
single, fitted from a DC grid of the extracted core (gate 50 mV and drain 0.5 V
either side of the bias) so that the law's Taylor terms up to third order are
the grid's. These terms carry the distortion, most of which comes from the
drain side, and they are bounded beyond about 0.1 V of gate and 0.6 V of drain.
What is left of the core's five-port admittance (RFIN, GATE, SRC, OUT and
VCAS2) after the drain current's own small-signal part is a conductance and a
capacitance for each entry. The conductances act through a high pass at about
3 MHz, so they carry no current at DC, except the output's own entry, which is
mostly RL and returns to VDD. Three white noise currents carry the core's
output noise.

The bias needs its reference and its supply. The mirror's input at IREF is the
drain law of the replica, whose drain is IREF itself, over the mirror ratio.
VCAS is a divider, a conductance to VDD and one to VSS, and the feed resistor
ties GATE to IREF. With the reference cancelled the model draws what the
transistors draw, and at zero supply it draws nothing (the model_supply bench
prints both).

The gate-source bank is three branches (GATE to SRC, GATE to VSS and SRC to
VSS) and the drain bank three (OUT to VSSD, OUT to VSS and VSSD to VDD, where
its decoupling and its wells sit). Each branch is its value at code 0 plus what
each bit adds when it is on. The hold resistors are conductances from VHOLD
through the on switches, and VHOLD is the blank cell's divider with its
decoupling. An off unit's inner node follows its pin's signal about its hold
voltage, so each off unit also carries the change of its junction capacitance
along that swing, fitted against VHOLD at code 0. A bit turns on where the
bank's switches do, fitted from the MSB's capacitance step against its pin's
voltage. Some branches and bit steps have a negative conductance, because a
unit's switch resistance sits between its MIM and its parasitic capacitance,
and the pi network of such a unit has branches of either sign. Each bank's
thermal noise is therefore drawn from the real part of its whole two-port
admittance at the code, which the model bench checks to be positive at every
code.

RXEN switches the model where the RXEN inverter switches, at a fraction of VDD
fitted at the corner. In receive, M2's gate VCAS2 is fed from VCAS through the
pass switch's conductance, and in blank it is pulled to VSS, which cuts the
drain current while VCAS keeps its charge. VCAS2 carries M2's gate capacitance
and the blank cell's own, and VCAS the core's decoupling, so the model's
recovery follows the charge that M2's gate takes from VCAS. The blank unit is
three branches like a bank's, with their receive and blank values. Its
capacitance switches without moving charge, because its MIM keeps the gate's DC
when the switch opens.

The code pins are static. A pin held between VSS and VDD leaves its bit's
switches partly on: at typical the unit moves from its off to its on
capacitance between about 0.55 and 0.75 V, and in between the switch's channel
resistance in series with the MIM lowers the bank's Q. Drive every code pin to
VSS or VDD.

benches/model.py characterises every block at its pins at the corner, through
the netlist that signoff hands over (the drawn cells extracted), and then runs
the model and the transistors on the same board. Its modes are separate
benches: ``model`` compares peak gain, peak frequency and the noise figure of
all 16 codes, each at its own peak; ``model_supply`` reads the supply power
after a supply ramp from zero, as the power bench does, and sweeps the supply
from 0 to 1.98 V on both, and reads the power in blank; ``model_iip3`` runs the
iip3 bench's two tones on both at the code picked for 315 MHz;
``model_recovery`` runs the recovery from blank on both at that code (a 0 dBm
burst in blank, RXEN rising 20 ns after it ends, a -50 dBm tone throughout) and
compares the times until the gain stays within 1 dB of its settled value. The
model's 1 dB point is compared with the transistors' in
doc/records/linearity.rst, and the datasheet takes the 1 dB point from the
transistors.

Records
-------

Records too long for CI run from make targets and are kept in doc/records/.
Each names its run and commit. The crossings and the MIM check were made at
commit 07ec6f5 and the banks' RC record at 666000a, on the drawn macro's
routes and the trimmed fixed MIM of the gate-source bank. The other records
predate the drawn macro: the circuit
records were made at commit bb39d00, the records on the model at 9c0c065 and
the linearity record at f571832, with the estimated route loads and the
bank's earlier fixed MIM (18.4 um), and have not been run again.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Record
     - Target
     - Result
   * - doc/records/trim.rst
     - ``make records-trim``: the trim procedure on the model for every MHz
       from 285 to 345 MHz at four locked corners
     - largest peak error 5.37 MHz (ff_n40C_1v98_rchigh, 338 MHz), none
       missed
   * - doc/records/spread.rst
     - ``make records-spread``: the procedure on 200 process points (seed
       20261224, sigmas from the kit's statistics), every 5 MHz, at four
       locked corners
     - largest error 6.44 MHz, sample 96 refused at two corners (see Trim
       procedure)
   * - doc/records/trim_noise.rst
     - ``make records-noise``: refusals and moved picks against tester noise
       from 0.02 to 0.2 dB at every locked corner
     - none refused at 0.05 dB, none to 3.5% at 0.1 dB
   * - doc/records/linearity.rst
     - ``make records-linearity``: input 1 dB point and IIP3 at codes 0, 5
       and 15 at typical, model and transistors side by side
     - at commit f571832, before the macro was drawn: input 1 dB point
       -20.56, -19.63 and -18.69 dBm on the transistors at codes 0, 5 and
       15; the model's IIP3 within 0.33 dB and its 1 dB point within
       0.14 dB of theirs
   * - doc/records/model_checks.rst
     - ``make model-records``: the package bench and the power bench's
       start-up on the model at tt_027C_1v80 and ff_n40C_1v98_rchigh
     - least K 1.49 with the bond wires, start-up error under 0.001% at
       typical
   * - doc/records/device_voltages.txt
     - ``make devices``: device voltages and the largest safe input at
       tt_027C_1v80 and ff_n40C_1v98_rchigh, on the transistors
     - see Absolute maximum ratings
   * - doc/crossings.rst
     - ``make crossings``: the extremes that no locked corner holds, and the
       board tolerances at three locked corners
     - see Operating conditions
   * - doc/records/bank_rc.rst
     - ``make bank-rc``: both banks on Magic's RC extraction
     - see Layout
   * - doc/records/mim_area.rst
     - ``make mim-check``: the sweep without Magic's MIM over-count
     - see Layout

The RC extraction of the banks (``make bank-rc``) and the sweep without
Magic's MIM over-count (``make mim-check``) are described under Layout.

Layout
------

layout/syltune.tcl draws the five leaf cells from the kit's Magic device
generators and then the macro, syltune_lna, which places them and joins them
with a few rectangles a net. ``make layout`` writes build/layout/CELL.gds for
every cell, the macro's LEF abstract (build/layout/syltune_lna.lef) and runs
Magic's antenna check on the whole macro, which stops the build on any
violation (0 on the current layout).

.. image:: layout_syltune_lna.png
   :width: 100%

The macro measures 383.75 x 306.82 um (0.118 mm2). The blank cell runs along
the bottom edge with its GATE bar on metal4 at the edge. Above it, a channel
carries VCAS2, RXEN, VSS, VCAS, a metal4 VDD strap and VHOLD on tracks of
their own. The gate-source bank sits left of the core, turned so that its
source strap and gate spine face the core's source pad and gate bar, and the
drain bank sits right of the core, mirrored so that its top-plate spine meets
OUT across a 6 um gap. The bias cell sits at the lower right. GATE joins the
core's bar, the bank's spine, the blank bar and the bias feed on metal5. The
code lines and VHOLD run along the top edge, VHOLD on metal4 below the code
tracks on metal3. The drain bank's p-wells sit in deep n-well, tapped to
VSSD, so LVS of the macro sees VSS (the substrate) and VSSD as two nets, and
VSSD reaches only the drain bank.

.. list-table::
   :header-rows: 1
   :widths: 14 10 28 28 20

   * - Pin
     - Metal
     - x (um)
     - y (um)
     - Edge
   * - RFIN
     - metal4
     - 0 to 108.35
     - 287.60 to 292.60
     - left
   * - SRC
     - metal4
     - 0 to 70.55
     - 88.20 to 91.20
     - left
   * - CODE0..CODE3
     - metal4
     - 10, 18, 26, 34 (1 um wide)
     - up to 306.82
     - top
   * - VSSD
     - metal5
     - 257.12 to 267.12
     - up to 306.82
     - top
   * - OUT
     - metal5
     - to 383.75
     - 151.93 to 154.43
     - right
   * - IREF
     - metal4
     - to 383.75
     - 52.80 to 54.80
     - right
   * - RXEN
     - metal2
     - 300.00 to 301.00
     - from 0
     - bottom
   * - VSS
     - metal3
     - 303.00 to 309.00
     - from 0
     - bottom
   * - VDD
     - metal4
     - 312.00 to 318.00
     - from 0
     - bottom

The x and y spans are those of each pin's port shape in the LEF; a pin's
metal runs on from the edge into the macro.

The whole macro has a configuration of its own, signoff/syltune_lna.toml. It
checks DRC, LVS and extraction of syltune_lna flattened, with its leaves
listed beside it, and the LEF abstract against the layout. Its macro bench
simulates the gain of all 16 codes on the flat extraction and on the leaves'
own extractions under the routed top netlist, and compares the two at 315 MHz
at the code that the leaves peak nearest to it (``macro_match``), at
tt_027C_1v80, ss_085C_1v62_rclow and ff_n40C_1v98_rchigh.

.. begin macro

.. Generated by make results (scripts/results.py) from build/signoff; do not edit.

The figures come from the sign-off reports in build/signoff of commit 7763230 (the HEAD of the tree
that ran, since the reports name no commit). Typical is tt_027C_1v80. The configuration syltune_lna
ended in SIGNOFF PASS on 2026-12-25 (the report's file time). It met 2 of 2 rows.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 24 34

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - DRC
     - LVS
   * - syltune_bias
     - 1,527
     - 98
     - pass, no violation
     - pass, 6 devices and 5 ports match
   * - syltune_blank
     - 23,437
     - 1,019
     - pass, no violation
     - pass, 19 devices and 7 ports match
   * - syltune_core
     - 26,260
     - 2,300
     - pass, no violation
     - pass, 25 devices and 8 ports match
   * - syltune_dbank
     - 27,294
     - 2,405
     - pass, no violation
     - pass, 41 devices and 9 ports match
   * - syltune_gsbank
     - 17,464
     - 734
     - pass, no violation
     - pass, 39 devices and 8 ports match
   * - syltune_lna
     - 117,883
     - 7,010
     - pass, no violation
     - pass, 130 devices and 12 ports match

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 6 10 8 8 8 14 8

   * - Row
     - Cell
     - Parameter
     - Unit
     - Limit
     - Least
     - Typical
     - Most
     - Worst at
     - Status
   * - macro_gain
     - syltune_lna
     - voltage gain from source EMF to the loaded output at 315 MHz on the whole macro's flat extraction, at the code whose gain peak on the leaves lies nearest 315 MHz
     - dB
     - at least 20
     - 28.06
     - 29.22
     - 30.93
     - ss_085C_1v62_rclow
     - met
   * - macro_match
     - syltune_lna
     - difference of that gain between the flat extraction and the leaves' extractions under the routed top netlist, which every row of the models configuration simulates
     - dB
     - at most 0.3
     - 0.01
     - 0.01
     - 0.012
     - ss_085C_1v62_rclow
     - met

.. end macro

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cell
     - Size
     - Contents as drawn
   * - syltune_core
     - 131.0 x 200.4 um
     - M1 (60 fingers) and M2 (30 fingers), each with a dummy finger at both
       ends and a poly gate bar at both ends, CB as 20 MIM units of 30 um with
       the bottom plates on GATE, RL, two 30 um VCAS decoupling units, D1 and
       OUT on metal2 with metal3 stitched on top
   * - syltune_gsbank
     - 171.4 x 102.3 um
     - 15 units (MIM and 30 um switch) in a 5 x 3 array inside a ring of 20
       dummy units, each bit spread about the centre, source tracks on metal2
       and metal3 fed from both ends into a 10 um strap, a 10 um metal5 spine,
       the fixed MIM under the strap at the ports, snaked hold and gate-feed
       resistors
   * - syltune_dbank
     - 203.6 x 134.1 um
     - built like the gate-source bank on its own ground VSSD, with a deep
       n-well stripe under each switch column, a VSS tap ring around the cell,
       the switch gates wired straight to the code pins and 11 pF of VDD to
       VSSD decoupling above the array
   * - syltune_blank
     - 299.3 x 78.2 um
     - the blank unit as a row of nine 28 um MIMs with their top plates on a
       metal4 bar (GATE) and the 24-finger switch at its end, its source on
       wide metal3 to the VSS rail, the snaked gate-feed and hold resistors,
       the RXEN inverter, the pfet pass in its own ring tied to VDD, the
       pull-down, and the VHOLD divider with its 1.8 pF decoupling
   * - syltune_bias
     - 46.0 x 33.2 um
     - the 1.8 pF bypass MIM with its top plate on IREF, M3 as a 4-finger
       device of 5 um fingers whose outer two are dummies tied to VSS, with a
       poly gate bar at both ends, M4 in its own ring beside it, and the
       divider (6 folds) and the gate feed (3 folds) as snakes above the
       devices; MD, the mirror's drain, carries a plain label for probing

.. image:: layout_syltune_core.png
   :width: 45%
.. image:: layout_syltune_gsbank.png
   :width: 45%
.. image:: layout_syltune_dbank.png
   :width: 45%
.. image:: layout_syltune_blank.png
   :width: 45%
.. image:: layout_syltune_bias.png
   :width: 20%

In the bank arrays the bits sit as follows (rows of the 5 x 3 active part):
3 3 2 3 3, 2 1 0 1 2 and 3 3 2 3 3. In each bank the switch sources run on
metal2 and metal3 tracks fed from trunks at both ends of the array, which meet
on a 10 um strap of metal3 and metal4 under it. The top plates join on metal5
rows and a 10 um spine at the middle column. The ports (GATE and SRC, or OUT
and VSSD) sit together at the bottom edge, beside the fixed MIM. The drain
bank's p-wells sit in deep n-well stripes tied to VDD, so LVS sees VSS (the
substrate) and VSSD (the p-wells) as two nets.

The core's drain straps carry the whole drain current, about 3 mA at their
ends. D1 (M1 drain to M2 source) and OUT each run on 2.1 um of metal2 with
metal3 of the same width stitched on top through a via2 array, so the metal3
carries 73% of the current by sheet resistance: 1.04 mA/um on metal3 and
0.39 mA/um on metal2. The kit's technology LEF allows an average of 6.8 mA/um
on metal3 and 2.8 mA/um on metal2 at 90 C, and the open-PDK estimate for
metal2 is about 0.65 mA/um.

The analog configuration (signoff/syltune_core.toml) checks the five cells for
DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, at
tt_027C_1v80, ss_085C_1v62_rclow and ff_n40C_1v98_rchigh, with one row on each
cell alone. The areas and wiring capacitance below are the report's figures.

.. begin cells

.. Generated by make results (scripts/results.py) from build/signoff; do not edit.

The figures come from the sign-off reports in build/signoff of commit 7763230 (the HEAD of the tree
that ran, since the reports name no commit). Typical is tt_027C_1v80. The configuration syltune_core
ended in SIGNOFF PASS on 2026-12-25 (the report's file time). It met 8 of 8 rows, and caught 1 of 1
planted faults.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 24 34

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - DRC
     - LVS
   * - syltune_bias
     - 1,527
     - 98
     - pass, no violation
     - pass, 6 devices and 5 ports match
   * - syltune_blank
     - 23,437
     - 1,019
     - pass, no violation
     - pass, 19 devices and 7 ports match
   * - syltune_core
     - 26,260
     - 2,300
     - pass, no violation
     - pass, 25 devices and 8 ports match
   * - syltune_dbank
     - 27,294
     - 2,405
     - pass, no violation
     - pass, 41 devices and 9 ports match
   * - syltune_gsbank
     - 17,464
     - 734
     - pass, no violation
     - pass, 39 devices and 8 ports match

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 6 10 8 8 8 14 8

   * - Row
     - Cell
     - Parameter
     - Unit
     - Limit
     - Least
     - Typical
     - Most
     - Worst at
     - Status
   * - core_gm
     - syltune_core
     - transconductance of M1 at the 3 mA that the mirror sets, cascode gate at 0.785 of VDD; the gain and input-resistance budgets allow 25% below typical
     - mS
     - at least 30
     - 36.73
     - 39.6
     - 49.13
     - ss_085C_1v62_rclow
     - met
   * - gsbank_q
     - syltune_gsbank
     - Q of the switched capacitance at code 15 and 345 MHz, its susceptance over the whole bank's conductance
     -
     - at least 50
     - 84.23
     - 106.9
     - 153.8
     - ss_085C_1v62_rclow
     - met
   * - gsbank_weights
     - syltune_gsbank
     - largest difference of a bit's capacitance step from its binary weight of bit 0's step
     - %
     - at most 6
     - 2.966
     - 3.174
     - 3.412
     - ss_085C_1v62_rclow
     - met
   * - dbank_q
     - syltune_dbank
     - Q of the switched capacitance at code 15 and 345 MHz, as for the gate-source bank
     -
     - at least 50
     - 69.62
     - 88.15
     - 126.6
     - ss_085C_1v62_rclow
     - met
   * - dbank_weights
     - syltune_dbank
     - largest difference of a bit's capacitance step from its binary weight of bit 0's step
     - %
     - at most 6
     - 3.123
     - 3.317
     - 3.515
     - ss_085C_1v62_rclow
     - met
   * - blank_capacitance
     - syltune_blank
     - series capacitance from GATE to VSS in blank (RXEN at VSS) at 285 MHz; the unit is sized at about 14 pF so that at 0 dBm M1 stays on through the gate's swing and M2 keeps the rating, and one of its nine MIMs missing or the switch open fails the row
     - pF
     - at least 12.5
     - 13.27
     - 14.93
     - 16.68
     - ss_085C_1v62_rclow
     - met
   * - blank_resistance
     - syltune_blank
     - series resistance from GATE to VSS in blank at 285 MHz, mostly the switch's on resistance; about a fifth of the unit's reactance keeps its loss small beside the 50 ohm source, and half of the switch's fingers would exceed it at ss_085C_1v62_rclow
     - ohm
     - at most 14
     - 3.967
     - 6.295
     - 8.824
     - ss_085C_1v62_rclow
     - met
   * - bias_ratio
     - syltune_bias
     - M1's drain current over the 100 uA reference, with the bias's VCAS on the core's cascode gates and OUT at VDD. The fingers set 30, and the corners read 30.5 to 34.5 because the replica cascode leaves saturation at the fast corner, so a mirror of one finger (about 61 to 69) or of three (about 20 to 23) fails
     -
     - 28.5 to 36
     - 30.48
     - 31.3
     - 34.5
     - ff_n40C_1v98_rchigh
     - met

.. end cells

Magic counts the metal4 over each MIM's metal3 as extra capacitance (84.03
aF/um2 across every plate), which silicon does not have, and the sign-off
cannot take it off. ``make mim-check`` (outside CI) runs the sweep bench at the
five locked corners on the sign-off's netlist and on one without that term,
and writes doc/records/mim_area.rst. At commit 07ec6f5, with the drawn
routes, reach_code0, reach_code15 and inband_step held on both netlists at
every corner, code 15 reaching 280.04 MHz at ss_085C_1v62_rclow without the
term. The over-count
stays listed in signoff/pending as mim_overcount.

``make bank-rc`` writes doc/records/bank_rc.rst, also outside CI. It runs both
banks' block testbenches on Magic's resistance and capacitance extraction
(layout/extract_rc.tcl) at the three corners of signoff/syltune_core.toml, next
to the capacitance-only extraction that the sign-off judges. At commit 666000a
the wiring brings gsbank_q down to 48.59 and dbank_q to 40.23 at
ss_085C_1v62_rclow (84.2 and 69.6 on the capacitance-only extraction), with
2.64 and 2.54 ohm in series with the switched capacitance, most of it on the
source net. Both stay under 50 after three recorded attempts
(doc/failures.rst) and are listed in signoff/pending. The target took 6
minutes on two cores.

The layout pictures are generated from the built GDS by scripts/layout_png.py
(``make layout-png``).

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make curves``) from the
runs that doc/curves.txt names, on the extracted core and banks at
tt_027C_1v80 unless stated.

.. image:: gain_codes.png
.. image:: nf_s11.png
.. image:: stability_k.png
.. image:: peak_code.png

Views
-----

``make touchstone`` writes the macro on its board as Touchstone v1 two-port
files for your own RF simulations, one for each code at each of the five locked
corners (build/touchstone/syltune_lna_CORNER_codeNN.s2p, 80 files). The files
are generated and never committed. Port 1 is the board's input ahead of Lg,
where the 50 ohm source sits in the benches, and port 2 is OUT with Ld to VDD
and the 2 pF mixer load on it. Both ports are 50 ohm, RXEN is at VDD, and the
board's parts are nominal. The S-parameters come from the stability bench's own
ngspice .sp deck, from 10 MHz to 3 GHz at 40 points a decade, so near 300 MHz
the points are about 18 MHz apart. Because port 2 loads the drain tank with 50 ohm,
S21 peaks 15 to 25 MHz below the voltage gain into the mixer's 2 pF (code 0 at
typical: 17.0 dB at 336 MHz, against a voltage-gain peak near 352 MHz).

At tt_027C_1v80 each file also carries a noise block from 250 to 400 MHz in
10 MHz steps, with NFmin, the magnitude and angle of Gamma_opt, and Rn
normalised to 50 ohm. At each frequency, these are fitted to the noise figures
behind six source impedances from ngspice .noise (R. Q. Lane, "The
determination of device noise parameters", Proc. IEEE, 1969). Each file is read
back with scikit-rf and compared with the simulation before it counts.

By default the target simulates the whole macro's flat extraction, which
signoff hands over from corners/touchstone.toml (the macro's own
configuration with the two locked corners that it leaves out).
``make touchstone NETLIST=leaves`` simulates the leaf cells' own extractions
under the routed top netlist instead. The head of each file names its
netlist, corner and code. At commit 85c8ef9 the whole target wrote the 80 files in
4 minutes on one core, shared with other simulations: 68 s at tt_027C_1v80
with the noise block and 20 to 33 s at each other corner, each with its own
extraction. The
S21 peak of code 0 was 17.0 dB at 336 MHz at typical, 16.7 dB at 328 MHz at
ss_085C_1v62_rchigh and 18.2 dB at 332 MHz at ff_n40C_1v98_rchigh.

Checks with nothing to judge
----------------------------

The macro has no logic, because the code is fused outside it onto static pins.
The sign-off's logic, Liberty, timing-arc and flow checks therefore have
nothing to judge and report N/A, and the project has no logic bench, reset
test or OpenROAD run.
