.subckt agor_input in fb o1 range near en sink sinkb sinkn rngb rng nr vb11 g pb pbs nb vdd vss

* core
xm2 o1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm2 0.64 mS at 0.1 mA, 1.5 gm11, so the loop keeps 56 deg
xm9 o1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=14 ad=16.2 as=18.6 pd=116 ps=133 $ 14 pb units, 0.14 mA for M2 and M11
xm11 fb g o1 o1 sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ R_f 2.3k at 32 uA, l 0.2 against g_ds
xm10 g g vb11 vb11 sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ R_G = 1/gm10 = 3.8k, 1.6 R_f
xm12 g nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 23 uA on nb, long for low flicker at g
xm1 in sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm1 0.16 mS, low for noise, wide enough that sink stays below 1.2 V with 40 uA of ambient

* low share, 2.5 units of M11
* The gates stay on their lines and the drains are switched, so a range change takes no
* charge from the lines.  M1b is a current copier: while the share is off, M9b's current runs
* through it diode-connected and its gate is left on sinkb, so it returns M9b's own current.
xm11b fb gb o1 o1 sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xm10b gb gb vb11 vb11 sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
xm12b d12b nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=5 ad=5.22 as=5.22 pd=37.7 ps=37.7
xm9b d9b pbs vdd vdd sky130_fd_pr__pfet_01v8 w=68.4 l=0.5 nf=9 ad=11.02 as=11.02 pd=78.9 ps=78.9 $ 8.5 pb units, M11b's 85 uA with its drain at the copier's level
xm1b d1b sinkb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ copier, its diode level near in's, so its drain hardly moves
xm13b vb11 pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3 $ feeds M10b or its dummy, so vb11 holds
xm10d dump dump vb11 vb11 sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ dummy of M10b, takes M12b's current in the high range

* low share switches
xsg gb rng o1 o1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks M11b's gate at its source
xs12b gb rng d12b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs12d dump rngb d12b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9b o1 rngb d9b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 30 mV at 80 uA
xs1b in rngd d1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, it loads in
xsbn d9b rngb d1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M9b into M1b once while off
xsbp d9b rng d1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb sinkb rngb d1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copier's diode switch

* near share, M11n at 400 uA
* M11n and M10n sit in a well on vb11 and M11n's gate is parked at vdd, so the parked share
* puts its capacitance on AC grounds and none across M2.  M10n keeps its current while the
* share is off, so only the gate moves at a change.
xm11n fb gn o1 vb11 sky130_fd_pr__pfet_01v8 w=72 l=0.2 nf=18 ad=10.44 as=11.6 pd=77.2 ps=85.8 $ 400 uA, well into inversion, so a 100 uA pulse moves g_m11n little
xm10n d10n d10n vb11 vb11 sky130_fd_pr__pfet_01v8 w=28 l=0.2 nf=7 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ M11n's density
xm12n d10n nb vss vss sky130_fd_pr__nfet_01v8 w=84 l=1.5 nf=14 ad=12.18 as=13.05 pd=102.1 ps=110.2
xm13n vb11 pb vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=0.5 nf=17 ad=19.72 as=21.0 pd=151.0 ps=160.3 $ feeds M10n, so vb11 carries the same load in every range
xm9n d9n pbs vdd vdd sky130_fd_pr__pfet_01v8 w=326.8 l=0.5 nf=43 ad=47.4 as=48.5 pd=339.3 ps=355.1 $ 41 pb units, M11n's current with its drain at the copier's level
xm9e d9e pbs vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.9 as=16.2 pd=95.8 ps=111.5 $ 12 pb units for M2 in the near range, since I11n follows the spread of I11 sevenfold
xm2n o1 g2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ a second M2, so in stays below o1 with M9e's current and a 100 uA pulse
xm9ed dump9e dump9e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes M9e's current near o1's level while the near range is off
xm1n d1n sinkn vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=15 ad=10.9 as=10.9 pd=79.0 ps=79.0 $ copier at M1b's density, so sinkb and sinkn sit at one level

* near share switches
xsgn1 d10n nr gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2k in series with R_Gn
xsgn0 gn nr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks M11n's gate at vdd
xs9n o1 nrb d9n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xs9e o1 nrb d9e vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs9ed dump9e nrb d9e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2gn in nr g2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M2n's gate joins in in the near range only, so in carries no more than a switch's drain elsewhere; in sits near mid-rail there, and 4 um rather than 1 um took bw_near at ss_cold from 319 MHz to 432 MHz on the schematic
xs2gp in nrb g2n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2gd g2n nrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1n in nrd d1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xsnn d9n nrb d1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M9n into M1n once while off
xsnp d9n nr d1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdn sinkn nrb d1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range decode
* near takes priority: rngb is low for the low and the near range.  en holds the high range
* for a while after power-up, so that sink is set before any other range holds it.
* rngd and nrd rise through weak pull-ups and fall through strong pull-downs, so the sinks
* join after the feedback shares and leave before them.
xd1p dn range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p anyb near dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n anyb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2n anyb near vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p any anyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n any anyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa1p rngb any vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p rngb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n rngb any da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n da en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p rng rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n rng rngb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p rngd rngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, about 10 ns to rise
xi3n rngd rngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3p nrb near vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4p nrb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3n nrb near dnr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4n dnr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5p nr nrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n nr nrb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6p nrd nrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi6n nrd nrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up guards
* With in near ground the shares can hold M2 off while the servo raises its sink, a state the
* channel would keep.  Below about 0.4 V on in the guard pulls the sinks down.
xgsp lowin vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.1 uA
xgsn lowin in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.4 V at tt, 0.55 V at ss_cold
xgd1 sink lowin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2 sinkb lowin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3 sinkn lowin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* In the near range M2 can carry all of the M9 currents with in floating at o1 while every
* sink is off, a state the servo would keep.  Once in rises to about 0.9 V above g a sensor on
* g feeds sinkn, which pulls in down again.
xghp sinkn g in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pA at the 0.55 V of tt, about 1 uA once in reaches o1

.ends agor_input
