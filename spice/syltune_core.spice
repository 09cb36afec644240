* Syltune cascode core

.subckt syltune_core RFIN GATE SRC OUT VCAS VCAS2 VDD VSS

* input device, 60 fingers of 5 um: 3 mA at gm/ID near 14, Cgs small beside the bank
* One finger's width with m as the count, as in syltune_bias, so that the
* mirror ratio does not hang on how ngspice reads nf.
XM1 D1 GATE SRC VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=60 mult=60
+ ad=0.725 as=0.725 pd=5.29 ps=5.29

* cascode, half of M1: isolates the gate tank from the drain tank. Its gate is
* VCAS2, which syltune_blank feeds from VCAS in receive and pulls to VSS in blank.
XM2 OUT VCAS2 D1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=30 mult=30
+ ad=0.725 as=0.725 pd=5.29 ps=5.29

* input DC block, 20 units of 1.8 pF: ten times the gate capacitance at code 15
XCB1 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB5 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB6 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB7 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB8 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB9 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB10 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB11 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB12 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB13 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB14 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB15 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB16 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB17 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB18 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB19 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB20 RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drain-tank load, 485 ohm: sets the loaded Q near 3 and so the gain
XRL OUT VDD VSS sky130_fd_pr__res_high_po_2p85 l=3

* cascode gate decoupling, 2 x 1.8 pF on VCAS: well over five times Cgs of M2,
* and the charge that recharges M2's gate after blank (a dip of about 0.1 V)
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends syltune_core
