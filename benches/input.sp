AGOR input stage, photodiode current to o1, high range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/cells/agor_postamp.spice"
.include "$ROOT/cells/agor_servo.spice"
.include "$ROOT/cells/agor_bias.spice"
.include "$ROOT/cells/agor_comparator.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
ipd 0 in dc 0 ac 1
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e5 1e10
wrdata input_hi.txt v(xdut.xcore.o1)
.endc
.end
