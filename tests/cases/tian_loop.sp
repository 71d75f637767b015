* Two-pole loop with a known return ratio, broken by the same Tian probe as the loop bench
.param probe_v=1 probe_i=0

* driver: transconductor into 10 kOhm and 1 nF, then a second pole, then a 1 kOhm output
gfirst 0 first x 0 1m
rfirst first 0 10k
cfirst first 0 1n
gsecond 0 second first 0 1m
rsecond second 0 1k
csecond second 0 1.592p
eout drive_int 0 second 0 -1
rout drive_int drive 1k

* the loop input is loaded by 9 kOhm, so the return ratio is 10 x 1 x 9/10 = 9 at DC
rin x 0 9k
vx x drive dc 0 ac {probe_v}
ix 0 x dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 10g
let vx = v(x)
let ix = i(vx)
wrdata tian_v.txt vx ix
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 100 10g
let vx = v(x)
let ix = i(vx)
wrdata tian_i.txt vx ix
.endc
.end
