* Syltune gate-source bank

.subckt syltune_gsbank GATE SRC CODE3 CODE2 CODE1 CODE0 VDD VSS

* fixed part, 1.03 pF: tunes the input just under the drain tank, as the extraction
* gives it, which keeps the picker's line within 1 MHz of the peaks
XCF GATE SRC sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* bit 0, one unit: 124 fF MIM, 20 um switch for branch Q over 50 at ss and 85 C
XC0A GATE N0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS0A N0 G0 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 1, two units
XC1A GATE N1 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS1A N1 G1 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC1B GATE N1 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS1B N1 G1 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 2, four units
XC2A GATE N2 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS2A N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2B GATE N2 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS2B N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2C GATE N2 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS2C N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2D GATE N2 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS2D N2 G2 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 3, eight units
XC3A GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3A N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3B GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3B N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3C GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3C N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3D GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3D N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3E GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3E N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3F GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3F N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3G GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3G N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3H GATE N3 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS3H N3 G3 SRC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* off-unit hold, 165 kohm to VDD
* An off unit's inner node is pulled to VDD so that the switch junction stays
* reverse-biased on any swing. The resistor is a shunt at the gate when off, so
* it is kept above 150 kohm for its noise.
XRH0 N0 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH1 N1 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH2 N2 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH3 N3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165

* switch gate feeds, 21 kohm: the gates ride the signal instead of loading it
XRG0 CODE0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG1 CODE1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG2 CODE2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG3 CODE3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=21

.ends syltune_gsbank
