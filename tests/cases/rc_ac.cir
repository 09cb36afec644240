* RC low-pass for the wrdata reader, AC
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
let vdb_out = db(v(out))
wrdata rc_ac.txt v(out) vdb_out v(out) * 2
.endc
.end
