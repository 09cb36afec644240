* Gate-source bank alone: capacitance steps and Q

* one bank at each of codes 0, 1, 2, 4, 8 and 15, GATE at its bias over SRC,
* the off units held at 0.66 of VDD, as syltune_blank holds them with no bit on
VDD vdd 0 {vdd}
VHOLD hold 0 {0.66*vdd}
VON on 0 {vdd}
VT0 t0 0 dc 0.55 ac 1
VT1 t1 0 dc 0.55 ac 1
VT2 t2 0 dc 0.55 ac 1
VT4 t4 0 dc 0.55 ac 1
VT8 t8 0 dc 0.55 ac 1
VT15 t15 0 dc 0.55 ac 1
X0 t0 0 0 0 0 0 hold 0 syltune_gsbank
X1 t1 0 0 0 0 on hold 0 syltune_gsbank
X2 t2 0 0 0 on 0 hold 0 syltune_gsbank
X4 t4 0 0 on 0 0 hold 0 syltune_gsbank
X8 t8 0 on 0 0 0 hold 0 syltune_gsbank
X15 t15 0 on on on on hold 0 syltune_gsbank

* Each bit's step is its bank's susceptance less that of code 0. The Q of the
* switched part is its susceptance at code 15 over the whole bank's
* conductance there, at 345 MHz, where the switches' 1/(w*Ron*C) is least.
.control
ac lin 1 345e6 345e6
let w = 2*pi*345e6
let y0 = -i(vt0)
let step0 = -i(vt1) - y0
let step1 = -i(vt2) - y0
let step2 = -i(vt4) - y0
let step3 = -i(vt8) - y0
let y15 = -i(vt15)

* capacitance at code 0 and the steps of bits 0 and 3
let code0_ff = real(1e15*imag(y0)/w)
let step0_ff = real(1e15*imag(step0)/w)
let step3_ff = real(1e15*imag(step3)/w)
let span_ff = real(1e15*imag(y15 - y0)/w)

* largest error of a bit's step against its binary weight of bit 0's
let error1 = 100*abs(imag(step1)/(2*imag(step0)) - 1)
let error2 = 100*abs(imag(step2)/(4*imag(step0)) - 1)
let error3 = 100*abs(imag(step3)/(8*imag(step0)) - 1)
let error12 = (error1 + error2 + abs(error1 - error2))/2
let weight_error_pct = real((error12 + error3 + abs(error12 - error3))/2)

* Q of the switched capacitance at code 15
let switched_q = real(imag(y15 - y0)/real(y15))
print code0_ff step0_ff step3_ff span_ff weight_error_pct switched_q
.endc

.end
