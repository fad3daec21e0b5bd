AGOR supply rejection, both ranges
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0
vdd vdd 0 dc {vdd} ac 1
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 {rng*vdd} 1 {rng*vdd})
rrng rs range 1k
vnear ns 0 pwl(0 {nr*vdd} 1 {nr*vdd})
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

* meas would print its own "name = value" line, so it writes to meas.log instead. A failed meas
* leaves its vector undefined, so each is preset and printed only once it has moved.
op
ac dec 40 1e5 1e9
let psr_hi_1m = 1e99
let psr_hi_100m = 1e99
meas ac psr_hi_1m find vdb(out) at=1e6 >> meas.log
meas ac psr_hi_100m find vdb(out) at=1e8 >> meas.log
if psr_hi_1m < 1e98
  echo "psr_hi_1m_db = $&psr_hi_1m"
end
if psr_hi_100m < 1e98
  echo "psr_hi_100m_db = $&psr_hi_100m"
end

alterparam rng=1
reset
op
ac dec 40 1e5 1e9
let psr_lo_1m = 1e99
let psr_lo_100m = 1e99
meas ac psr_lo_1m find vdb(out) at=1e6 >> meas.log
meas ac psr_lo_100m find vdb(out) at=1e8 >> meas.log
if psr_lo_1m < 1e98
  echo "psr_lo_1m_db = $&psr_lo_1m"
end
if psr_lo_100m < 1e98
  echo "psr_lo_100m_db = $&psr_lo_100m"
end
.endc
.end
