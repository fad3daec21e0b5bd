.subckt agor_postamp o1 out vshare pb vdd vss

* common source, diode load and share source
xm5a a o1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.5 mA at o1 = 1.3 V, wide and long against noise and mismatch
xm5b a o1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm6a a a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ diode carries 1/k, k = 3.5
xm6b a a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6c a a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6d a a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sa a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ share, same unit as M6 so k is a count
xm6sb a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sc a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sd a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6se a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sf a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sg a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sh a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6si a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm6sj a vshare vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* follower
xm7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3 $ six pb units, 55 uA at 0.35 V across
xm8 vss a out out sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 $ own well at out, 0.7 uA/um, l = 0.15 for the lowest vsg so M7 keeps its headroom
.ends agor_postamp
