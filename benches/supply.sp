AGOR supply current, low range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1u 0 1.2u {vdd})
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
ipd 0 in dc 0
cpd in 0 200f
rpd in 0 100meg
xdut in out range near iref vdd 0 agor_channel
cload out 0 100f

.control
set num_threads=1
tran 2n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_lo = -1000*idd
echo "idd_lo_ma = $&idd_lo"
.endc
.end
