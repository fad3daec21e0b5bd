.subckt agor_core in fb inr fbr out range near iref ota otai nb pb vdd vss
xinput in fb o1 range near en sink sinkb sinkn rngb rng nr vb11 g pb pbs nb vdd vss agor_input
xpostamp o1 out vshare pb vdd vss agor_postamp
* the servo holds o1 at the replica's o1, so the post-amplifier's offset stays out of I11
xservo o1ref o1 ota otai sink sinkb sinkn rngb rng nr ibs vdd vss agor_servo
xbias iref vb11 g o1ref vshare pb pbs nb ibs inr fbr en vdd vss agor_bias

* routes between blocks, estimated; the wiring inside the drawn blocks comes from extraction
cw_in in vss 10f $ in from the photodiode to agor_input, about 50 um
cw_o1 o1 vss 5f $ o1 from agor_input to agor_postamp, about 25 um
cw_sink sink vss 5f $ sinks from the servo
cw_sinkb sinkb vss 5f
cw_sinkn sinkn vss 5f
cw_vb11 vb11 vss 5f $ vb11 from the bias block
.ends agor_core

.subckt agor_channel in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd vss
xcore in in inr inr out range near iref ota ota nb pb vdd vss agor_core
xcmp out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd vss agor_comparator
cw_out out vss 5f $ out to the comparator, about 25 um
.ends agor_channel
