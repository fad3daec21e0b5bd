.subckt agor_postamp o1 out vshare pb vdd vss

* common source
xm5a a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ eight units, 0.48 mA at o1 = 1.34 V, g_m/I near 2.3 /V
xm5b a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5c a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5d a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5e a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5f a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5g a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5h a o1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1

* ground-referred diode load, k = 3
xm6a a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ M5's unit, so the gain is set by counts; a near 0.89 V keeps M5 saturated
xm6b a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6c a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6d a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6e a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6f a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6g a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6h a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6i a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6j a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6k a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6l a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6m a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6n a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6o a a vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1

* share source, the other 1 + 1/k of M5's current
xm6sa a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8 $ low threshold for the replica's headroom at 1.71 V; l = 1 keeps g_ds, the supply's way onto a, small
xm6sb a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6sc a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6sd a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6se a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6sf a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6sg a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6sh a vshare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8

* follower
xm7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.9 pd=82.9 ps=99.5 $ ten pb units, 91 uA
xm8 vss a out out sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.9 pd=82.9 ps=99.5 $ own well at out, low threshold so out stays within 1.0 V to 1.5 V
.ends agor_postamp
