AGOR model, channel operating point
.include "$ROOT/cells/agor_channel.spice"
.include "case.sp"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 {rng*vdd} 1 {rng*vdd})
rrng rs range 1k
vnear ns 0 pwl(0 {nr*vdd} 1 {nr*vdd})
rnear ns near 1k
iamb 0 in dc {ambient}
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
set numdgt=12
op
print v(in) v(xdut.xcore.o1) v(xdut.xcore.g) v(xdut.ota) v(xdut.xcore.sink) v(xdut.xcore.sinkb) v(xdut.xcore.sinkn) v(xdut.xcore.vb11) v(xdut.pb) v(xdut.xcore.pbs) v(xdut.nb) v(xdut.xcore.ibs) v(xdut.xcore.o1ref) v(xdut.xcore.vshare) v(out) > op.txt
.endc
.end
