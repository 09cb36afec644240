* Syltune LNA top

.subckt syltune_lna RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 VDD VSS
XCORE RFIN GATE SRC OUT VCAS VDD VSS syltune_core
XGSBANK GATE SRC CODE3 CODE2 CODE1 CODE0 VDD VSS syltune_gsbank
XDBANK OUT CODE3 CODE2 CODE1 CODE0 VDD VSS syltune_dbank
XBIAS IREF GATE VCAS VDD VSS syltune_bias
.ends syltune_lna
