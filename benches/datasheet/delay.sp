AGOR group delay and rise time, both ranges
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
iamb 0 in dc 20u
* a 2 uA step with 50 ps edges, held 30 ns, far faster than the channel's own rise
ipd 0 pd dc 0 ac 1 pwl(0 0 1u 0 1.00005u 2u 1.03u 2u 1.03005u 0)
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
op
ac dec 40 1e5 1e10
wrdata delay_ac_hi.txt v(out)
tran 0.01n 1.1u 0 0.05n
wrdata delay_tran_hi.txt v(out) i(vpd)
alterparam rng=1
reset
op
ac dec 40 1e5 1e10
wrdata delay_ac_lo.txt v(out)
tran 0.01n 1.1u 0 0.05n
wrdata delay_tran_lo.txt v(out) i(vpd)
.endc
.end
