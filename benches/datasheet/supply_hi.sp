AGOR supply current, high range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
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
* leaves its vector undefined, so it is preset and printed only once it has moved.
tran 2n 20u
let idd = 1e99
meas tran idd avg i(vdd) from=10u to=20u >> meas.log
if idd < 1e98
  let idd_hi = -1000*idd
  echo "idd_hi_ma = $&idd_hi"
end
.endc
.end
