.subckt agor_servo inp inn ota otai sink sinkb sinkn selh sell seln ibs vdd vss

* reference diode
xmref1 ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units share the 2 uA of ibs; long and wide units keep the fold currents matched and their vdsat near 0.15 V
xmref2 ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref3 ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref4 ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sources
xmfold1 fold1 ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 uA per fold
xmfold2 fold2 ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet reference
xmfeed nref ibs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 uA into the nfet diode
xmnref1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units at 0.1 uA each
xmnref2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
xmtail1 tail nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units give 0.4 uA of tail
xmtail2 tail nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail4 tail nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input isolation
* inn sits on o1, so the pair's gate charge is kept off the input stage's loop
xrinp inp inpf vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200k, corner near 20 MHz with the pair's gate
xrinn inn innf vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200k

* input pair
* inp drives the device on the mirror's diode side, so a rise of inp raises sink.
xmpair1 fold1 inpf tail vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion at 0.2 uA, gm near 5 uS
xmpair2 fold2 innf tail vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode line
* xmcasref runs near 6 uA per square while the cascodes stay in weak inversion.
* The difference in vsg leaves 0.19 V to 0.34 V across the fold sources, at least 0.07 V
* above their vdsat, and the output keeps its cascode with 50 uA of ambient at ss_hot.
xmcassink1 cascode nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units give 0.2 uA to the cascode line
xmcassink2 cascode nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasref cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=13 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for a large vsg

* folded cascode
xmcas1 mirror cascode fold1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a small vdsat at the top of the sink range
xmcas2 ota cascode fold2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output mirror
xmload1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance, sets the dc gain
xmload2 ota mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range steering
* The high range integrates on sink alone and holds it in the other ranges, so a return to
* the high range finds M1 where it was left after a short stay; held, sink has no DC path
* and leakage moves it over a long stay.  sinkb joins in the low and near ranges and
* sinkn in the near range; the copiers leave them at one level, so they join without a step.
xtgh sink selh otai vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtghp sink selhb otai vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgl sinkb sell otai vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtglp sinkb sellb otai vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn sinkn seln otai vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgnp sinkn selnb otai vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivhp selhb selh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivhn selhb selh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xivlp sellb sell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivln sellb sell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xivnp selnb seln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivnn selnb seln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating capacitors
xc1 sink vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 5 pF in all, crossover near 50 kHz high
xc2 sink vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcb sinkb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, so a change into the low range settles in about 2 us
xcn sinkn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF beside sinkb's 1.25 pF, so a change into the near range settles within 4 us with mismatch at ss, 1.89 V, 85 C

.ends agor_servo
