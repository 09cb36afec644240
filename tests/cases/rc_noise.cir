* Noiseless 50 ohm source into a 50 ohm load at 290 K, noise and gain
v1 emf 0 dc 0 ac 1
rs emf out 50 noisy=0
rl out 0 50
c1 out 0 10p
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 10 1meg 1g
setplot noise1
wrdata rc_noise.txt onoise_spectrum
ac dec 10 1meg 1g
wrdata rc_noise_gain.txt v(out)
destroy all
noise v(out) v1 lin 2 1e6 1.0001e6 1
setplot noise1
wrdata rc_noise_all.txt all
.endc
.end
