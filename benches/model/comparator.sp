AGOR model, comparator with out driven at the channel's level
.include "case.sp"
.include "op.sp"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vnb nb 0 dc {v_nb}
vpb pb 0 dc {v_pb}
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr code=14

* small signal, noise, and a ramp past the threshold and back
vout out 0 dc {v_out} ac 1 pwl(0 {v_out} 1u {v_out} 4u {v_out + 15m} 7u {v_out - 5m})
xcmp out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd 0 agor_comparator
cstop stop 0 20f

* a 20 mV step with a 0.1 ns edge, for the delay at large overdrive
vstep outs 0 dc {v_out} pwl(0 {v_out} 1u {v_out} 1.0001u {v_out + 20m})
xcmps outs stops thr0 thr1 thr2 thr3 thr4 nb pb vdd 0 agor_comparator
cstops stops 0 20f

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
let rest = v(out) - v(xcmp.base)
print rest > held.txt
ac dec 20 10 1e10
let inp = v(xcmp.p)
let base = v(xcmp.base)
let decision = v(xcmp.o1p) - v(xcmp.o1n)
wrdata ac.txt inp base decision
noise v(xcmp.o1p, xcmp.o1n) vout dec 20 1e5 1e10
setplot previous
wrdata noise.txt inoise_spectrum
tran 0.05n 7u 0 0.5n
let difference = v(out) - v(xcmp.base)
wrdata ramp.txt difference v(stop)
wrdata step.txt v(outs) v(stops)
.endc
.end
