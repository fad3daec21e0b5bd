AGOR near-range pulse gain against amplitude
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 {vdd} 1 {vdd})
rnear ns near 1k
iamb 0 in dc 20u
* 20 ns pulses of 10, 25, 50, 100, 150, 200, 300 and 400 uA, 0.6 us apart
ipd 0 pd pwl(0 0 1u 0 1.001u 10u 1.02u 10u 1.021u 0
+ 1.6u 0 1.601u 25u 1.62u 25u 1.621u 0
+ 2.2u 0 2.201u 50u 2.22u 50u 2.221u 0
+ 2.8u 0 2.801u 100u 2.82u 100u 2.821u 0
+ 3.4u 0 3.401u 150u 3.42u 150u 3.421u 0
+ 4.0u 0 4.001u 200u 4.02u 200u 4.021u 0
+ 4.6u 0 4.601u 300u 4.62u 300u 4.621u 0
+ 5.2u 0 5.201u 400u 5.22u 400u 5.221u 0)
vpd pd in 0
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
tran 0.1n 5.7u 0 0.25n
wrdata lin.txt v(out) i(vpd)
.endc
.end
