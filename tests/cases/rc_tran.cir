* RC low-pass driven by a 1 MHz sine, transient
v1 in 0 dc 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 5n
wrdata rc_tran.txt v(in) v(out)
.endc
.end
