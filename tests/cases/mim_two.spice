* mim_two, extracted by Magic
.subckt mim_two OUT n2 VSS
X0 OUT n2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 n2 OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 OUT n2 20f
Cw1 OUT VSS 4.55927e-14
.ends mim_two
