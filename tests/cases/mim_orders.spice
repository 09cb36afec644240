* mim_same, extracted by Magic
.subckt mim_same GATE n0 VSS
X0 GATE n0 sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7
Cw0 GATE n0 7.03533e-15
Cw1 GATE VSS 3.13638e-14
.ends mim_same

* mim_swapped, extracted by Magic
.subckt mim_swapped GATE n0 VSS
X0 n0 GATE sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7
Cw0 GATE n0 7.03533e-15
Cw1 GATE VSS 3.13638e-14
.ends mim_swapped
