* The cells of bench curves
* syltune_core, extracted by Magic
.subckt syltune_core RFIN GATE SRC OUT VCAS VDD VSS
.ends
* syltune_gsbank, extracted by Magic
.subckt syltune_gsbank GATE SRC CODE3 CODE2 CODE1 CODE0 VDD VSS
.ends
* syltune_dbank, extracted by Magic
.subckt syltune_dbank OUT CODE3 CODE2 CODE1 CODE0 VDD VSS
.ends
* syltune_bias
.subckt syltune_bias IREF GATE VCAS VDD VSS
.ends
