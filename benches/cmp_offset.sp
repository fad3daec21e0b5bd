AGOR timing comparator threshold at the 0 mV code
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
iamb 0 in dc 20u

* the ramp of the threshold bench, once
ipd 0 pd pwl(0 0 0.3u 0 0.6u -5u 1.6u 10u 1.8u 0)
vpd pd in 0
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr code=8
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
* the default reltol left 0.2 mV of numerical scatter in the thresholds
option reltol=1e-5
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 1n
wrdata cmpoffset.txt v(stop) v(xdut.xcmp.q) v(xdut.xcmp.base) v(thr0) v(thr1) v(thr2) v(thr3) v(thr4)
.endc
.end
