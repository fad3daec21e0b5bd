AGOR output glitch at each range change
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
* high range, low range from 2 us, back to the high range at 8 us
vrng rs 0 pwl(0 0 2u 0 2.0002u {vdd} 8u {vdd} 8.0002u 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
iamb 0 in dc 20u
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
tran 0.05n 14u 0 0.1n
wrdata glitch.txt v(out) v(range)
.endc
.end
