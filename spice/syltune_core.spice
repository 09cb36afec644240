* Syltune cascode core

.subckt syltune_core RFIN GATE SRC OUT VCAS VDD VSS

* input device, 60 fingers of 5 um: 3 mA at gm/ID near 14, Cgs small beside the bank
XM1 D1 GATE SRC VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5 as=43.5 pd=317.4 ps=317.4

* cascode, half of M1: isolates the gate tank from the drain tank
XM2 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
+ ad=21.75 as=21.75 pd=158.7 ps=158.7

* input DC block, 8 x 4.6 pF: ten times the gate capacitance at code 15
XCB1 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB2 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB3 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB4 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB5 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB6 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB7 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XCB8 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* drain-tank load, 485 ohm: sets the loaded Q near 3 and so the gain
XRL OUT VDD VSS sky130_fd_pr__res_high_po_2p85 l=3

* cascode gate decoupling, 2 x 1.8 pF: well over five times Cgs of M2
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
CW1 GATE VSS 25f
CW2 D1 VSS 15f
CW3 OUT VSS 30f
CW4 RFIN VSS 40f

.ends syltune_core
