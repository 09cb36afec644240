* Syltune receive enable

* RXEN at VDD receives; RXEN at VSS blanks the amplifier while the reader
* transmits. In blank the blank unit's 14 pF from GATE to VSS detunes the
* input without touching the gate's DC, and M2's own gate, VCAS2, is cut
* from VCAS and pulled to VSS, so that the drain current stops while the
* replica cascode M4 keeps VCAS, and so the mirror and the gate, where they
* were. The cell also makes the banks' hold voltage, VHOLD.

.subckt syltune_blank RXEN GATE VCAS VCAS2 VHOLD VDD VSS

* RXEN inverter: RXB is high in blank. Small, since it drives three gates
* (about 0.25 pF in all); its 2.5 ns fall is inside the 20 ns between the
* burst's end and RXEN's rise.
XMIP RXB RXEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN RXB RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* blank unit, 9 MIMs of 28 um (14 pF), returned to VSS rather than SRC
* In blank M2 is cut and M1 holds its drain at SRC, so M2 sees the supply
* plus whatever pulls D1 below VSS. Across GATE and SRC the burst's loop
* current runs through Ls and swung SRC by 40 mV at 0 dBm and 285 MHz, which
* took M2 to 2.021 V at 1.98 V (14 pF there: 2.015 V). Returned to VSS, the
* loop current bypasses Ls, and 14 pF keeps the gate's swing small enough
* that M1 stays on through the trough (8 pF: 2.016 V, 14 pF: 1.987 V). The
* bottom plates sit on NB, so their capacitance to the substrate reaches
* GATE in receive only through the 14 pF.
XCB1 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB2 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB3 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB4 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB5 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB6 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB7 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB8 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB9 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* blank switch, 24 fingers of 5 um (120 um): about 9 ohm on, a fifth of the
* 14 pF's 40 ohm at 285 MHz; off it adds about 0.1 pF from GATE to VSS in
* receive, which the gate-source bank's fixed part gives back.
XSB NB GB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=17.4 pd=126.96 ps=126.96

* switch gate feed, 21 kohm as in the banks: the gate rides the swing in
* blank, so the on switch stays within the rating, and still falls in
* about 4 ns (21 kohm into about 0.18 pF) when RXEN rises.
XRGB RXB GB VSS sky130_fd_pr__res_high_po_0p35 l=21

* blank unit hold, 40 kohm to VSS: NB rests where the switch puts it, so it
* does not move when RXEN rises (held at VHOLD, NB recharged through the unit
* for over 1 us after blank and lifted the gate by 30 mV). NB follows the gate
* through the 14 pF as the supply comes up, and 165 kohm let it settle with a
* time constant of about 5 us, which held the drain current 6% low 20 us after
* the supply ramp. 40 kohm is a shunt at the gate like the 25 kohm feed.
XRHB NB VSS VSS sky130_fd_pr__res_high_po_0p35 l=40

* M2's gate switch, a pfet: VCAS sits at 0.785 of VDD, too high for an
* nfet's gate drive at 1.62 V. 20 um gives about 0.3 kohm, in series with
* the 3.6 pF decoupling on VCAS in receive. Off in blank with RXB at VDD.
XMPC VCAS2 RXB VCAS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=2.9 pd=23.16 ps=23.16

* M2's gate pull-down in blank, small: it only discharges M2's gate
* (about 0.3 pF)
XMNC VCAS2 RXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold voltage for the banks' off units, 0.66 of VDD from 27 and 53 kohm
* An off drain-bank unit's inner node swings about 0.67 V with OUT at -30 dBm
* and 1.98 V, so 1.31 V keeps its switch within the 2.0 V rating. Held as
* high as that allows, the off junctions add the least capacitance at code 0
* (at half of VDD they took 1.8 MHz from the codes' range). The on bits' hold
* resistors (165 kohm each) pull it down to about 0.4 of VDD with one bit off
* a bank, still enough to keep the junctions reverse-biased over the swing.
XRHU VDD VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=27
XRHD VHOLD VSS VSS sky130_fd_pr__res_high_po_0p35 l=53

* hold decoupling, 1.8 pF: the off units' signal currents return here and
* not into the other bank
XCH VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends syltune_blank
