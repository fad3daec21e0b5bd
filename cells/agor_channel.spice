.subckt agor_core in fb inr fbr out range iref sinks sinkm vdd vss
xinput in fb o1 range sinkm vb11 g pb nb vdd vss agor_input
xpostamp o1 out vshare pb vdd vss agor_postamp
* the servo holds o1 at the replica's o1, so the post-amplifier's offset stays out of I11
xservo o1ref o1 sinks ibs vdd vss agor_servo
xbias iref vb11 g o1ref vshare pb nb ibs inr fbr vdd vss agor_bias

* routes between blocks, estimated; the wiring inside the drawn blocks comes from extraction
cw_in in vss 10f $ in from the photodiode to agor_input, about 50 um
cw_o1 o1 vss 5f $ o1 from agor_input to agor_postamp, about 25 um
cw_sink sinkm vss 5f $ sink from the servo
cw_vb11 vb11 vss 5f $ vb11 from the bias block
.ends agor_core

.subckt agor_channel in out range iref vdd vss
xcore in in inr inr out range iref sink sink vdd vss agor_core
.ends agor_channel
