AGOR output settling after every change of range and near
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
* high, low, near, low, high, near, near with range high, high; 50 us each after 10 us
vrng rs 0 pwl(0 0 10u 0 10.0002u {vdd} 160u {vdd} 160.0002u 0 260u 0 260.0002u {vdd} 310u {vdd} 310.0002u 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 60u 0 60.0002u {vdd} 110u {vdd} 110.0002u 0 210u 0 210.0002u {vdd} 310u {vdd} 310.0002u 0)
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
tran 2n 360u 0 20n
wrdata range.txt v(out) v(range) v(near) v(stop)
.endc
.end
