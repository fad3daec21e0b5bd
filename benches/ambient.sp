AGOR output shift with ambient photocurrent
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
ipd 0 in dc 0
iamb 0 in dc 0
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
dc iamb 0 40u 20u
meas dc hi0 find v(out) at=0
meas dc hi20 find v(out) at=20u
meas dc hi40 find v(out) at=40u
let shift_hi = 1000*(hi20 - hi0)
let shift_hi40 = 1000*(hi40 - hi0)
echo "shift_hi_mv = $&shift_hi"
echo "shift_hi_40u_mv = $&shift_hi40"
alterparam rng=1
reset
dc iamb 0 40u 20u
meas dc lo0 find v(out) at=0
meas dc lo20 find v(out) at=20u
meas dc lo40 find v(out) at=40u
let shift_lo = 1000*(lo20 - lo0)
let shift_lo40 = 1000*(lo40 - lo0)
echo "shift_lo_mv = $&shift_lo"
echo "shift_lo_40u_mv = $&shift_lo40"
alterparam nr=1
reset
dc iamb 0 40u 20u
meas dc near0 find v(out) at=0
meas dc near20 find v(out) at=20u
meas dc near40 find v(out) at=40u
let shift_near = 1000*(near20 - near0)
let shift_near40 = 1000*(near40 - near0)
echo "shift_near_mv = $&shift_near"
echo "shift_near_40u_mv = $&shift_near40"
.endc
.end
