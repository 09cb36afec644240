* mim_garbled, extracted by Magic
.subckt mim_garbled OUT n1 VSS
X0 OUT n1 sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7
Cw0 OUT n1 1.70811e-1x4
Cw1 OUT VSS 4.55927e-14
.ends mim_garbled
