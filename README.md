# Syltune

Syltune is a tuned low-noise amplifier hard macro for SKY130, for the receive
path of a reader of one-port SAW resonator sensors that resonate between 285
and 345 MHz. It is an inductively degenerated cascode on nfet_01v8. A 4-bit
binary bank of switched cap_mim_m3_1 units across the input device's gate and
source trims the gate-source capacitance and so moves the input resonance. A
second 4-bit bank on the drain tank, driven by the same code, moves the output
resonance with it. A production trim procedure in Python reads a tester's gain
sweep at four codes and picks the code for each sensor, and the code is fused
outside the macro onto static pins.

```
 off-chip           |                   syltune_lna                    | off-chip
                    |                                                  |
 EMF -50R- Lg ----- RFIN --CB--+-- GATE ------ M1 gate                 |
                    |          |                                       |
                    |       gsbank (GATE to SRC)   M1 drain - M2 - OUT -+- Ld - VDD
                    |          |                                 |     |
 gnd ------ Ls ---- SRC -------+------ M1 source              dbank    +- 2 pF load
                    |                                      (OUT to VSS)|
 VDD - Iref ------> IREF - bias: M3 mirror, feed resistor -> GATE      |
                    |            VCAS (decoupled) -> M2 gate           |
                    |  RL: OUT to VDD (core)                           |
                    |  CODE[3:0] -> gsbank and dbank                   |
```

Higher code means more capacitance and a lower frequency; code 0 tunes highest.

## Results

Every figure below comes from the schematic (the layout is not drawn yet), with
junction areas on every MOSFET and estimated wire loads. They were made by one
run of `.ci/run` (`make test`, which ends in `signoff run
signoff/syltune.toml`) on a clean clone of commit 50475bd on 2026-12-24, at the
four locked corners tt_027C_1v80, ss_085C_1v62_rclow, ss_n40C_1v62_rchigh and
ff_n40C_1v98_rchigh, with 20 fixed-seed mismatch samples of both banks at
typical. Trimmed rows are taken at the code that the trim procedure picks for
285, 315 and 345 MHz. The run's verdict was SIGNOFF OPEN, with the model row
pending (signoff/pending).

| row | limit | typical | worst | worst at |
|---|---|---|---|---|
| nf_285 | at most 4.0 dB | 1.02 dB | 1.26 dB | ss_085C_1v62_rclow |
| nf_315 | at most 4.0 dB | 0.97 dB | 1.15 dB | ss_085C_1v62_rclow |
| nf_345 | at most 4.0 dB | 0.93 dB | 1.12 dB | ss_085C_1v62_rclow |
| s11_285 | at most -10 dB | -19.7 dB | -15.0 dB | ss_n40C_1v62_rchigh |
| s11_315 | at most -10 dB | -22.9 dB | -15.7 dB | ss_n40C_1v62_rchigh |
| s11_345 | at most -10 dB | -21.7 dB | -16.6 dB | ss_n40C_1v62_rchigh |
| gain_285 | at least 20 dB | 29.2 dB | 28.0 dB | ss_085C_1v62_rclow |
| gain_315 | at least 20 dB | 29.6 dB | 28.6 dB | ss_085C_1v62_rclow |
| gain_345 | at least 20 dB | 29.9 dB | 28.9 dB | ss_085C_1v62_rclow |
| peak_285 | at most 8 MHz | 1.28 MHz | 3.07 MHz | ss_n40C_1v62_rchigh |
| peak_315 | at most 8 MHz | 1.49 MHz | 2.88 MHz | ss_n40C_1v62_rchigh |
| peak_345 | at most 8 MHz | 2.84 MHz | 2.84 MHz | tt_027C_1v80 |
| monotonic | 1 | 1 | 1 | every corner |
| monotonic_mismatch | 1 in every sample | 1 | 1 | 20 samples |
| stability (least K, 10 MHz to 3 GHz, all codes) | above 1 | 12.5 | 12.5 | tt_027C_1v80 |
| power | at most 8 mW at typical | 5.92 mW | | |
| model | within 1 dB | not measured | not measured | model not built |
| function (315 MHz tone, transient) | at least 20 dB | 29.6 dB | 28.6 dB | ss_085C_1v62_rclow |
| function_ringdown (typical) | at least 20 dB | 29.6 dB | | |
| nf_315_stretch (typical) | at most 3.0 dB | 0.97 dB | | |
| iip3_stretch (typical) | at least -15 dBm | -5.9 dBm | | |
| input_step | at least 0.5 | 0.93 | 0.92 | ss_085C_1v62_rclow |
| input_step_mismatch | at least 0.5 | 0.92 | | 20 samples |
| reach_code0 | at least 349 MHz | 359.8 MHz | 354.2 MHz | ss_n40C_1v62_rchigh |
| reach_code15 | at most 281 MHz | 269.1 MHz | 280.0 MHz | ss_085C_1v62_rclow |
| inband_step | at most 9.7 MHz | 8.6 MHz | 9.58 MHz | ss_n40C_1v62_rchigh |
| power_settled | at most 1% | 0.001% | 0.010% | ss_n40C_1v62_rchigh |

The last five rows are the project's own (signoff/syltune.toml). The model row
stays unmeasured until the Verilog-A model is built. The simulated noise figure
leaves out M1's gate resistance, because nfet_01v8 is modelled without one; the
plan puts it near 0.02 of F-1, which the 2.7 dB margin to the limit carries.

At ss_085C_1v62_rclow the trim bench's noise breakdown (F-1 at 285 MHz with code
15) is 0.16 from M1, 0.12 from the loss of Lg, 0.021 from the gate-source bank's
switches, 0.020 from the bias (feed resistor and mirror) and 0.013 from RL. At
345 MHz with code 0 the off units' hold resistors add 0.035.

## Status

The four blocks are transistors and work together at every locked corner. Not
built yet, and listed in signoff/pending: the Verilog-A model and its row, the
Magic script that draws the core and both banks, the configuration of kind
analog that checks that layout, the layout fault and the model fault, and the
one-off run at the corner crossings. The two bank faults are planted
(tests/faults) and each fails its row.

![Gain and S11 of all 16 codes at typical](doc/sweep_tt.png)

## Using it

The project needs `signoff`, the project's sign-off tool, installed on the
machine together with ngspice and the sky130A kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failures that are all listed in signoff/pending.

To set up and run the main job (the whole sign-off, every bench at every
corner, the mismatch run and the planted faults):

    make setup signoff

To run the tests (the Python unit tests, then the whole sign-off), as CI does:

    make test

`.ci/run` installs what is missing (ngspice, make and patch from Debian, the
Python packages into build/venv from PyPI) and then calls `make test`. On a
clean clone with an empty HOME it took 2 min 22 s on 8 cores on 2026-12-24,
well inside the 30 minutes that CI aims at.

While designing, `make sim BENCH=trim CORNER=ss_085C_1v62_rclow` runs one bench
at one corner. `make plots` redraws doc/sweep_tt.png from the typical sweep
(the figure is generated by scripts/plots.py).

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input after the off-chip Lg, DC-blocked on chip by CB |
| SRC | inout | source of M1, to ground through the off-chip Ls |
| OUT | output | cascode drain, to VDD through the off-chip Ld, and to the mixer (2 pF, AC-coupled) |
| IREF | input | 100 uA reference current into the pin, drawn from VDD |
| CODE3..CODE0 | input | trim code, binary, CODE3 the MSB, static at VSS or VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate |

## Board network

Every bench uses board/syltune_board.spice. Lg = 100 nH, Ls = 3.3 nH and
Ld = 68 nH (E12 values) are each an ideal inductor in series with
R = 2 pi 315 MHz L / 40, so their Q is 40 at 315 MHz. The source is an EMF behind
a noiseless 50 ohm resistor, and the noise figure adds the source's noise back at
290 K. The load is 2 pF on OUT. IREF is an ideal 100 uA source hung from VDD, so
the supply power includes it. The code pins are driven through 1 kohm with 1 ns
edges.

## Blocks

| cell | file | contents |
|---|---|---|
| syltune_core | spice/syltune_core.spice | M1 (300 um, 60 fingers), M2 cascode (150 um), CB (37 pF MIM), RL (res_high_po, 485 ohm), VCAS decoupling (3.6 pF) |
| syltune_gsbank | spice/syltune_gsbank.spice | 1.4 pF fixed MIM and 15 units of 129 fF MIM with a 20 um switch, bits of 1, 2, 4 and 8 units, 165 kohm hold resistors to VDD, 21 kohm switch-gate feeds |
| syltune_dbank | spice/syltune_dbank.spice | 360 fF fixed MIM and 15 units of 162 fF MIM with a 20 um switch, built like the gate-source bank |
| syltune_bias | spice/syltune_bias.spice | M3 mirror (M1 over 30), M4 replica cascode (M2 over 30) under VCAS, VCAS from a diode-connected M5 fed by res_high_po, 44 kohm feed to the gate, 1.8 pF mirror-node bypass |
| syltune_lna | spice/syltune_lna.spice | top cell, wiring only |

An off unit's inner node is held at VDD through its hold resistor, so the
switch's drain junction stays reverse-biased over the whole swing on OUT. The
mirror's drain sits under a replica of the cascode, so M3 and M1 see the same
drain voltage and the 30:1 ratio holds.

## Trim

The tester sweeps the gain at codes 0, 5, 10 and 15 from 250 to 380 MHz at
27 C and 1.80 V. `syltune-trim SWEEP.csv --target 315` (python/syltune/trim.py)
sorts the sweep by code, finds each code's gain peak, fits 1/f^2 of the peak as
a straight line in code, and prints the code whose predicted peak is nearest the
target. It refuses, with a message that names the fault, a sweep with fewer than
three codes or without codes 0 and 15, a peak at the window's edge, peaks that
do not fall strictly with code, a peak more than 1 MHz from the fitted line, and
a target outside the reach of the codes.

The trim bench judges the part as it is shipped. The sweep and the pick run at
27 C and 1.80 V with the corner's process and passives, and the picked code is
then simulated at the corner's own temperature and supply. The drift between
the two is therefore inside the peak-error rows.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the hand-written subcircuits |
| board/ | the off-chip parts shared by every bench |
| benches/ | the benches that signoff runs (ngspice decks and Python command benches) |
| python/syltune/ | measurements (noise figure, S11, Rollett K, gain peak, tone amplitude, IIP3), the ngspice output reader, the bench runner and the trim procedure |
| tests/ | unit tests; tests/cases holds their inputs; tests/faults holds the planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures and the sweep plot |
