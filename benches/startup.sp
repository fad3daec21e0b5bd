AGOR start-up from a supply ramp, every range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vb 0 pwl(0 0 10u {vdd})
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 10u {rng*vdd})
rrng rs range 1k
vnear ns 0 pwl(0 0 10u {nr*vdd})
rnear ns near 1k
ipd 0 in dc 0
cpd in 0 200f
rpd in 0 100meg
xdut in out range near iref vdd 0 agor_channel
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 400u 0 50n uic
wrdata startup_hi.txt v(out) v(in) v(iref)
alterparam rng=1
reset
tran 20n 400u 0 50n uic
wrdata startup_lo.txt v(out) v(in) v(iref)
alterparam nr=1
reset
tran 20n 400u 0 50n uic
wrdata startup_near.txt v(out) v(in) v(iref)
.endc
.end
