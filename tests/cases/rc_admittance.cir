* Known admittances for the model's parameter extraction
* shunt 1 kohm and 2 pF, series 20 ohm and 100 fF, and a noisy 10 kohm at 300 K
v1 a 0 dc 0 ac 1
r1 a 0 1k
c1 a 0 2p
v2 b 0 dc 0 ac 1
r2 b bx 20
c2 bx 0 100f
v3 c 0 dc 0 ac 0
r3 c 0 10k
h3 n 0 v3 1
.temp 26.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 34 235e6 400e6
wrdata rc_admittance.txt i(v1) i(v2)
noise v(n) v3 lin 2 315e6 315.0001e6 1
setplot noise1
wrdata rc_admittance_noise.txt onoise_spectrum
.endc
.end
