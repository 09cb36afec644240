* Extracted cells with a p-channel finger where M1 belongs
.subckt syltune_core RFIN GATE SRC OUT VCAS VCAS2 VDD VSS
X0 SRC SRC SRC VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=54.25 ps=351.7 w=5 l=0.15
X1 d1 GATE SRC VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 SRC GATE d1 VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 OUT VCAS2 d1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 RFIN GATE sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 OUT VDD VSS sky130_fd_pr__res_high_po_2p85 l=3
C0 OUT VSS 12.5f
.ends syltune_core

.subckt syltune_gsbank GATE SRC CODE3 CODE2 CODE1 CODE0 VHOLD VSS
X0 n0 g0 SRC VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0 ps=0 w=5 l=0.15
X2 SRC g1 n1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 n2 g2 SRC VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 n3 g3 SRC VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 SRC g3 n3 VSS sky130_fd_pr__nfet_01v8
+ ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X6 GATE n3 sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7
.ends syltune_gsbank

.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VHOLD VDD VSS VSSD
X0 n0 CODE0 VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 VSSD CODE1 n1 VSSD sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 n2 CODE2 VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 n3 CODE3 VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 VSSD VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0 ps=0 w=5 l=0.15
.ends syltune_dbank

.subckt syltune_bias IREF GATE VCAS VDD VSS
XM3 MD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
.ends syltune_bias

.subckt syltune_blank RXEN GATE VCAS VCAS2 VHOLD VDD VSS
X0 rxb RXEN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 VSS RXEN rxb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 nb gb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 VSS gb nb VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 VCAS rxb VCAS2 VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 VCAS2 rxb VCAS VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 VCAS2 rxb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
X8 GATE nb sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X9 rxb gb VSS sky130_fd_pr__res_high_po_0p35 l=21
.ends syltune_blank
