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

The core and both banks are drawn (layout/syltune.tcl), and every row below
simulates their extraction (capacitance only), with the bias block and the
estimated loads of the routes between the cells from the schematic. The
figures were made by one run of `.ci/run` (`make test`, so `signoff run` on
both configurations) on a clean clone of commit 750032b on 2026-12-24, at the
five locked corners tt_027C_1v80, ss_085C_1v62_rclow, ss_n40C_1v62_rchigh,
ss_085C_1v62_rchigh and ff_n40C_1v98_rchigh, with 20 fixed-seed mismatch
samples of both banks at typical. Trimmed rows are taken at the code that the
trim procedure picks for 285, 315 and 345 MHz. Both configurations ended in
SIGNOFF PASS, with all 33 rows met and the three planted faults caught in
signoff/syltune.toml.

| row | limit | typical | worst | worst at |
|---|---|---|---|---|
| nf_285 | at most 4.0 dB | 1.05 dB | 1.44 dB | ss_085C_1v62_rchigh |
| nf_315 | at most 4.0 dB | 1.02 dB | 1.33 dB | ss_085C_1v62_rchigh |
| nf_345 | at most 4.0 dB | 0.93 dB | 1.21 dB | ss_085C_1v62_rchigh |
| s11_285 | at most -10 dB | -23.6 dB | -14.1 dB | ss_085C_1v62_rchigh |
| s11_315 | at most -10 dB | -18.1 dB | -13.6 dB | ss_085C_1v62_rchigh |
| s11_345 | at most -10 dB | -20.8 dB | -14.0 dB | ss_085C_1v62_rchigh |
| gain_285 | at least 20 dB | 28.0 dB | 26.8 dB | ss_085C_1v62_rclow |
| gain_315 | at least 20 dB | 28.4 dB | 27.3 dB | ss_085C_1v62_rclow |
| gain_345 | at least 20 dB | 29.0 dB | 27.8 dB | ss_085C_1v62_rclow |
| peak_285 | at most 8 MHz | 0.95 MHz | 2.23 MHz | ss_n40C_1v62_rchigh |
| peak_315 | at most 8 MHz | 2.97 MHz | 2.97 MHz | tt_027C_1v80 |
| peak_345 | at most 8 MHz | 2.46 MHz | 2.46 MHz | tt_027C_1v80 |
| monotonic | 1 | 1 | 1 | every corner |
| monotonic_mismatch | 1 in every sample | 1 | 1 | 20 samples |
| stability (least K, 10 MHz to 3 GHz, all codes) | above 1 | 11.28 | 11.13 | ff_n40C_1v98_rchigh |
| power | at most 8 mW at typical | 5.90 mW | | |
| model | within 1 dB | 0.065 dB | 0.170 dB | ss_085C_1v62_rchigh |
| function (315 MHz tone, transient) | at least 20 dB | 28.4 dB | 27.3 dB | ss_085C_1v62_rclow |
| function_ringdown (typical) | at least 20 dB | 28.4 dB | | |
| nf_315_stretch (typical) | at most 3.0 dB | 1.02 dB | | |
| iip3_stretch (typical) | at least -15 dBm | -5.1 dBm | | |
| input_step | at least 0.5 | 0.86 | 0.85 | ss_085C_1v62_rclow |
| input_step_mismatch | at least 0.5 | | 0.86 | 20 samples |
| reach_code0 | at least 349 MHz | 356.1 MHz | 353.8 MHz | ss_n40C_1v62_rchigh |
| reach_code15 | at most 281 MHz | 270.1 MHz | 279.3 MHz | ss_085C_1v62_rclow |
| inband_step | at most 9.7 MHz | 8.58 MHz | 9.52 MHz | ff_n40C_1v98_rchigh |
| power_settled | at most 1% | 0.002% | 0.035% | ff_n40C_1v98_rchigh |
| power_startup | at most 1% | 0.021% | 0.20% | ff_n40C_1v98_rchigh |
| stability_delta (largest abs(Delta), 10 MHz to 3 GHz, all codes) | at most 1 | 0.970 | 0.975 | ss_085C_1v62_rchigh |
| peak_285_mismatch | at most 8 MHz | | 1.12 MHz | 20 samples |
| peak_315_mismatch | at most 8 MHz | | 3.09 MHz | 20 samples |
| peak_345_mismatch | at most 8 MHz | | 2.78 MHz | 20 samples |
| model_power (typical) | at most 8 mW | 5.88 mW | | |
| model_peak_freq | at most 2 MHz | 0.91 MHz | 1.03 MHz | ss_085C_1v62_rclow |
| model_nf | at most 0.2 dB | 0.040 dB | 0.071 dB | ss_085C_1v62_rclow |

The rows from input_step down are the project's own (signoff/syltune.toml).
The model rows compare the Verilog-A model with the extracted transistors on
the same board (see Model below). S11 keeps at least 3.6 dB of margin at every
locked corner, since Ls was raised to 4.7 nH (doc/failures.rst). The thinnest
margins are code 15's reach at ss_085C_1v62_rclow (1.65 MHz) and the in-band
step at ff_n40C_1v98_rchigh (0.18 MHz). The largest abs(Delta) lies at the
3 GHz edge at every locked corner.

At ss_085C_1v62_rclow the trim bench's noise breakdown (F-1 at 285 MHz with
code 15, by block) is 0.19 from the core, 0.12 from the loss of Lg, 0.022 from
the gate-source bank and 0.020 from the bias. At 345 MHz with code 0 the
gate-source bank's off units add 0.032. `make noise-devices` prints the same
breakdown by device group on the schematic.

nfet_01v8 is modelled without gate resistance, and the extraction is
capacitance only, so the noise figures above leave out M1's poly gate. Drawn
with a poly bar at both ends, each of the 60 fingers has 34.8 squares of poly
(1.68 kohm, or 140 ohm as a distributed line contacted at both ends) and one
0.17 um contact (161 ohm with its mcon), which gives about 5.0 ohm in all (5.2
ohm counting the bars between fingers). With 5.2 ohm placed in series with
M1's gate in the extracted core, a copy of the trim bench's deck at
ss_085C_1v62_rclow (commit d643201) gave F-1 0.044 higher at 285 MHz with code
15 (NF 1.32 to 1.46 dB) and 0.033 higher at 345 MHz with code 0.

## Layout

layout/syltune.tcl draws the three leaf cells from the kit's Magic device
generators, and `make layout` writes build/layout/CELL.gds. The bias block
stays a schematic.

| cell | size | area | contents as drawn |
|---|---|---|---|
| syltune_core | 131.0 x 200.4 um | 26,260 um2 | M1 (60 fingers) and M2 (30 fingers), each with a dummy finger at both ends and a poly gate bar at both ends; CB as 20 MIM units of 30 um with the bottom plates on GATE; RL; two 30 um VCAS decoupling units |
| syltune_gsbank | 184.4 x 68.0 um | 12,536 um2 | 15 units (MIM and switch) in a 5 x 3 array inside a ring of 20 dummy units, each bit spread about the centre; fixed MIM; snaked hold and gate-feed resistors |
| syltune_dbank | 178.4 x 73.0 um | 13,020 um2 | built like the gate-source bank |

The areas are the figures of `signoff run signoff/syltune_core.toml`. That
configuration checks the three cells for DRC (the kit's KLayout deck and
Magic's full rules), LVS and extraction, at tt_027C_1v80, ss_085C_1v62_rclow
and ff_n40C_1v98_rchigh, with one row on each cell alone:

| row | limit | worst | at |
|---|---|---|---|
| core_gm (M1 at 3 mA) | at least 30 mS | 36.0 mS | ss_085C_1v62_rclow |
| gsbank_q (switched part at code 15, 345 MHz) | at least 50 | 64.5 | ss_085C_1v62_rclow |
| gsbank_weights | at most 6% | 3.6% | ss_085C_1v62_rclow |
| dbank_q | at least 50 | 52.3 | ss_085C_1v62_rclow |
| dbank_weights | at most 6% | 3.1% | ss_085C_1v62_rclow |

In the bank arrays the bits sit as follows (rows of the 5 x 3 active part):
3 3 2 3 3, 2 1 0 1 2 and 3 3 2 3 3. Magic counts the metal4 over each MIM's
metal3 as extra capacitance, about 5% of a unit, which the retune absorbs.

![syltune_core](doc/layout_syltune_core.png)
![syltune_gsbank](doc/layout_syltune_gsbank.png)
![syltune_dbank](doc/layout_syltune_dbank.png)

The pictures are generated from the built GDS by scripts/layout_png.py
(`make layout-png`).

## Model

model/syltune_lna.va is a Verilog-A model of the whole amplifier between its
pins, compiled by OpenVAF (`make model` writes build/model/syltune_lna.osdi).
The core is one stage: a five-port admittance matrix (RFIN, GATE, SRC, OUT
and VCAS, each entry a conductance and a capacitance) less the small-signal
part of a drain current from GATE-SRC and OUT-SRC, which is a smooth square
law with a current limit and a knee at low drain voltage. Three white noise
currents (drain to source, drain alone, source alone) carry the core's output
noise. The gate-source bank is three branches (GATE to SRC, GATE to VSS and SRC
to VSS) and the drain bank one (OUT to VSS), each as its value at code 0 plus
what each bit adds when its code pin is above half the supply. Only that
difference is seen at the pins, so a bit's off state is part of the code-0
figures. The bias is the mirror's input at IREF, the feed resistor to the
gate, the admittance that holds VCAS and the supply current, and the hold
resistors' current follows the code.

benches/model.py characterises every block at its pins at the corner, through
the netlist that signoff hands over (the drawn cells extracted). It then runs
the model and the transistors on the same board at all 16 codes and prints the
largest peak-gain difference, the largest peak-frequency difference, the
noise-figure difference at the codes nearest 285, 315 and 345 MHz, and the
supply power that the model draws at code 7. The figures are in the Results
table. The model's only nonlinearity is the drain current, so it takes no
distortion from the junctions of the bank switches or of M2.

Records too long for CI run on the model, each from a make target, and are
kept in doc/records/. Each names its run and commit, and the ones below were
made at commit d234933, before Ls was raised from 3.3 nH to 4.7 nH:

| record | target | result |
|---|---|---|
| doc/records/trim.rst | `make records-trim`: the trim procedure for every MHz from 285 to 345 MHz at every locked corner | no miss; largest peak error 5.49 MHz (ff_n40C_1v98_rchigh, 345 MHz), median 1.29 to 1.81 MHz |
| doc/records/spread.rst | `make records-spread`: the procedure on 200 process points (seed 20261224, sigmas from the kit's statistics), every 5 MHz, at every locked corner | no sample misses; largest 5.96 MHz (ff_n40C_1v98_rchigh) |
| doc/records/linearity.rst | `make records-linearity`: input 1 dB point and IIP3 against code at typical | 1 dB point -20.7 dBm (code 0) to -19.3 dBm (code 15); the model's IIP3 could not be resolved at any code |
| doc/records/device_voltages.txt | `make devices`: device voltages against input level at ff_n40C_1v98_rchigh, on the transistors | see the datasheet's absolute maximum ratings |

The trim records carry the model's own peak-frequency offset from the
transistors (0.85 to 1.00 MHz). The model's third-order distortion is too weak
to measure. At -40 dBm a tone its IM3 products lie 78 to 91 dB under the
tones, where the transistors gave 66.2 dB and an IIP3 of -6.9 dBm at code 5
with Ls at 3.3 nH (the iip3 bench now gives -5.1 dBm at code 6), and at no code do they meet the record's rule for an IIP3 (40 dB over the
fit's own floor, slopes from 2.5 to 3.5, and two tolerance settings within
1 dB). Take linearity from the transistors' iip3 bench. The model's 1 dB
points come from its drain-current limit and knee and were not compared with
the transistors.

## Status

Every locked and project row is met on the extracted cells at the five locked
corners and under mismatch, and the drawn cells pass DRC and LVS. The bank
faults, the layout fault and the model fault are planted (tests/faults), and
each fails its row or LVS. The extremes of the ranges and the board
tolerances are recorded in doc/crossings.rst. One item stands in
signoff/pending: at the tester point of fast process with passives low, the
trim procedure refuses the part, because code 0's peak lies 1.01 MHz off its
straight line of 1/f^2 in code (1 MHz allowed). The datasheet is
doc/datasheet.rst.

![Gain and S11 of all 16 codes at typical, extracted core and banks](doc/sweep_tt.png)

## Using it

The project needs `signoff`, the project's sign-off tool, installed on the
machine together with ngspice, OpenVAF, Magic, Netgen, KLayout and the sky130A
kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failures that are all listed in signoff/pending.

To set up and run the main job (the layout and the model, then both configurations in
signoff/: DRC, LVS and extraction of the drawn cells, every bench at every
corner, the mismatch run and the planted faults):

    make setup signoff

To run the tests (the Python unit tests, then the whole sign-off), as CI does:

    make test

`.ci/run` installs what is missing (ngspice, make, patch, Magic, Netgen and
KLayout from Debian, the Python packages into build/venv from PyPI) and then
calls `make test`. No Debian package serves OpenVAF, so CI stops with a message
where it is missing. On a clean clone with an empty HOME and the packages
already installed it took 3 min 50 s on 8 cores on 2026-12-24 (commit 750032b,
both configurations SIGNOFF PASS), inside the 30 minutes that CI aims at. The
benches of signoff/syltune.toml took 153 s and its planted faults 33 s. The
longest bench is iip3, about 90 s for its two-tone transient at typical, which
runs its two levels as two ngspice runs at once.

While designing, `make sim BENCH=trim CORNER=ss_085C_1v62_rclow` runs one bench
at one corner on the extracted cells (after `make layout`), and
`make sim CONFIG=signoff/syltune_core.toml BENCH=gsbank` runs one block's
bench. `make plots` redraws doc/sweep_tt.png from the typical sweep (the
figure is generated by scripts/plots.py). `make crossings` runs the sweep,
trim, stability and power benches at the 12 extremes of the ranges that the
locked corners leave out (corners/crossings.toml), and the trim, sweep and
stability benches with the board's inductors and reference current off their
values at three locked corners. It runs outside CI (about 20 minutes on 6
cores), and scripts/crossings_table.py writes doc/crossings.rst from it. `make curves` draws the datasheet's
curves (doc/curves.txt names their runs), and `make devices` writes
doc/records/device_voltages.txt.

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

Every bench uses board/syltune_board.spice. Lg = 100 nH, Ls = 4.7 nH and
Ld = 68 nH (E12 values) are each an ideal inductor in series with
R = 2 pi 315 MHz L / 40, so their Q is 40 at 315 MHz. The source is an EMF behind
a noiseless 50 ohm resistor, and the noise figure adds the source's noise back at
290 K. The load is 2 pF on OUT. IREF is a 100 uA source hung from VDD, so the
supply power includes it. Like a real reference it fades as its headroom (VDD
less IREF) falls below about 0.2 V, so the power bench starts every node from
zero on a supply ramp. The code pins are fused, so they are static at VSS or
VDD, through 1 kohm, and come up with the supply. The benches take Lg, Ld and
the reference current at their values unless a run sets the factors lg_tol,
ld_tol or iref_tol (`signoff sim ... --at ld_tol=0.98`), as the tolerance
records do. With the reference within 10% and Lg and Ld within 1%, every row
held in those records (see the datasheet's operating conditions).

## Blocks

| cell | file | contents |
|---|---|---|
| syltune_core | spice/syltune_core.spice | M1 (300 um, 60 fingers), M2 cascode (150 um), CB (20 MIM units of 1.8 pF, top plates on RFIN), RL (res_high_po, 485 ohm), VCAS decoupling (3.6 pF) |
| syltune_gsbank | spice/syltune_gsbank.spice | 1.03 pF fixed MIM and 15 units of 124 fF MIM with a 20 um switch, bits of 1, 2, 4 and 8 units, 165 kohm hold resistors to VDD, 21 kohm switch-gate feeds |
| syltune_dbank | spice/syltune_dbank.spice | 187 fF fixed MIM and 15 units of 158 fF MIM with a 20 um switch, built like the gate-source bank |
| syltune_bias | spice/syltune_bias.spice | M3 mirror (M1 over 30), M4 replica cascode (M2 over 30) under VCAS, VCAS from a diode-connected M5 fed by res_high_po, 44 kohm feed to the gate, 1.8 pF mirror-node bypass |
| syltune_lna | spice/syltune_lna.spice | top cell: wiring and estimated loads of the routes between the cells |

An off unit's inner node is held at VDD through its hold resistor, so the
switch's drain junction stays reverse-biased over the swing of small inputs.
Large inputs are outside that range: at code 0 and ff_n40C_1v98_rchigh an
off drain-bank switch sees 3.7 V from drain to source at an available input
of -20 dBm (doc/records/device_voltages.txt). The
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
| python/syltune/ | measurements (noise figure, S11, Rollett K and abs(Delta), gain peak, tone amplitude, IIP3), the model's parameter extraction, the ngspice output reader, the bench runner, the records' stamps and tables, and the trim procedure |
| model/ | the Verilog-A model |
| layout/ | the Magic script that draws the core and both banks |
| tests/ | unit tests; tests/cases holds their inputs; tests/faults holds the planted faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| corners/ | the configurations of the corner crossings and of the long records, run outside CI |
| scripts/ | the generators of the plots, the layout pictures, the long records on the model, and the crossings and tolerance records with their table |
| doc/ | datasheet, design review, design failures, crossings, the long records (doc/records/), the curves and the layout pictures |
