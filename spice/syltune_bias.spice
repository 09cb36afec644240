* Syltune bias

.subckt syltune_bias IREF GATE VCAS VDD VSS

* mirror, 2 fingers of 5 um beside M1's 60, so 100 uA sets 3 mA
* The ratio is set by the finger count alone: each line gives one finger's
* width and m counts the fingers, as the layout draws them. ngspice picks the
* model bin by w/nf only under ngbehavior=hsa and by w otherwise, and the kit
* scales a corner's threshold shift by w, so w=10 nf=2 against w=300 nf=60
* moved the ratio with both. mult gives the whole device's mismatch, because
* m copies share one draw.
XM3 MD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2
+ ad=0.825 as=0.825 pd=5.33 ps=5.33

* replica cascode, one finger of M2: holds the mirror's drain where M1's drain sits
XM4 IREF VCAS MD VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate reference, a divider at 0.785 of VDD: M2's drain-source voltage
* is OUT less D1, and OUT swings about VDD, so D1 must rise with the supply.
* It puts D1 near 0.70 V at 1.98 V (M2 within 2.0 V at -30 dBm in) and
* near 0.34 V at 1.62 V and -40 C (M1 still saturated). M4's drain, the
* mirror node, then sits only 0.12 V above its source at ff_n40C_1v98_rchigh,
* so M4 leaves saturation, MD falls 0.11 V under D1 and the ratio reads 34.5
* there against 31.3 at typical. 24 kohm of source resistance into the
* 3.6 pF decoupling in the core recharges M2's gate in 0.09 us after blank.
XRV VDD VCAS VSS sky130_fd_pr__res_high_po_0p35 l=30
XRD VCAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=110.01

* feed to the gate, 25 kohm: the gate's DC settles through it into CB, the
* gate and the blank unit (about 60 pF) with a time constant of 1.5 us, and
* its noise stays near 0.035 of F. At 44 kohm the blank unit's 14 pF took the
* start-up to 2.7% off the settled current 20 us after the supply ramp.
XRF IREF GATE VSS sky130_fd_pr__res_high_po_0p35 l=24

* mirror node bypass, 1.8 pF
XCM IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends syltune_bias
