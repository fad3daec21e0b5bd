AGOR model, post-amplifier with o1 held, into the comparator and 100 fF
.include "case.sp"
.include "op.sp"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vo1 o1 0 dc {v_o1} ac 0
vshare vshare 0 dc {v_vshare}
vpb pb 0 dc {v_pb}
xpostamp o1 out vshare pb vdd 0 agor_postamp
cload out 0 100f
vnb nb 0 dc {v_nb}
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr code=14
xcmp out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd 0 agor_comparator
cstop stop 0 20f
cw_out out 0 5f $ agor_channel's route from out to the comparator
iout 0 out dc 0 ac 0

* reference for .noise, which needs an input source
vnref nref 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print v(out) > held.txt
alter @vo1[acmag] = 1
ac dec 20 1e5 1e10
wrdata gain.txt v(out) i(vo1)
alter @vo1[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1e5 1e10
wrdata output.txt v(out)
noise v(out) vnref dec 20 1e5 1e10
setplot previous
wrdata n_out.txt onoise_spectrum
.endc
.end
