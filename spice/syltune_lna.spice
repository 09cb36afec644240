* Syltune LNA top

.subckt syltune_lna RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 RXEN VDD VSS VSSD
XCORE RFIN GATE SRC OUT VCAS VCAS2 VDD VSS syltune_core
XGSBANK GATE SRC CODE3 CODE2 CODE1 CODE0 VHOLD VSS syltune_gsbank
XDBANK OUT CODE3 CODE2 CODE1 CODE0 VHOLD VDD VSS VSSD syltune_dbank
XBIAS IREF GATE VCAS VDD VSS syltune_bias
XBLANK RXEN GATE VCAS VCAS2 VHOLD VDD VSS syltune_blank

* estimated loads of the routes between the cells, which are not drawn
CW1 GATE VSS 20f
CW2 SRC VSS 20f
CW3 OUT VSS 20f
CW4 RFIN VSS 10f
CW5 VCAS VSS 5f
CW6 VCAS2 VSS 5f
CW7 VHOLD VSS 10f
.ends syltune_lna
