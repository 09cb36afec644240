* mim_too_little, extracted by Magic
.subckt mim_too_little OUT n1 VSS
X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7
Cw0 OUT n1 6.0e-15
Cw1 OUT VSS 4.55927e-14
.ends mim_too_little
