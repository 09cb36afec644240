* Bias alone: mirror ratio into the core

* 100 uA into IREF from VDD, the bias's VCAS on both cascode gates as in
* receive, OUT at VDD and SRC at VSS as the board holds them at DC
VDD vdd 0 {vdd}
VOUT out 0 {vdd}
IREF vdd iref 100u
RIN rfin 0 50
XBIAS iref gate vcas vdd 0 syltune_bias
XCORE rfin gate 0 out vcas vcas vdd 0 syltune_core

* M1's drain current over the reference; OUT at VDD leaves RL without current
.control
op
let drain_ma = -1000*i(vout)
let mirror_ratio = -i(vout)/100u
let gate_v = v(gate)
let vcas_v = v(vcas)
let md_v = v(xbias.md)
let d1_v = v(xcore.d1)
print drain_ma mirror_ratio gate_v vcas_v md_v d1_v
.endc

.end
