AGOR recovery from a 100 uA overload pulse, both ranges
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 {rng*vdd} 1 {rng*vdd})
rrng rs range 1k
vnear ns 0 pwl(0 {nr*vdd} 1 {nr*vdd})
rnear ns near 1k
iamb 0 in dc 20u
ipd 0 pd pwl(0 0 0.5u 0 0.501u 100u 0.52u 100u 0.521u 0)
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
tran 0.05n 8u 0 0.1n
wrdata overload_hi.txt v(out) i(vpd)
alterparam rng=1
reset
tran 0.05n 8u 0 0.1n
wrdata overload_lo.txt v(out) i(vpd)
.endc
.end
