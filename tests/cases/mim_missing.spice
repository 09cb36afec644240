* mim_missing, extracted by Magic
.subckt mim_missing OUT n1 VSS
X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7
Cw0 OUT VSS 4.55927e-14
Cw1 VSS n1 1.82178e-14
.ends mim_missing
