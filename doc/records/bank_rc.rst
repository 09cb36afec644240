Bank Q on an RC extraction
==========================

This record is generated, so run ``make bank-rc`` to renew it rather than editing it. Made by ``make bank-rc``
at commit 679530e on 2026-12-25.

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
bank 2.64 ohm, drain bank 2.46 ohm).

Gate-source bank
----------------

The RC extraction of syltune_gsbank holds 18056 resistors. Magic's own netlist has 2700 capacitors from a net
with resistor nodes to its ground, which are scaled as described above. The largest difference of a net's
capacitance from the capacitance-only extraction is then +2.8 fF on VSS (174.6 fF). The wrapper connects the
extracted ports (VDD CODE0 CODE1 CODE2 CODE3 GATE VSS SRC) to the schematic's (GATE SRC CODE3 CODE2 CODE1
CODE0 VDD VSS) by name.

===================  ================  ================  ======  ======  =========================  ===========
corner               figure            capacitance only  RC      limit   verdict, capacitance only  verdict, RC
===================  ================  ================  ======  ======  =========================  ===========
tt_027C_1v80         code0_ff          1417.0            1418.3
tt_027C_1v80         step0_ff          121.6             121.5
tt_027C_1v80         step3_ff          964.0             963.1
tt_027C_1v80         span_ff           1767.5            1765.7
tt_027C_1v80         weight_error_pct  3.23              3.23    max 6   met                        met
tt_027C_1v80         switched_q        109.19            53.69   min 50  met                        met
ss_085C_1v62_rclow   code0_ff          1305.8            1307.0
ss_085C_1v62_rclow   step0_ff          103.8             103.7
ss_085C_1v62_rclow   step3_ff          821.2             820.4
ss_085C_1v62_rclow   span_ff           1503.0            1501.4
ss_085C_1v62_rclow   weight_error_pct  3.47              3.47    max 6   met                        met
ss_085C_1v62_rclow   switched_q        86.21             49.53   min 50  met                        missed
ff_n40C_1v98_rchigh  code0_ff          1533.2            1534.5
ff_n40C_1v98_rchigh  step0_ff          140.9             140.7
ff_n40C_1v98_rchigh  step3_ff          1118.8            1117.9
ff_n40C_1v98_rchigh  span_ff           2055.0            2053.1
ff_n40C_1v98_rchigh  weight_error_pct  3.01              3.01    max 6   met                        met
ff_n40C_1v98_rchigh  switched_q        156.82            59.60   min 50  met                        met
===================  ================  ================  ======  ======  =========================  ===========

Against gsbank_q (min 50), switched_q on the capacitance-only extraction is met at every corner (least 86.21
at ss_085C_1v62_rclow), and on the RC extraction it is missed at ss_085C_1v62_rclow and met elsewhere (least
49.53 at ss_085C_1v62_rclow).

The wiring resistance at ss_085C_1v62_rclow, where the RC extraction gives this bank its least Q, is shown
below. Each line keeps the resistors of one net and shorts all others (line "all" keeps every resistor, line
"none" shorts every one). With every resistor shorted the RC netlist gives Q 86.18, against 86.21 on the
capacitance-only extraction.

====  =========  ==========  =======================
net   resistors  switched_q  series resistance (ohm)
====  =========  ==========  =======================
all   18056      49.53       2.64
SRC   2183       59.37       1.61
N3    714        78.28       0.36
GATE  32         78.31       0.36
N2    366        82.14       0.18
N1    192        84.09       0.09
N0    105        85.13       0.04
none  0          86.18       0
====  =========  ==========  =======================

Together the bank's wiring puts 2.64 ohm in series with its switched capacitance at code 15. The nets' own
shares add up to 2.64 ohm. Each of CODE0, CODE1, CODE2, CODE3, G0, G1, G2, G3, VDD, VSS adds less than 0.01
ohm.

Drain bank
----------

The RC extraction of syltune_dbank holds 32835 resistors. Magic's own netlist has 10765 capacitors from a net
with resistor nodes to its ground, which are scaled as described above. The largest difference of a net's
capacitance from the capacitance-only extraction is then +0.7 fF on VSS (749.0 fF). The wrapper connects the
extracted ports (VDD CODE0 CODE1 CODE2 CODE3 OUT VSSD VSS) to the schematic's (OUT CODE3 CODE2 CODE1 CODE0 VDD
VSS VSSD) by name.

===================  ================  ================  ======  ======  =========================  ===========
corner               figure            capacitance only  RC      limit   verdict, capacitance only  verdict, RC
===================  ================  ================  ======  ======  =========================  ===========
tt_027C_1v80         code0_ff          538.1             538.2
tt_027C_1v80         step0_ff          152.8             152.7
tt_027C_1v80         step3_ff          1212.7            1212.3
tt_027C_1v80         span_ff           2229.5            2228.5
tt_027C_1v80         weight_error_pct  2.91              2.91    max 6   met                        met
tt_027C_1v80         switched_q        90.95             44.98   min 50  met                        missed
ss_085C_1v62_rclow   code0_ff          528.0             528.2
ss_085C_1v62_rclow   step0_ff          131.2             131.2
ss_085C_1v62_rclow   step3_ff          1039.7            1039.3
ss_085C_1v62_rclow   span_ff           1908.1            1907.2
ss_085C_1v62_rclow   weight_error_pct  3.14              3.14    max 6   met                        met
ss_085C_1v62_rclow   switched_q        71.99             41.56   min 50  met                        missed
ff_n40C_1v98_rchigh  code0_ff          547.6             547.7
ff_n40C_1v98_rchigh  step0_ff          176.0             176.0
ff_n40C_1v98_rchigh  step3_ff          1399.7            1399.2
ff_n40C_1v98_rchigh  span_ff           2577.3            2576.2
ff_n40C_1v98_rchigh  weight_error_pct  2.70              2.71    max 6   met                        met
ff_n40C_1v98_rchigh  switched_q        130.38            49.90   min 50  met                        missed
===================  ================  ================  ======  ======  =========================  ===========

Against dbank_q (min 50), switched_q on the capacitance-only extraction is met at every corner (least 71.99 at
ss_085C_1v62_rclow), and on the RC extraction it is missed at every corner (least 41.56 at
ss_085C_1v62_rclow).

The wiring resistance at ss_085C_1v62_rclow, where the RC extraction gives this bank its least Q, is shown
below. Each line keeps the resistors of one net and shorts all others (line "all" keeps every resistor, line
"none" shorts every one). With every resistor shorted the RC netlist gives Q 72.01, against 71.99 on the
capacitance-only extraction.

====  =========  ==========  =======================
net   resistors  switched_q  series resistance (ohm)
====  =========  ==========  =======================
all   32835      41.56       2.46
VSSD  16246      49.02       1.58
N3    714        65.43       0.34
OUT   26         66.92       0.26
N2    366        68.64       0.16
N1    192        70.27       0.08
N0    105        71.14       0.04
none  0          72.01       0
====  =========  ==========  =======================

Together the bank's wiring puts 2.46 ohm in series with its switched capacitance at code 15. The nets' own
shares add up to 2.46 ohm. Each of CODE0, CODE1, CODE2, CODE3, G0, G1, G2, G3, VDD, VSS adds less than 0.01
ohm.
