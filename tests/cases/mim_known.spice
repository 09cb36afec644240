* mim_core, extracted by Magic
.subckt mim_core RFIN GATE VCAS VSS
X0 RFIN GATE sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7
X2 OUT VCAS d1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 GATE RFIN 1e-13
Cw1 GATE VSS 3.1324e-13
Cw2 RFIN VSS 2.48871e-14
.ends mim_core

* mim_bias
.subckt mim_bias IREF VSS
XCM IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CW1 IREF VSS 20f
.ends mim_bias
