AGOR pulse transimpedance through range and near changes
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
* high range, low range from 2.5 us, high range again from 4 us, near range from 6 us
vrng rs 0 pwl(0 0 2.5u 0 2.5002u {vdd} 4u {vdd} 4.0002u 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 6u 0 6.0002u {vdd})
rnear ns near 1k
iamb 0 in dc 20u
* 5 uA pulses of 20 ns at 1, 3.5 and 5 us, a 100 uA overload at 1.5 us, a 50 uA near-range pulse at 7 us
ipd 0 pd pwl(0 0 1u 0 1.001u 5u 1.02u 5u 1.021u 0
+ 1.5u 0 1.501u 100u 1.52u 100u 1.521u 0
+ 3.5u 0 3.501u 5u 3.52u 5u 3.521u 0
+ 5u 0 5.001u 5u 5.02u 5u 5.021u 0
+ 7u 0 7.001u 50u 7.02u 50u 7.021u 0)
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
tran 0.1n 7.5u 0 0.25n
wrdata pulse.txt v(out) i(vpd) v(range) v(near)
.endc
.end
