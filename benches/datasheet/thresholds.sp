AGOR input thresholds of the range and near pins
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param pin=0
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
* each pin in turn rises slowly to vdd and falls back, the other held low
vrng rs 0 pwl(0 0 1u 0 5u {(1-pin)*vdd} 6u {(1-pin)*vdd} 10u 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1u 0 5u {pin*vdd} 6u {pin*vdd} 10u 0)
rnear ns near 1k
iamb 0 in dc 20u
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

* rngb and nr are ports of agor_input, so they exist on the extracted core as well
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 2n
wrdata threshold_range.txt v(range) v(xdut.xcore.rngb) v(vdd)
alterparam pin=1
reset
tran 1n 10u 0 2n
wrdata threshold_near.txt v(near) v(xdut.xcore.nr) v(vdd)
.endc
.end
