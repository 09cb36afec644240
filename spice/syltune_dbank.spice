* Syltune drain bank

* The bank returns the drain tank's current on its own ground, VSSD, bonded
* apart from VSS. Each switch column sits in a deep n-well stripe tied to VDD,
* whose p-well, ring taps and switch sources are VSSD, and the fixed MIM and the
* decoupling return there too. The resistors sit on the substrate, which a tap
* ring around the cell ties to VSS. So LVS sees VSS (substrate) and VSSD (the
* isolated p-wells) as two nets, and the one substrate only through the
* junction capacitance of the stripes (about 0.6 pF to VDD), which the
* extraction carries.

.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VHOLD VDD VSS VSSD

* fixed part, 62 fF: sets code 0 with the load, Ld and the extracted wiring,
* and with the off units' junctions at VHOLD
XCF OUT VSSD sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* bit 0, one unit: 168 fF MIM, 30 um switch, for a bank Q of 70 at ss
* and 85 C on the capacitance-only extraction. A wider one's off capacitance
* would take code 0's reach.
* Each unit's wiring, from Magic's RC extraction of the drawn cell with the unit
* alone: 0.6 to 1.0 ohm from the top plate to OUT, 4.1 to 6.4 ohm from the bottom
* plate to the switch drain, and 10.6 ohm (bit 0) to 13.9 ohm (a bit-3 unit's
* share of its bit) from the switch sources to VSSD. Most of the last two lie
* in Magic's resistors from the finger contacts to the one point where it
* joins each device, which overstates them, since the contacts run along the
* whole finger.
XC0A OUT N0 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS0A N0 CODE0 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 1, two units
XC1A OUT N1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS1A N1 CODE1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC1B OUT N1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS1B N1 CODE1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 2, four units
XC2A OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS2A N2 CODE2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2B OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS2B N2 CODE2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2C OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS2C N2 CODE2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2D OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS2D N2 CODE2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 3, eight units
XC3A OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3A N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3B OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3B N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3C OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3C N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3D OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3D N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3E OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3E N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3F OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3F N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3G OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3G N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3H OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XS3H N3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* off-unit hold, 165 kohm to VHOLD (0.66 of VDD, from syltune_blank)
* OUT swings several hundred millivolts about VDD, and an off unit's inner
* node follows it through the MIM. Resting at VHOLD it keeps the switch's
* drain junction reverse-biased over the swing and stays within the 2.0 V
* rating (held at VDD, the off switch saw 2.65 V from
* drain to source at -30 dBm in, 1.98 V and -40 C). Above 150 kohm the
* resistor adds no noise of note.
XRH0 N0 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH1 N1 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH2 N2 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH3 N3 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165

* switch gates straight on the code pins, with no feed resistor
* Behind 21 kohm the on switches' gates floated at RF and took up to 70 mV of
* OUT's swing from the off units' gate lines and inner nodes beside them, which
* took them past the 2.0 V rating at -30 dBm and 1.98 V. On the pins they sit
* behind the board's 1 kohm code drivers.

* supply decoupling, 6 x 1.8 pF
* RL returns part of the tank current to VDD on chip. The decoupling sends it
* back on VSSD, because behind 1 nH bond wires the stripes' capacitance from VDD
* to VSS alone coupled the output into the core's ground (K near 1 at 3 GHz).
XCD0 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 VDD VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends syltune_dbank
