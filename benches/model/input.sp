AGOR model, input stage and bias with in, o1, g, vb11, nb and the servo's line held
.include "case.sp"
.include "op.sp"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng range 0 dc {rng*vdd}
vnear near 0 dc {nr*vdd}
vin in 0 dc {v_in} ac 0
vo1 o1 0 dc {v_o1} ac 0
vg g 0 dc {v_g} ac 0
vvb11 vb11 0 dc {v_vb11} ac 0
vibs ibs 0 dc {v_ibs}
* The noise of nb reaches g and vb11 together, which would spoil the split of M10's noise
* between them.  nb is held, and the model takes its noise as a source of its own.
vnb nb 0 dc {v_nb} ac 0
xinput in in o1 range near en sink sinkb sinkn rngb rng nr vb11 g pb pbs nb vdd 0 agor_input
xbias iref vb11 g o1ref vshare pb pbs nb ibs inr inr en vdd 0 agor_bias

* servo's line
* The servo drives sink in the high range, sinkb in the low range and sinkb with sinkn in the
* near range.  lines.sp, written for the range, drives that line through vsink and rests the
* other lines where the channel left them.
.include "lines.sp"

* port currents as voltages for .noise
hin nin 0 vin 1
ho1 no1 0 vo1 1
hg ng 0 vg 1
hvb11 nvb11 0 vvb11 1
hsum nsum 0 poly(2) vin vo1 0 1 1
hgate ngate 0 poly(2) vg vvb11 0 1 1
hnb nnb 0 vnb 1

* reference for .noise, which needs an input source
vnref nref 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print i(vin) i(vo1) i(vg) i(vvb11) i(vsink) i(vnb) > held.txt
alter @vin[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_in.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink)
alter @vin[acmag] = 0
alter @vo1[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_o1.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink)
alter @vo1[acmag] = 0
alter @vg[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_g.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink)
alter @vg[acmag] = 0
alter @vvb11[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_vb11.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink)
alter @vvb11[acmag] = 0
alter @vsink[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_sink.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink)
alter @vsink[acmag] = 0
alter @vnb[acmag] = 1
ac dec 20 1e5 1e10
wrdata y_nb.txt i(vin) i(vo1) i(vg) i(vvb11) i(vsink) i(vnb)
noise v(nin) vnref dec 20 1e5 1e10
setplot previous
wrdata n_in.txt onoise_spectrum
noise v(no1) vnref dec 20 1e5 1e10
setplot previous
wrdata n_o1.txt onoise_spectrum
noise v(ng) vnref dec 20 1e5 1e10
setplot previous
wrdata n_g.txt onoise_spectrum
noise v(nvb11) vnref dec 20 1e5 1e10
setplot previous
wrdata n_vb11.txt onoise_spectrum
noise v(nsum) vnref dec 20 1e5 1e10
setplot previous
wrdata n_sum.txt onoise_spectrum
noise v(ngate) vnref dec 20 1e5 1e10
setplot previous
wrdata n_gate.txt onoise_spectrum
noise v(nnb) vnref dec 20 1e5 1e10
setplot previous
wrdata n_nb.txt onoise_spectrum
.endc
.end
