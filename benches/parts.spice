* bench parts, kit devices where a channel node sees them

* 10 uA reference into iref through a PMOS mirror on the bench supply, so iref stays inside
* the supply range while the supply ramps.  The sink ahead of the mirror loses its current
* below 0.1 V, as a real source would.
.subckt bench_iref iref vb vss
bsink dio vss i = 10u*tanh(v(dio, vss)/0.05)
xmd dio dio vb vb sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
xmo iref dio vb vb sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
.ends bench_iref
