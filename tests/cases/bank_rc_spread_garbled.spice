* A capacitor between two resistor nodes, which Magic's spread copies never hold
.subckt syltune_gsbank_rc GATE SRC VSS
R0 SRC SRC.n0 0.3
R2 GATE GATE.n0 0.1
C0 SRC GATE 10f
C1 SRC.n0 GATE.n0 8f
.ends
