.subckt agor_comparator out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd vss

* line filters
* The stages' drains swing with every decision, so their gates sit on lines of their own
* and the kicks stay off nb and pb.
xrnb nb nbl vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xcnb nbl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrpb pb pbl vss sky130_fd_pr__res_high_po w=0.35 l=100
xcpb pbl vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input and baseline
xrin out p vss sky130_fd_pr__res_high_po w=1 l=14.22 $ 5k, the threshold's scale
xrq out q vss sky130_fd_pr__res_high_po w=1 l=14.22 $ matches xrin
* the long resistor's own capacitance stays off out behind a short segment
xrbase1 q qf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xrbase2 qf base vss sky130_fd_pr__res_high_po w=0.35 l=1504 $ 1.5M
xcbase base vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, 10 kHz

* threshold dac
xmref dref pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one pb unit, 10 uA into the unit diode
xmdiode dref dref vss vss sky130_fd_pr__nfet_01v8 w=50 l=8 nf=100 ad=7.25 as=7.395 pd=79 ps=80.58 $ 100 units of 0.5/8 um, so a unit carries 0.1 uA
xmbit0 d0 dref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, 0.5 mV in the 5k input resistor
xmbit1 d1 dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xmbit2 d2 dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xmbit3 d3 dref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
xmbit4 d4 dref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
xsbit0 p thr0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbit1 p thr1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbit2 p thr2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbit3 p thr3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbit4 p thr4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbase q dref vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06 $ 12 units: 8 for the code's zero and 4 for the hysteresis at rest
xmhyst dh dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 4 units, 2 mV on p; out sees 1 mV to 2 mV of hysteresis over the corners
xshp p stopb dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsho out stop dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xshp's gate moves against each decision and kicked p the wrong way, which made stop
* chatter on slow crossings; the dummy's larger overlap on stop turns the kick round.
xdummy p stop p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage
xm1p o1n p t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.2 mV of threshold mismatch each; a smaller pair would load out less
xm1n o1p base t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmt1 t1 nbl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 100 uA, so the pair's own noise stays under the channel's
xrl1p vdd o1n vss sky130_fd_pr__res_high_po w=1 l=13.6 $ 4.8k
xrl1n vdd o1p vss sky130_fd_pr__res_high_po w=1 l=13.6
xc1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ with the loads, the 250 MHz band limit

* second stage
xm2p o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2n o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmt2 t2 nbl vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xrl2p vdd o2n vss sky130_fd_pr__res_high_po w=1 l=23.45 $ 8k
xrl2n vdd o2p vss sky130_fd_pr__res_high_po w=1 l=23.45

* third stage
xm3p o3n o2p t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3n o3p o2n t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmt3 t3 nbl vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xrl3p vdd o3n vss sky130_fd_pr__res_high_po w=1 l=45.2 $ 15k, so the decision stage's inputs sit 0.45 V down
xrl3n vdd o3p vss sky130_fd_pr__res_high_po w=1 l=45.2

* decision stage
xm4p d4a o3p t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm4n d4b o3n t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmt4 t4 nbl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm4la d4a d4a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4lb d4b d4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4ua dec d4a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4ub d4c d4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4nc d4c d4c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4nd dec d4c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
xi1p stopb dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n stopb dec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p stop stopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n stop stopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends agor_comparator
