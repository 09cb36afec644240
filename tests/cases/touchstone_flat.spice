* Flat syltune_lna stand-in
.subckt syltune_lna RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 RXEN VDD VSS VSSD
R1 RFIN VSS 1k
.ends syltune_lna
