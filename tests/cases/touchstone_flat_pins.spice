* Flat syltune_lna stand-in with RFIN and OUT swapped
.subckt syltune_lna OUT SRC RFIN IREF CODE3 CODE2 CODE1 CODE0 RXEN VDD VSS VSSD
R1 RFIN VSS 1k
.ends syltune_lna
