Bank Q on an RC extraction
==========================

This record is generated, so run ``make bank-rc`` to renew it rather than editing it. Made by ``make bank-rc``
at commit 666000a on 2026-12-25.

The sign-off judges the banks' Q on Magic's capacitance-only extraction, which leaves out the resistance of
the wiring that carries each bank's current: the unit source tracks on metal2, the metal3 trunks and the
metal5 spine over the top plates. Here both block testbenches run again on Magic's resistance and capacitance
extraction of the flattened layout (layout/extract_rc.tcl), at every corner of signoff/syltune_core.toml. Each
RC deck is the deck that ``signoff sim`` wrote for the same bench and corner on the capacitance-only
extraction, with its cells include swapped for the RC netlist. A wrapper subcircuit gives that netlist the
schematic's name and port order, and the ports are matched by name. The sign-off's own extraction stays
capacitance only, and this record is not part of CI.

Note that Magic's resistance extraction writes every coupling capacitance twice, once between the two nets and
once more inside the net's capacitance to ground, which it splits between the net's own node and its resistor
nodes. On each net with resistor nodes the capacitors to that ground are scaled by (T - K) / T before the
runs, with T their sum and K the net's coupling capacitance to other nets, so that the copies go and the net's
own capacitance to ground stays. The script then checks that the RC netlist holds the capacitance-only
extraction's devices and each net's capacitance within 5% or 1 fF, leaving out the capacitance between two
nets that the bench grounds (SRC and VSS, or VSS and VSSD). The resistors are Magic's sheet values with no
temperature coefficient, the same at every corner, so the RC figures understate the wiring's loss when hot and
overstate it when cold.

The series resistance in the wiring tables is R = (1/Q - 1/Q0) / (2 pi f C), with f the deck's 345 MHz, C the
span (span_ff) and Q0 the Q with every resistor shorted (1e-6 ohm), all from the same bank at the same corner.
It is the resistance in series with the switched capacitance at code 15 that gives the fall in Q (gate-source
bank 2.64 ohm, drain bank 2.54 ohm).

Gate-source bank
----------------

The RC extraction of syltune_gsbank holds 18056 resistors. Magic's own netlist has 2700 capacitors from a net
with resistor nodes to its ground, which are scaled as described above. The largest difference of a net's
capacitance from the capacitance-only extraction is then +2.8 fF on VSS (174.6 fF). The wrapper connects the
extracted ports (VHOLD CODE0 CODE1 CODE2 CODE3 GATE VSS SRC) to the schematic's (GATE SRC CODE3 CODE2 CODE1
CODE0 VHOLD VSS) by name.

===================  ================  ================  ======  ======  =========================  ===========
corner               figure            capacitance only  RC      limit   verdict, capacitance only  verdict, RC
===================  ================  ================  ======  ======  =========================  ===========
tt_027C_1v80         code0_ff          1048.8            1050.1
tt_027C_1v80         step0_ff          123.1             122.9
tt_027C_1v80         step3_ff          975.6             974.7
tt_027C_1v80         span_ff           1789.6            1787.8
tt_027C_1v80         weight_error_pct  3.17              3.18    max 6   met                        met
tt_027C_1v80         switched_q        106.88            52.82   min 50  met                        met
ss_085C_1v62_rclow   code0_ff          980.8             982.0
ss_085C_1v62_rclow   step0_ff          104.9             104.8
ss_085C_1v62_rclow   step3_ff          829.8             829.0
ss_085C_1v62_rclow   span_ff           1519.5            1517.9
ss_085C_1v62_rclow   weight_error_pct  3.41              3.41    max 6   met                        met
ss_085C_1v62_rclow   switched_q        84.23             48.59   min 50  met                        missed
ff_n40C_1v98_rchigh  code0_ff          1119.1            1120.4
ff_n40C_1v98_rchigh  step0_ff          142.8             142.6
ff_n40C_1v98_rchigh  step3_ff          1133.9            1133.0
ff_n40C_1v98_rchigh  span_ff           2083.4            2081.5
ff_n40C_1v98_rchigh  weight_error_pct  2.97              2.97    max 6   met                        met
ff_n40C_1v98_rchigh  switched_q        153.75            58.80   min 50  met                        met
===================  ================  ================  ======  ======  =========================  ===========

Against gsbank_q (min 50), switched_q on the capacitance-only extraction is met at every corner (least 84.23
at ss_085C_1v62_rclow), and on the RC extraction it is missed at ss_085C_1v62_rclow and met elsewhere (least
48.59 at ss_085C_1v62_rclow).

The wiring resistance at ss_085C_1v62_rclow, where the RC extraction gives this bank its least Q, is shown
below. Each line keeps the resistors of one net and shorts all others (line "all" keeps every resistor, line
"none" shorts every one). With every resistor shorted the RC netlist gives Q 84.20, against 84.23 on the
capacitance-only extraction.

====  =========  ==========  =======================
net   resistors  switched_q  series resistance (ohm)
====  =========  ==========  =======================
all   18056      48.59       2.64
SRC   2183       57.89       1.64
N3    714        76.49       0.36
GATE  32         77.22       0.33
N2    366        80.25       0.18
N1    192        82.16       0.09
N0    105        83.17       0.04
none  0          84.20       0
====  =========  ==========  =======================

Together the bank's wiring puts 2.64 ohm in series with its switched capacitance at code 15. The nets' own
shares add up to 2.64 ohm. Each of CODE0, CODE1, CODE2, CODE3, G0, G1, G2, G3, VHOLD, VSS adds less than 0.01
ohm.

Drain bank
----------

The RC extraction of syltune_dbank holds 32570 resistors. Magic's own netlist has 10662 capacitors from a net
with resistor nodes to its ground, which are scaled as described above. The largest difference of a net's
capacitance from the capacitance-only extraction is then +0.4 fF on VSS (748.5 fF). The wrapper connects the
extracted ports (VHOLD CODE0 CODE1 CODE2 CODE3 OUT VSSD VDD VSS) to the schematic's (OUT CODE3 CODE2 CODE1
CODE0 VHOLD VDD VSS VSSD) by name.

===================  ================  ================  ======  ======  =========================  ===========
corner               figure            capacitance only  RC      limit   verdict, capacitance only  verdict, RC
===================  ================  ================  ======  ======  =========================  ===========
tt_027C_1v80         code0_ff          520.1             520.3
tt_027C_1v80         step0_ff          151.9             151.8
tt_027C_1v80         step3_ff          1212.9            1212.5
tt_027C_1v80         span_ff           2234.7            2233.7
tt_027C_1v80         weight_error_pct  3.32              3.32    max 6   met                        met
tt_027C_1v80         switched_q        88.15             43.63   min 50  met                        missed
ss_085C_1v62_rclow   code0_ff          516.2             516.3
ss_085C_1v62_rclow   step0_ff          130.3             130.2
ss_085C_1v62_rclow   step3_ff          1037.5            1037.1
ss_085C_1v62_rclow   span_ff           1908.7            1907.8
ss_085C_1v62_rclow   weight_error_pct  3.52              3.52    max 6   met                        met
ss_085C_1v62_rclow   switched_q        69.62             40.23   min 50  met                        missed
ff_n40C_1v98_rchigh  code0_ff          522.6             522.7
ff_n40C_1v98_rchigh  step0_ff          175.3             175.3
ff_n40C_1v98_rchigh  step3_ff          1402.7            1402.2
ff_n40C_1v98_rchigh  span_ff           2587.8            2586.7
ff_n40C_1v98_rchigh  weight_error_pct  3.12              3.13    max 6   met                        met
ff_n40C_1v98_rchigh  switched_q        126.60            48.51   min 50  met                        missed
===================  ================  ================  ======  ======  =========================  ===========

Against dbank_q (min 50), switched_q on the capacitance-only extraction is met at every corner (least 69.62 at
ss_085C_1v62_rclow), and on the RC extraction it is missed at every corner (least 40.23 at
ss_085C_1v62_rclow).

The wiring resistance at ss_085C_1v62_rclow, where the RC extraction gives this bank its least Q, is shown
below. Each line keeps the resistors of one net and shorts all others (line "all" keeps every resistor, line
"none" shorts every one). With every resistor shorted the RC netlist gives Q 69.62, against 69.62 on the
capacitance-only extraction.

====  =========  ==========  =======================
net   resistors  switched_q  series resistance (ohm)
====  =========  ==========  =======================
all   32570      40.23       2.54
VSSD  16246      47.37       1.63
N3    714        63.25       0.35
OUT   26         64.83       0.26
N2    366        66.36       0.17
N1    192        67.94       0.09
N0    105        68.78       0.04
none  0          69.62       0
====  =========  ==========  =======================

Together the bank's wiring puts 2.54 ohm in series with its switched capacitance at code 15. The nets' own
shares add up to 2.54 ohm. Each of CODE0, CODE1, CODE2, CODE3, VDD, VHOLD, VSS adds less than 0.01 ohm.
