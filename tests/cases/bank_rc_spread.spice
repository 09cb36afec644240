* Two nets with resistor nodes: SRC holds 17 fF to VSS on its three nodes, of
* which 10 fF copy its coupling to GATE, so 7 fF of them are its own.
.subckt syltune_gsbank_rc GATE SRC VSS
R0 SRC SRC.n0 0.3
R1 SRC.n0 SRC.t1 0.2
R2 GATE GATE.n0 0.1
C0 SRC GATE 10f
C1 SRC.n0 VSS 8f
C2 SRC.t1 VSS 4f
C3 SRC VSS 5f
C4 GATE.n0 VSS 9f
.ends
