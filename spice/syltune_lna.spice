* Syltune LNA top

.subckt syltune_lna RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 RXEN VDD VSS VSSD
XCORE RFIN GATE SRC OUT VCAS VCAS2 VDD VSS syltune_core
XGSBANK GATE SRC CODE3 CODE2 CODE1 CODE0 VHOLD VSS syltune_gsbank
XDBANK OUT CODE3 CODE2 CODE1 CODE0 VHOLD VDD VSS VSSD syltune_dbank
XBIAS IREF GATE VCAS VDD VSS syltune_bias
XBLANK RXEN GATE VCAS VCAS2 VHOLD VDD VSS syltune_blank

.ends syltune_lna
