* Syltune bias

.subckt syltune_bias IREF GATE VCAS VDD VSS

* mirror, 2 fingers of 5 um: M1 over 30, so 100 uA sets 3 mA
XM3 MD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica cascode, M2 over 30: holds the mirror's drain where M1's drain sits
XM4 IREF VCAS MD VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate reference, narrow and long: about 1.15 V at 20 uA
XM5 VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRV VDD VCAS VSS sky130_fd_pr__res_high_po_0p35 l=30

* feed to the gate: 44 kohm keeps its noise near 0.02 of F
XRF IREF GATE VSS sky130_fd_pr__res_high_po_0p35 l=43

* mirror node bypass, 1.8 pF
XCM IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW1 IREF VSS 20f
CW2 MD VSS 5f

.ends syltune_bias
