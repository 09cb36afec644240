* Drain bank ports with a ground of its own

.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VDD VSSD
XCF OUT VSSD sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
.ends syltune_dbank
