* Core alone: input device transconductance at its bias

* gate swept, VCAS at 0.785 of VDD as the bias block's divider sets it and
* VCAS2 joined to it as in receive, drain at VDD
VDD vdd 0 {vdd}
VOUT out 0 {vdd}
VCAS vcas 0 {0.785*vdd}
VG gate 0 0.5
RIN rfin 0 50
XCORE rfin gate 0 out vcas vcas vdd 0 syltune_core

* gm where the drain current is the 3 mA that the mirror sets
.control
dc VG 0.3 1.0 1m
let drain_ma = -1000*i(vout)
let slope_ms = deriv(drain_ma)
meas dc gate_v find v(gate) when drain_ma=3
meas dc gm_ms find slope_ms when drain_ma=3
let vgs_mv = 1000*gate_v
print vgs_mv gm_ms
.endc

.end
