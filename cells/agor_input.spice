.subckt agor_input in fb o1 range sink vb11 g pb nb vdd vss

* core
xm2 o1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm2 0.64 mS at 0.1 mA, 1.5 gm11, so the loop keeps 56 deg
xm9 o1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=14 ad=16.2 as=18.6 pd=116 ps=133 $ 14 pb units, 0.14 mA for M2 and M11
xm11 fb g o1 o1 sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ R_f 2.3k at 34 uA, l 0.2 against g_ds
xm10 g g vb11 vb11 sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ R_G = 1/gm10 = 3.8k, 1.6 R_f
xm12 g nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 23 uA on nb, long for low flicker at g
xm1 in sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm1 0.16 mS, low for noise, wide enough that sink stays below 1.2 V with 40 uA of ambient

* range share, 2.5 units of M11
* the shares' gates stay on their filtered lines and their drains are switched, so a range
* change takes no charge from the lines and the bias core never sees it
xm11b fb gb o1 o1 sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xm10b gb gb vb11 vb11 sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
xm12b d12b nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=5 ad=5.22 as=5.22 pd=37.7 ps=37.7
xm9b d9b pb vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=10 ad=11.0 as=13.2 pd=82.9 ps=99.6 $ 9.5 units, since at 0.5 V across it gives what M1b takes at 0.9 V
xm1b d1b nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ returns M11b's 80 uA
xm13b vb11 pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3 $ feeds M10b or its dummy, so vb11 holds
xm9d dump9 dump9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes M9b's current near o1's level in the high range
xm1d dump1 dump1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.4 $ feeds M1b near in's level in the high range
xm10d dump dump vb11 vb11 sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ dummy of M10b, takes M12b's current in the high range

* drain switches
xs9d dump9 rng d9b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xs1d dump1 rngb d1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg gb rng o1 o1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks M11b's gate at its source
xs12b gb rng d12b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9b o1 rngb d9b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 30 mV at 80 uA
xs12d dump rngb d12b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b in rngd d1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, it loads in

* range buffer
* rngd rises through a weak pull-up and falls through a strong pull-down, so M1b joins
* after M9b and M11b and leaves before them
xi1p rngb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n rngb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p rng rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n rng rngb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p rngd rngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, about 10 ns to rise
xi3n rngd rngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends agor_input
