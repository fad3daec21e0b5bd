.subckt agor_bias iref vb11 g o1ref vshare pb pbs nb ibs inr fbr en vdd vss

* reference, wide-swing cascode
xmn0c iref ncas n0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the nb unit
xmn0 n0 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, 10 uA
xmcas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the nb unit near 0.3 V, the mid drain level of its copies
xmpcas ncas pbu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmleak ncas vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up, keeps the cascodes from resting off
xmn1c pbu ncas n1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmn1 n1 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ four nb units, 40 uA for the pb diode
xmp0 pbu pbu vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ four pb units, so one unit's mismatch moves every pb copy a half as much

* line filters, corner near 40 kHz
xrnb iref nb vss sky130_fd_pr__res_high_po w=0.35 l=380 $ 400k
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
xrpb pbu pb vss sky130_fd_pr__res_high_po w=0.35 l=380
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* the shares' sources have a line of their own, so the drain steps of a range change stay off pb
xrpbs pbu pbs vss sky130_fd_pr__res_high_po w=0.35 l=380
xcpbs pbs vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* servo tail reference, 2 uA
xmsc ibs ncas ns vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
xms ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* vb11 = 1.47 vgs2, a shunt reference
* The drop above in is a ratio of poly times an NMOS gate voltage, so it follows neither the
* sheet resistance nor the chain current, and o1 tracks M5's threshold.
xmch vb11 pb vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=0.5 nf=13 ad=16.2 as=16.2 pd=116 ps=116 $ 0.12 mA: M10, the divider and the shunt
xmsh vb11 ch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ M2's density, so ch tracks in
xrtop vb11 ch vss sky130_fd_pr__res_high_po w=0.35 l=40.6 $ 43k, 0.47 of xrbot
xrbot ch vss vss sky130_fd_pr__res_high_po w=0.35 l=86.5 $ 91k, 10 uA
xcsh2 vb11 ch sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, the divider's noise stays out above 0.5 MHz
xcvb vb11 vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF

* half-scale replica of agor_input, high range, no photocurrent
xm2r o1r inr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9r o1r pb vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9
xm11r fbr gr o1r o1r sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ 1.25 M11 at 40 uA, so I11 = 32 uA
xrgr g gr vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200k, the main gate network biases M11r, so no replica of it can mismatch
xm1r inr nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ four nb units set I11r
xcinr inr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole of the replica loop

* replica of agor_postamp's gain stage at 3/8 scale, share device diode-connected
xm5ra ar o1r vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ three M5 units and one for the diode's third, so the share carries I5 (1 + 1/k)
xm5rb ar o1r vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5rc ar o1r vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm5rd ar o1r vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.6 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xm6ra ar ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8 $ three of the eight share units
xm6rb ar ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xm6rc ar ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=1 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8

* reference filters
xrsh ar vshare vss sky130_fd_pr__res_high_po w=0.35 l=1520 $ 1.6M, 16 us: the 4 us filter passed the range changes' o1r movement on to a as a 1 mV tail
xcsh vshare vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrvr o1r o1ref vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100k
xcvr o1ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-up hold
* Two stacked 0.42/20 um pb copies charge about 1.4 pF, so en rises about 70 us after the
* supply and the channel runs in the high range until then.
xpoc1 vss por vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpoc2 vss por vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpoc3 vss por vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpoc4 vss por vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpop1 dpo pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpop2 por pb dpo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1p porb por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1n porb por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2p en porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2n en porb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends agor_bias
