* Syltune drain bank

.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VDD VSS

* fixed part, 187 fF: sets code 0 with the load, Ld and the extracted wiring
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* bit 0, one unit: 158 fF MIM, 20 um switch for branch Q over 50 at ss and 85 C
XC0A OUT N0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS0A N0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 1, two units
XC1A OUT N1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS1A N1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC1B OUT N1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS1B N1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 2, four units
XC2A OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS2A N2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2B OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS2B N2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2C OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS2C N2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC2D OUT N2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS2D N2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bit 3, eight units
XC3A OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3A N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3B OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3B N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3C OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3C N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3D OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3D N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3E OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3E N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3F OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3F N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3G OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3G N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XC3H OUT N3 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS3H N3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* off-unit hold, 165 kohm to VDD
* OUT swings several hundred millivolts about VDD. An off unit's inner node
* follows it through the MIM, so it is held at VDD to keep the switch junction
* reverse-biased. Above 150 kohm the resistor adds no noise of note.
XRH0 N0 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH1 N1 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH2 N2 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165
XRH3 N3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=165

* switch gate feeds, 21 kohm: the gates ride the swing instead of loading it
XRG0 CODE0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG1 CODE1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG2 CODE2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=21
XRG3 CODE3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=21

.ends syltune_dbank
