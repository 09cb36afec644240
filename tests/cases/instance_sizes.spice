* Instance sizes for the spread record's reader

.subckt sizes A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=60 mult=60
+ ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4 A B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
XRF A B VSS sky130_fd_pr__res_high_po_0p35 l=24
.ends sizes
