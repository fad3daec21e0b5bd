AGOR timing comparator, pulses in the high range at the 3 mV code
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

* 5 ns pulses with 1 ns edges, 1 us apart: the eight amplitudes of the sweep from 2 uA to
* 200 uA, log-spaced, with 5 uA for the jitter and 10 uA for the delay in between
ipd 0 pd dc 0 ac 1 pwl(0 0
+ 1u 0 1.001u 2u 1.005u 2u 1.006u 0
+ 2u 0 2.001u 3.86u 2.005u 3.86u 2.006u 0
+ 3u 0 3.001u 5u 3.005u 5u 3.006u 0
+ 4u 0 4.001u 7.46u 4.005u 7.46u 4.006u 0
+ 5u 0 5.001u 10u 5.005u 10u 5.006u 0
+ 6u 0 6.001u 14.39u 6.005u 14.39u 6.006u 0
+ 7u 0 7.001u 27.79u 7.005u 27.79u 7.006u 0
+ 8u 0 8.001u 53.65u 8.005u 53.65u 8.006u 0
+ 9u 0 9.001u 103.6u 9.005u 103.6u 9.006u 0
+ 10u 0 10.001u 200u 10.005u 200u 10.006u 0)
vpd pd in 0
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr code=14
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* noise of the first stage's differential output, the node whose zero crossing is the decision
noise v(xdut.xcmp.o1p, xdut.xcmp.o1n) ipd dec 20 1e3 10e9 1
print onoise_total > cmp_noise.txt
setplot previous

tran 0.1n 10.5u 0.9u 0.2n
let decision = v(xdut.xcmp.o1p) - v(xdut.xcmp.o1n)
wrdata cmp.txt v(stop) i(vpd) decision
.endc
.end
