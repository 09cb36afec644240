* Syltune gate-source bank

.subckt syltune_gsbank GATE SRC CODE3 CODE2 CODE1 CODE0 VHOLD VSS

* fixed part, 0.62 pF: tunes the input just under the drain tank, as the extraction
* gives it with the blank unit's 0.25 pF off capacitance at the gate, which keeps
* the picker's line within 1 MHz of the peaks
XCF GATE SRC sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4

* bit 0, one unit: 136 fF MIM, 30 um switch, for a bank Q of 84 at ss
* and 85 C on the capacitance-only extraction. A wider one's off capacitance
* would take code 0's reach.
* Each unit's wiring, from Magic's RC extraction of the drawn cell with the unit
* alone: 0.6 to 1.0 ohm from the top plate to GATE, 4.1 to 6.4 ohm from the bottom
* plate to the switch drain, and 10.5 ohm (bit 0) to 13.6 ohm (a bit-3 unit's
* share of its bit) from the switch sources to SRC. Most of the last two lie
* in Magic's resistors from the finger contacts to the one point where it
* joins each device, which overstates them, since the contacts run along the
* whole finger.
XC0A GATE N0 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS0A N0 G0 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 1, two units
XC1A GATE N1 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS1A N1 G1 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC1B GATE N1 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS1B N1 G1 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 2, four units
XC2A GATE N2 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS2A N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2B GATE N2 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS2B N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2C GATE N2 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS2C N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC2D GATE N2 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS2D N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* bit 3, eight units
XC3A GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3A N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3B GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3B N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3C GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3C N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3D GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3D N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3E GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3E N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3F GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3F N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3G GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3G N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
XC3H GATE N3 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
XS3H N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74

* off-unit hold, 165 kohm to VHOLD (0.66 of VDD, from syltune_blank)
* An off unit's inner node rests at VHOLD, so that the switch's drain junction
* stays reverse-biased over the swing while its gate-drain and drain-source
* voltages stay within the 2.0 V rating (held at VDD, they reached 2.01 V at
* -30 dBm in and 1.98 V). The resistor is a shunt at the gate when off, so it
* is kept above 150 kohm for its noise.
XRH0 N0 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH1 N1 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH2 N2 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH3 N3 VHOLD VSS sky130_fd_pr__res_high_po_0p35 l=165

* switch gate feeds, 21 kohm: the gates ride the signal instead of loading it
XRG0 CODE0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG1 CODE1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG2 CODE2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG3 CODE3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=21

.ends syltune_gsbank
