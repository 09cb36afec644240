* Syltune receive enable

* RXEN at VDD receives; RXEN at VSS blanks the amplifier while the reader
* transmits. In blank the blank unit's 8 pF across GATE and SRC detunes the
* input without touching the gate's DC, and M2's own gate, VCAS2, is cut
* from VCAS and pulled to VSS, so that the drain current stops while the
* replica cascode M4 keeps VCAS, and so the mirror and the gate, where they
* were. The cell also makes the banks' hold voltage, VHOLD.

.subckt syltune_blank RXEN GATE SRC VCAS VCAS2 VHOLD VDD VSS

* RXEN inverter: RXB is high in blank. Small, since it drives three gates
* (about 0.25 pF in all); its 2.5 ns fall is inside the 20 ns between the
* burst's end and RXEN's rise.
XMIP RXB RXEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN RXB RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* blank unit, 5 MIMs of 28 um (7.9 pF): sized at 285 MHz, where at 0 dBm in
* it leaves about 0.2 V from gate to source. The bottom plates sit on NB,
* the switch's side, so that their capacitance to the substrate reaches
* GATE in receive only through the 8 pF (about 90 fF, in the S11 budget).
XCB1 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB2 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB3 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB4 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB5 GATE NB sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* blank switch, 24 fingers of 5 um (120 um): about 9 ohm on, an eighth of
* the 8 pF's 70 ohm at 285 MHz; off it adds about 0.1 pF across GATE and
* SRC in receive, which the gate-source bank's fixed part gives back.
XSB NB GB SRC VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=17.4 pd=126.96 ps=126.96

* switch gate feed, 21 kohm as in the banks: the gate rides SRC's ripple in
* blank, so the on switch stays within the rating, and still falls in
* about 4 ns (21 kohm into about 0.18 pF) when RXEN rises.
XRGB RXB GB VSS sky130_fd_pr__res_high_po_0p35 l=21

* blank unit hold, 165 kohm to SRC: NB rests where the switch puts it, so it
* does not move when RXEN rises (held at VHOLD, NB recharged through the 8 pF
* for over 1 us after blank and lifted the gate by 30 mV). It swings with the
* gate in receive, a few tens of millivolts, far from forward-biasing the
* switch's junction. A shunt at the gate when off, so above 150 kohm.
XRHB NB SRC VSS sky130_fd_pr__res_high_po_0p35 l=165

* M2's gate switch, a pfet: VCAS sits at 0.785 of VDD, too high for an
* nfet's gate drive at 1.62 V. 20 um gives about 0.3 kohm, in series with
* the 3.6 pF decoupling on VCAS in receive. Off in blank with RXB at VDD.
XMPC VCAS2 RXB VCAS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=2.9 pd=23.16 ps=23.16

* M2's gate pull-down in blank, small: it only discharges M2's gate
* (about 0.3 pF)
XMNC VCAS2 RXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold voltage for the banks' off units, half of VDD from 40 kohm each way:
* an off unit's inner node then swings about mid-supply and keeps its
* switch within the rating. The on bits' hold resistors (165 kohm each, up
* to 6 with a bit off) pull it down to about 0.3 of VDD, still enough to
* keep the drain junctions reverse-biased over the swing at -30 dBm.
XRHU VDD VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=40
XRHD VHOLD VSS VSS sky130_fd_pr__res_high_po_0p35 l=40

* hold decoupling, 1.8 pF: the off units' signal currents return here and
* not into the other bank
XCH VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends syltune_blank
