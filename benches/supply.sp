AGOR supply current, low and near ranges
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1u 0 1.2u {vdd})
rrng rs range 1k
vnear ns 0 pwl(0 0 20u 0 20.0002u {vdd})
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
tran 2n 40u
meas tran idd avg i(vdd) from=10u to=20u
let idd_lo = -1000*idd
echo "idd_lo_ma = $&idd_lo"
meas tran iddn avg i(vdd) from=30u to=40u
let idd_near = -1000*iddn
echo "idd_near_ma = $&idd_near"
.endc
.end
