AGOR start-up from a supply ramp, every range, and a change to the high range after a start in the near range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0 back=1
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vb 0 pwl(0 0 10u {vdd})
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 10u {rng*vdd})
rrng rs range 1k
* with back=0 the near pin stays high from the ramp and falls at 150 us
vnear ns 0 pwl(0 0 10u {nr*vdd} 150u {nr*vdd} 150.0002u {nr*vdd*back})
rnear ns near 1k
ipd 0 in dc 0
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
alterparam back=0
reset
tran 10n 210u 0 20n uic
wrdata startup_change.txt v(out) v(near)
.endc
.end
