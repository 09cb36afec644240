* One-way RC two-port for the S-parameter reader
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 100
cin in 0 2p
rf in out 1k
g1 0 out in 0 40m
rout out 0 200
cout out 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 10 1meg 4g
wrdata rc_sp.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
