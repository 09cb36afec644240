* Leaf stand-ins without the blank cell
.subckt syltune_core RFIN GATE SRC OUT VCAS VCAS2 VDD VSS
.ends syltune_core
.subckt syltune_gsbank GATE SRC CODE3 CODE2 CODE1 CODE0 VHOLD VSS
.ends syltune_gsbank
.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VHOLD VDD VSS VSSD
.ends syltune_dbank
.subckt syltune_bias IREF GATE VCAS VDD VSS
.ends syltune_bias
