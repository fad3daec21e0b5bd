* bench parts, kit devices where a channel node sees them

* 10 uA reference into iref through a PMOS mirror on the bench supply, so iref stays inside
* the supply range while the supply ramps.  The sink ahead of the mirror loses its current
* below 0.1 V, as a real source would.
.subckt bench_iref iref vb vss
bsink dio vss i = 10u*tanh(v(dio, vss)/0.05)
xmd dio dio vb vb sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
xmo iref dio vb vb sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
.ends bench_iref

* static threshold code on thr[4:0], each pin at vdd or vss through 1k
.subckt bench_thr thr0 thr1 thr2 thr3 thr4 vdd vss code=14
e0 s0 vss vdd vss {code - 2*floor(code/2)}
r0 s0 thr0 1k
e1 s1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
r1 s1 thr1 1k
e2 s2 vss vdd vss {floor(code/4) - 2*floor(code/8)}
r2 s2 thr2 1k
e3 s3 vss vdd vss {floor(code/8) - 2*floor(code/16)}
r3 s3 thr3 1k
e4 s4 vss vdd vss {floor(code/16) - 2*floor(code/32)}
r4 s4 thr4 1k
.ends bench_thr
