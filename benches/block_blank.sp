* Receive enable alone: the blank unit in blank and in receive

* one cell blanking (RXEN at VSS) and one receiving (RXEN at VDD), GATE at
* its bias, VCAS at 0.785 of VDD as the bias block sets it
VDD vdd 0 {vdd}
VCAS vcas 0 {0.785*vdd}
VBLANK blank 0 dc 0.55 ac 1
VRECEIVE receive 0 dc 0.55 ac 1
XBLANK 0 blank vcas blank_vcas2 blank_hold vdd 0 syltune_blank
XRECEIVE vdd receive vcas receive_vcas2 receive_hold vdd 0 syltune_blank

* M2's gate and the hold voltage in both modes
.control
op
let blank_vcas2_v = v(blank_vcas2)
let receive_vcas2_v = v(receive_vcas2)
let vhold_v = v(receive_hold)
print blank_vcas2_v receive_vcas2_v vhold_v

* series capacitance and resistance from GATE to VSS at 285 MHz, where the
* unit is sized; in receive, the off capacitance that the input tank sees
ac lin 1 285e6 285e6
let w = 2*pi*285e6
let z = -1/i(vblank)
let blank_pf = real(-1e12/(w*imag(z)))
let blank_ohm = real(z)
let receive_ff = real(1e15*imag(-i(vreceive))/w)
print blank_pf blank_ohm receive_ff
.endc

.end
