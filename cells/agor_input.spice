.subckt agor_input in fb o1 range sink vb11 g pb nb pbu nbu vdd vss

* core
xm2 o1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm2 0.64 mS at 0.1 mA, 1.5 gm11, so the loop keeps 56 deg
xm9 o1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=14 ad=16.2 as=18.6 pd=116 ps=133 $ 14 pb units, 0.14 mA for M2 and M11
xm11 fb g o1 o1 sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ R_f 2.3k at 34 uA, l 0.2 against g_ds
xm10 g g vb11 vb11 sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ R_G = 1/gm10 = 3.8k, 1.6 R_f
xm12 g nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 23 uA on nb, long for low flicker at g
xm1 in sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm1 0.11 mS for noise, 35 to 55 uA

* range share, 2.5 units of M11
xm11b fb gb o1 o1 sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xm10b gb gb vb11 vb11 sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
xm12b gb nbs vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=5 ad=5.22 as=5.22 pd=37.7 ps=37.7
xm9b o1 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ supplies M11b's 80 uA
xm1b in nbs vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ returns M11b's 80 uA
xm13b vb11 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3 $ feeds M10b so vb11 holds

* switches
* the shares take the unfiltered lines: a filtered line kicked by their gate charge
* needs microseconds to recover, and the shares are off in the high range
xsg gb rng o1 o1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks M11b's gate at its source
xsp1 pbs rng pbu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 pbs rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 nbs rng nbu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 nbs rngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range buffer
xi1p rngb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n rngb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p rng rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n rng rngb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends agor_input
