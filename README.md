# AGOR

AGOR is the receive channel of a pulsed-light proximity and time-of-flight sensor in SKY130.
A photodiode current drives a common-source input stage whose local feedback is an active
inductor: M11 feeds o1 back to the input, and its gate reaches the bias vb11 through the diode
resistance of M10, so Z_f = (R_G C_G s + 1)/(g_m11 + C_G s) with R_f = 1/g_m11 at DC.  The
technique and this expression are those of "A Common-Source Input Stage-Based Transimpedance
Amplifier for Fiber Optical Systems" (Rafidain Journal of Science, 2025), section "Input stage
analysis and derivation".
A post-amplifier, whose load is an NMOS diode so that out is referred to ground, and a
low-threshold PMOS source follower drive the 100 fF input of the next stage, a leading-edge
timing comparator (agor_comparator) turns each pulse into a stop edge, and a slow
gm-C servo removes ambient photocurrent.  Two pins select the range:

| range | pins | transimpedance | feedback |
|---|---|---|---|
| high | range low, near low | 66 dBohm | M11 |
| low | range high, near low | 54 dBohm | M11 and the low share M11b, 2.5 units of M11 |
| near | near high, range ignored | 42 dBohm | M11, M11b and the near share M11n at 400 uA |

Each share brings its own gate network, a source M9 at o1 and a sink M1 at in.  The shares keep
their gates on the filtered bias lines and have their drains switched.  The low share's gate is
parked at o1 and the near share's at vdd, in a well on vb11, so the parked near share puts its
capacitance on AC grounds and none across M2.  While a share is off its M9 feeds its M1 through
one switch with that M1 diode-connected onto its own held sink, so the sink is a current copier
and the share's current flows once.  The servo integrates on sink (M1) in the high range only
and holds it in the other ranges, on sinkb in the low and near ranges, and on sinkn in the near
range, so a return to the high range finds M1 where it was left after a short stay.  The near
range adds M9e and a second M2 (M2n), whose gate joins in through a transmission gate there
only, because I11n follows the spread of I11 sevenfold.  A power-up hold keeps the high range
for about 50 us after the supply rises, and two guards on in keep the input stage out of
latched states: one pulls the sinks down while in is below about 0.4 V, one feeds sinkn once in
rises to o1.  vb11 comes from a shunt reference whose drop above the input level is a poly
ratio times an NMOS gate voltage.  The channel runs from one supply of 1.71 V to 1.89 V over -20 C to 85 C on nfet_01v8,
pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1 and the kit's poly resistors, and has no logic.

```
                      range near
                        |    |
 photodiode             v    v
 iph || 200 fF --in--> agor_input --o1--> agor_postamp --out--+--> 100 fF
                       ^  ^  ^   \                ^             v
   sink, sinkb, sinkn  |  |  |    o1              | vshare, pb  agor_comparator --> stop (20 fF)
                       |  |  vb11, pb, pbs, nb, en              ^   ^
                  agor_servo <-- o1ref -- agor_bias <-- iref    |   thr[4:0]
                       (holds o1 at the replica's o1)  +-- nb, pb
```

The channel's user-facing reference is its datasheet, doc/datasheet.md.  A small-signal model
fed from block runs at each corner (agor/model.py) follows the transistors within 5 % in
bandwidth (make model-runs on the extracted core, table below) and carries the long pulse-train
records.

## Results

Every figure below comes from one whole run of `signoff run signoff/agor.toml` on 2026-12-23
(started 00:33 UTC, on the circuits, benches and layout of this commit) over the five corners of
the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the tables were printed from it by
`python3 -m agor.results` (the second with `--own`).  "extracted core" means that agor_input and
agor_postamp are simulated from their extracted layouts (Magic, capacitance only) with
agor_servo, agor_bias and agor_comparator on their schematics; signoff's own table calls such a
run "schematic", since three blocks are not drawn.  The model rows are figures of the
small-signal model, whose parameters the model bench reads from block runs on the same netlists
at the same corner.  The worst column gives the worst corner, or the worst mismatch sample
where a row samples mismatch.  The run ended SIGNOFF FAIL only because signoff/pending was
brought up to it afterwards; with this pending list it reads OPEN.

| row | limit | tt | worst | from |
|---|---|---|---|---|
| gain_hi | >= 63.5 and <= 68.5 dBohm | 65.55 | 64.16 at ff_cold | transistors, extracted core |
| bw_hi | >= 150 MHz | 359.8 | 305 at ss_hot | transistors, extracted core |
| bw_lo | >= 300 MHz | 361 | 316.1 at ss_hot | transistors, extracted core |
| peak_hi | <= 1.5 dB | 0.815 | 0.8446 at ss_hot | transistors, extracted core |
| peak_lo | <= 1.5 dB | 0.1703 | 0.2593 at ff_cold | transistors, extracted core |
| noise_hi | <= 150 nA rms | 127.6 | 133.5 at ff_hot | transistors, extracted core |
| shift_hi | >= -20 and <= 20 mV | (samples only) | 0.309 at ss_hot sample 6 | transistors, extracted core |
| shift_lo | >= -20 and <= 20 mV | (samples only) | 864.6 at tt sample 5 | transistors, extracted core |
| idd_lo | <= 2.5 mA | 2.382 | 2.382 at tt | transistors, extracted core |
| tia_pm_hi | >= 45 deg | 53.79 | 53.36 at ff_hot | transistors, extracted core |
| tia_pm_lo | >= 45 deg | 70 | 69.34 at ss_hot | transistors, extracted core |
| servo_pm_hi | >= 60 deg | 89.67 | 89.62 at ff_cold | transistors, extracted core |
| servo_pm_lo | >= 60 deg | 86.82 | 86.69 at ff_hot | transistors, extracted core |
| main_tt | <= 1 dB | 0.2593 | 0.2593 at tt | transistors, extracted core |
| main | <= 2.5 dB | 0.2593 | 1.816 at ff_cold | transistors, extracted core |
| startup | <= 200 us | 93.29 | 116.7 at ff_cold | transistors, extracted core |
| model_bw | >= -15 and <= 15 % | 5.954 | 6.592 at ff_hot | model, from block runs on the extracted core |
| model_snr | >= 20 dB | 24.38 | 23.98 at ff_hot | model, from block runs on the extracted core |

model_snr is the specification's stretch row: it is printed and gates nothing.  The locked row
shift_lo misses in 3 of its 150 mismatch samples, where the low range's operating point lands
in a latched state (below), and stays in signoff/pending.  Every other locked row is met.

The project's own rows in the same run:

| row | limit | tt | worst | from |
|---|---|---|---|---|
| replica_pm | >= 45 deg | 86.18 | 85.55 at ss_hot | transistors, extracted core |
| range_settle | <= 5 us | 4.341 | 6.22 at ff_cold | transistors, extracted core |
| range_settle_mismatch | <= 5 us | (samples only) | 4.5 at tt sample 2 | transistors, extracted core |
| gain_lo | >= 51.5 and <= 56.5 dBohm | 54 | 52.34 at ff_cold | transistors, extracted core |
| gain_near | >= 39.5 and <= 44.5 dBohm | 42.55 | 43.4 at ss_hot | transistors, extracted core |
| bw_near | >= 300 MHz | 583.3 | 355.1 at ss_cold | transistors, extracted core |
| peak_near | <= 1.5 dB | 0.08211 | 0.137 at ff_cold | transistors, extracted core |
| tia_pm_near | >= 45 deg | 64.4 | 64.4 at tt | transistors, extracted core |
| servo_pm_near | >= 60 deg | 87.98 | 87.83 at ff_cold | transistors, extracted core |
| shift_near | >= -20 and <= 20 mV | (samples only) | -881 at ff_cold sample 7 | transistors, extracted core |
| main_near | <= 2.5 dB | 0.1286 | 1.675 at ff_cold | transistors, extracted core |
| idd_near | <= 2.5 mA | 2.455 | 2.621 at ff_cold | transistors, extracted core |
| lin_near | >= 100 uA | 130.9 | 115.5 at ff_hot | transistors, extracted core |
| clamp | <= 0.5 V | 0.6814 | 0.7059 at ff_cold | transistors, extracted core |
| range_after_powerup | <= 5 us | 5.155 | 20.61 at ff_cold | transistors, extracted core |
| iref_max | <= 1.89 V | 1.262 | 1.344 at ss_cold | transistors, extracted core |
| startup_in | >= 0.5 V | 0.8997 | 0.8713 at ff_hot | transistors, extracted core |
| shift_hi_40u | >= -20 and <= 20 mV | (samples only) | -192 at ss_hot sample 10 | transistors, extracted core |
| shift_lo_40u | >= -20 and <= 20 mV | (samples only) | 864.7 at tt sample 5 | transistors, extracted core |
| gain_hi_vdd | >= 63.5 and <= 68.5 dBohm | (supply ends only) | 64.16 at ff_cold vdd=1.89 | transistors, extracted core |
| main_vdd | <= 2.5 dB | (supply ends only) | 1.816 at ff_cold vdd=1.89 | transistors, extracted core |
| model_gain_hi | >= 63.5 and <= 68.5 dBohm | 65.64 | 64.26 at ff_cold | model, from block runs on the extracted core |
| o1_offset | >= -15 and <= 15 mV | (samples only) | -7.859 at ss_hot sample 14 | transistors, extracted core |
| gain_hi_mismatch | >= 63.5 and <= 68.5 dBohm | (samples only) | 63 at ff_cold sample 21 | transistors, extracted core |
| bw_hi_mismatch | >= 150 MHz | (samples only) | 285.3 at ss_hot sample 7 | transistors, extracted core |
| bw_lo_mismatch | >= 300 MHz | (samples only) | 119.6 at tt sample 5 | transistors, extracted core |
| psrr_lf_hi | <= -30 dB | -18.43 | -16.27 at ss_cold | transistors, extracted core |
| psrr_lf_lo | <= -30 dB | -18.43 | -16.27 at ss_cold | transistors, extracted core |
| psrr_lf_near | <= -30 dB | -18.43 | -16.27 at ss_cold | transistors, extracted core |
| psrr_hf_hi | <= -20 dB | -21.76 | -20.19 at ss_cold | transistors, extracted core |
| psrr_hf_lo | <= -20 dB | -23 | -21.45 at ss_cold | transistors, extracted core |
| psrr_hf_near | <= -20 dB | -23.97 | -23.97 at tt | transistors, extracted core |
| cmp_delay | <= 3 ns | 1.763 | 1.861 at ss_cold | transistors, extracted core |
| cmp_walk | <= 1.5 ns | not measured | | |
| cmp_tot | <= 0 steps | not measured | | |
| cmp_jitter | <= 100 ps | 91.59 | 115.1 at ss_hot | transistors, extracted core |
| cmp_step | >= 0.25 and <= 0.75 mV | 0.5027 | 0.7104 at ss_cold | transistors, extracted core |
| cmp_offset | >= -4 and <= 4 mV | not measured | | |
| idd_cmp | <= 0.4 mA | 0.2908 | 0.3012 at ff_hot | transistors, extracted core |
| stop_after_change | <= 5 us | 0.6816 | 0.9579 at ss_hot | transistors, extracted core |
| false_rate | <= 1000 Hz | 7.383 | 9.7e+04 at ss_hot | model, from block runs on the extracted core |
| detect_2ua | >= 0.99 probability | 0.9865 | 0.2958 at ff_cold | model, from block runs on the extracted core |

The rows that miss stay in `signoff/pending`, each with its figure from this run and its
reason.  In short:

- gain_hi_mismatch, clamp and bw_lo_mismatch miss as before (threshold mismatch of M11 against
  M11r, the first nanosecond of a 1 mA pulse, and the parked near share's load, now with the
  comparator's input on out as well).
- shift_lo, shift_near, shift_hi_40u, shift_lo_40u and the worst bw_lo_mismatch sample come
  from a few mismatch samples whose operating point, which ngspice reaches only through its
  transient fallback, rests with the held sink line at 0 V and o1 at in's level.
- range_settle (6.22 us at ff_cold), range_after_powerup and idd_near miss since the
  ground-referred post-amplifier and the comparator were added (design notes).
- psrr_lf misses by about 14 dB, because o1 follows the supply through vb11; psrr_hf is met.
- The comparator misses cmp_walk, cmp_tot, cmp_jitter (at the hot corners) and cmp_offset, and
  the model's false_rate (ss_hot) and detect_2ua (ff_cold, ff_hot, tt and ss_cold), where code
  14 gives 2.43 mV to 3.43 mV over the corners against its nominal 3 mV.

signoff/pending also lists the layouts of agor_servo, agor_bias and agor_comparator, which are
not drawn yet.  The datasheet, doc/datasheet.md, gives every row with its minimum, typical and
maximum, the figures a user needs beyond them, and the curves.

![AC transimpedance at tt](doc/ac_tt.png)

![Pulse bench at tt](doc/pulse_tt.png)

![Range changes at tt](doc/range_tt.png)

![Supply rejection at tt](doc/psrr_tt.png)

![Stop against the pulse amplitude at tt](doc/stop_tt.png)

The five plots were drawn by `python3 -m agor.plots build/signoff/agor/spec` from the tt runs of
the sign-off run above, on the extracted core (`make plots` draws them from the tt runs of
`make` instead).  A change into the low range leaves the servo the difference between the
share's feedback current and the current its copier took from the share's source.  A change
into or out of the near range also moves the replica's o1r, and out follows it through the
servo's reference and through vshare, whose 16 us filter sets the slow part of the tail (design
notes).  The supply reaches out through o1 at -16 dB to -20 dB below 10 MHz, and at 100 MHz
through the post-amplifier's share source.  At the 3 mV code the stop edge moves from 3.2 ns
after the photocurrent's 50 % at 2 uA to 0.9 ns at 200 uA at tt, while its width grows from
4.7 ns to 9.9 ns, so the width can correct the walk.

## Timing comparator

agor_comparator sits on out and drives stop, a CMOS edge into 20 fF for a time-to-digital
converter.  out reaches the first stage's NMOS pair through 5k of poly, and a second 5k feeds
the baseline, out through 1.6M into 10 pF (about 10 kHz), on the pair's other gate.  A DAC of
0.1 uA units sinks current from both input resistors: binary units 1 to 16 on the signal side,
switched by thr[4:0], against 12 fixed units on the baseline side, so the threshold is
(code - 8) x 0.5 mV above the baseline.  Four more units move from the signal side to out while
stop is high, which moves the signal side by 2 mV.  The hysteresis seen at out is less, about
1 mV to 2 mV over the corners (0.952 mV at ff_hot to 2.06 mV at ss_cold in the model bench's
comparator block run of the sign-off run of 2026-12-23, comparator on its schematic).  A
capacitor across the first stage's loads sets the band limit near 270 MHz, two more
resistor-loaded stages and a decision stage follow, and two inverters drive stop.  Its bias
comes from agor_bias's nb and pb lines through filters of its own, and it draws about 0.29 mA.

| code on thr[4:0] | threshold above the baseline |
|---|---|
| 0 | -4 mV |
| 8 | 0 mV |
| 14 | 3 mV, the working code |
| 31 | 11.5 mV |

The figures are in the own rows above (cmp_delay to stop_after_change, and the model's
false_rate and detect_2ua).  Over the corners code 14 reads 2.43 mV (ss_hot) to 3.43 mV
(ff_cold) in the model bench's block run, and its offset spreads over several codes with
mismatch, so the code is meant to be set in the dark, per part, from the rate of noise edges.

## Model

agor/model.py is the channel's small-signal model: the nodal equations of in, o1, g and vb11
(and the shares' gates in the low and near ranges) with M2's and M11's transconductances, M10's diode
between vb11 and g, the output conductances and the charge terms of each node, the
post-amplifier's gain with the poles of node a and of the follower into 100 fF, and the
servo's integrator.  Its parameters have names and units and no fitted factor.  The model
bench (`python3 -m agor.model_bench`, bench `model` in signoff/agor.toml) reads them at each
corner from port-level runs of the blocks on the same netlists (benches/model/): the input
stage and its bias with in, o1, g and vb11 held at the closed loop's operating point, the
post-amplifier with o1 held, and the servo with its inputs and the sinks of the range held.
The near share is read from what the near range adds to the low range's held stage, with its
gate parked at vdd in the other ranges, and the nb line's noise enters each node through its
admittance to nb.  Noise enters as the
short-circuit noise currents of the held ports, and each device that sits between two held
ports (M11, M10) as the part of their noise that cancels in the sum.  The same command runs the
ac, noise and ambient decks on the same netlists and prints both sides.

In the model bench of the sign-off run of 2026-12-23 (started 00:33 UTC, on the circuits of this
commit; model / transistors, extracted core, printed from its command logs):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high-range bandwidth (MHz) | 381 / 360 | 408 / 387 | 322 / 305 | 445 / 418 | 355 / 333 |
| bw_err_pct, high range (%) | 6.0 | 5.5 | 5.6 | 6.3 | 6.6 |
| low-range bandwidth (MHz) | 390 / 361 | 413 / 383 | 337 / 316 | 427 / 392 | 363 / 330 |
| near-range bandwidth (MHz) | 645 / 583 | 360 / 355 | 497 / 465 | 617 / 539 | 514 / 444 |
| bw_near_err_pct (%) | 10.6 | 1.5 | 6.7 | 14.3 | 15.6 |
| high-range gain (dBohm) | 65.64 / 65.55 | 65.61 / 65.51 | 66.77 / 66.71 | 64.26 / 64.16 | 65.71 / 65.67 |
| low-range gain (dBohm) | 54.08 / 54.00 | 54.20 / 54.10 | 55.37 / 55.32 | 52.46 / 52.34 | 54.02 / 53.95 |
| near-range gain (dBohm) | 42.74 / 42.55 | 42.81 / 42.59 | 43.57 / 43.40 | 41.27 / 40.93 | 42.61 / 42.28 |
| high-range peaking (dB) | 0.93 / 0.81 | 0.88 / 0.79 | 0.90 / 0.84 | 0.87 / 0.71 | 1.00 / 0.82 |
| high-range noise (nA rms) | 127.6 / 127.6 | 121.4 / 121.3 | 131.9 / 131.9 | 125.1 / 125.0 | 133.5 / 133.5 |
| output shift, 20 uA ambient, high range (mV) | 0.246 / 0.221 | 0.260 / 0.229 | 0.289 / 0.262 | 0.207 / 0.186 | 0.243 / 0.220 |
| snr_db, 1 MHz to 150 MHz, model only (dB) | 24.4 | 24.8 | 24.1 | 24.6 | 24.0 |
| snr_full_db, unfiltered, model only (dB) | 18.0 | 18.2 | 18.4 | 17.5 | 17.9 |
| code 14 threshold, comparator block run (mV) | 2.89 | 2.83 | 2.43 | 3.43 | 3.14 |
| decision noise, model (mV rms) | 0.486 | 0.422 | 0.596 | 0.391 | 0.554 |
| false_rate, model (Hz) | 7.38 | 0.0521 | 9.7e+04 | 6.46e-09 | 42.9 |
| detect_2ua, model | 0.9865 | 0.9887 | 0.9999 | 0.2958 | 0.9645 |

The model's bandwidth reads 5.5 % to 6.6 % high in the high range and 1.5 % to 15.6 % high in the
near range.  Before the comparator was added the figures were 3 % to 4 % and -2.8 % to +3.9 %;
the comparator's input (5k into its first pair's gates) enters the model only through the
post-amplifier's output admittance, read at one frequency in the post-amplifier's block run.  snr_db puts a 2 uA pulse (5 ns wide at half height, 1 ns edges) on 20 uA of
ambient through the model in the high range and compares the peak with the rms of seeded noise
of the model's density, with the ambient's shot noise, both through an ideal band-pass from
1 MHz to 150 MHz applied by FFT; snr_full_db compares the same peak with the same noise
unfiltered, as a comparator without its own band limit would see it.
`make pulse-train` runs trains of 2000 pulses from the noise floor up through each range with
seeded noise at the five corners and records their height spread and SNR in
doc/pulse_train.rst.  The model is linear and carries no compression or overload.

The comparator enters the model (agor/timing.py) as out minus its baseline through the
input's band limit and the first stage's pole, with its own input noise, deciding at the
threshold that its block run reads at code 14.  The rate of noise edges follows Rice's
formula, sqrt(m2/m0) exp(-v_th^2 / 2 m0), on the decision's noise spectrum from 100 kHz to
10 GHz (m0 and m2 its zeroth and second moments), and detect_2ua is the chance that the
decision stands above the threshold at the peak of a 2 uA pulse on 20 uA of ambient.  The same
pulse-train run gives the leading edge's walk over 2 uA to 200 uA, the time over threshold and
the walk left after a correction by time over threshold at each corner.

The planted model fault (tests/faults/replica_m11r_at_m11_width.patch) draws the replica's
M11r at M11's width, so the servo forces 40 uA into M11 instead of 32 uA.  The model's gain
falls by 1.6 dB to 1.8 dB with the transistors', and in the fault run of signoff's faults check
own row model_gain_hi fails at ss_cold (63.17 dBohm) and ff_cold (62.53 dBohm), where the ac
deck reads 63.15 dBohm and 62.51 dBohm (signoff run of 2026-12-22, 18:57 UTC).

![Model against transistors at tt](doc/model_ac_tt.png)

## Layout

![agor_input (left) and agor_postamp (right)](doc/layout.png)

agor_input (69.3 x 118.8 um, 8227 um^2) and agor_postamp (34.4 x 23.2 um, 797 um^2) are drawn
by one klayout.db script each, `layout/input.py` and `layout/postamp.py`, which share the device
rows, guard rings and cell reader of `layout/devices.py`.  The scripts read the devices and
their sizes from the cells and place them by coordinates.  agor_postamp is routed by hand.
agor_input's rows sit in bands with routing channels between them, and every net that enters a
channel gets its own metal3 lane there, in a fixed order (nets from below, from both sides, from
above), reached from its pins on metal2 or metal4; a net that spans several channels runs on a
metal4 spine in a corridor left of the rings.  The lanes are assigned by rule, with no search,
and o1, the M9 and M13n joins and vb11's jumpers are drawn directly.  `make layout` writes
build/gds/, and `make picture` draws the plot above from it.  Each drawn block has its own
configuration of kind analog (signoff/agor_input.toml, signoff/agor_postamp.toml): zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, and its own
row on the extracted netlist at the five corners.

In the local `signoff run` of signoff/agor_input.toml and signoff/agor_postamp.toml on
2026-12-23 (01:20 UTC, the circuits and layout of this commit), each block's own row on its
extracted netlist at the five corners:

| block | area | DRC (KLayout deck and Magic) | LVS (netgen) | own row on the extraction |
|---|---|---|---|---|
| agor_input | 69.3 x 118.8 um, 8226.9 um^2 | no violation | 70 devices and 19 ports match | input_bw_hi 334.5 MHz (ss_hot) to 467.4 MHz, at least 150 MHz |
| agor_postamp | 34.4 x 23.2 um, 796.6 um^2 | no violation | 33 devices and 6 ports match | postamp_bw 520.0 MHz (ss_hot) to 684.1 MHz, at least 150 MHz |

Magic extracts 1214 fF of wiring capacitance in agor_input and 182 fF in agor_postamp
(capacitance only, no resistors).

| block | matching as drawn |
|---|---|
| agor_input | M11 among the units of M11b with dummies in one n-well on o1, alone inside a p-tap collector ring; M10, M10b and M10d in the vb11 well beside it; M11n and M10n in a second n-well on vb11; M9 and M13b mirrored between the two halves of M9b; M1b and M1n side by side with their gates on one side; M2n in M2's row |
| agor_postamp | M5's eight units in a row over the row of the NMOS diode's fifteen units of the same size, with shared vss and a buses between them, so k is a count of equal units; the eight low-threshold share units in one row under lvtn with M7; M8 under lvtn in its own n-well on out inside a substrate ring |

The wiring inside the drawn blocks comes from extraction.  The channel keeps estimated loads
only for the routes between blocks (in from the photodiode, o1 between the two drawn cells,
the three sinks and vb11 from the undrawn blocks, and out to the comparator), each with its reason in
cells/agor_channel.spice.  The extracted o1 carries 58 fF of wiring capacitance (Magic's extraction in the
run of signoff/agor_input.toml above), on top of the devices' own, and high-range peaking
reads 0.71 dB to 0.84 dB (ss_hot) on the extracted core, against the limit of 1.5 dB
(signoff run of signoff/agor.toml on 2026-12-23).

## Corners and crossings

CI judges the five corners of the specification.  The crossings outside them (slow and cold at
1.89 V, fast and hot at 1.71 V, slow and hot at 1.89 V with low passives, fast and cold at
1.71 V with high passives, sf and fs cold at 1.71 V) were run by hand with `make crossings` on
2026-12-22, which runs the op, ac, loop, servo, startup and range benches there on the extracted
core; the table is in doc/crossings.rst.  157 of its 162 entries are met.  gain_hi_mismatch
misses at four crossings (62.63 dBohm at ff_cold_lv_rhigh with 8 of 30 samples outside, 63.05
at fs_cold_lv, 63.12 at sf_cold_lv, 68.68 at ss_hot_hv_rlow) and bw_lo_mismatch reads
298.8 MHz in one sample at ss_hot_hv_rlow; both stand in signoff/pending.  These crossings were run on the channel before the
ground-referred post-amplifier and the comparator were added, and have not been repeated on
this circuit.

`make headroom` records the margin above vdsat of the bias-critical devices at every corner and
crossing from the schematic (doc/headroom.rst, run on 2026-12-22); the least are the servo's
fold sources with 72 mV at fs, 1.71 V, -20 C and M12 with 78 mV at sf, 1.71 V, -20 C.  That run, too, predates the
ground-referred post-amplifier and the comparator.

## Blocks

| cell | contents | ports |
|---|---|---|
| agor_input | M2, M9, M11 with M10 and M12, M1; the low share (M11b, M10b, M12b, M9b, copier M1b, M13b, dummy M10d); the near share (M11n and M10n in a vb11 well, M12n, M13n, M9n, copier M1n, M9e with its dummy, M2n); the drain, copier and gate switches; the range decode; the start-up guards | in fb o1 range near en sink sinkb sinkn rngb rng nr vb11 g pb pbs nb vdd vss |
| agor_postamp | M5, diode M6 with share source M6s (k = 3.5), follower M8 in its own well, source M7 | o1 out vshare pb vdd vss |
| agor_servo | folded NMOS-input OTA in weak inversion, range steering through transmission gates to sink (5 pF of MIM), sinkb (1.25 pF) and sinkn (0.58 pF) | inp inn ota otai sink sinkb sinkn selh sell seln ibs vdd vss |
| agor_bias | cascoded reference mirrors from iref, filtered lines pb, pbs and nb, the vb11 shunt reference, half-scale replica of the input stage and of the post-amplifier's gain stage, the power-up hold | iref vb11 g o1ref vshare pb pbs nb ibs inr fbr en vdd vss |
| agor_comparator | pulse-timing comparator: out against its own 10 kHz baseline, threshold DAC of 0.125 uA units in a 4k input resistor, three resistor-loaded stages, a decision stage, inverters; hysteresis of about 1 mV to 2 mV from a DAC current steered by stop | out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd vss |
| agor_channel | wiring only (agor_core keeps fb, the replica's fb and the servo's amplifier output apart for the loop benches, and brings out the nb and pb lines for the comparator) | in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd vss |

## Set-up and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
pytest and matplotlib (installed by the Makefile), the klayout Python module (in
`$PYTHON_EXE`), and `signoff`, the sign-off command installed on the design machines, which
runs KLayout, Magic and netgen for the drawn blocks.  `signoff` is the project's sign-off: only
its verdict SIGNOFF PASS counts as signed off, and a configuration ends SIGNOFF OPEN while rows
stay in `signoff/pending`.

On a fresh machine two commands do all set-up:

    make          # the main job: the layout, then every bench of the channel at tt and a table of its figures
    make test     # the layout, pytest, then signoff run, whole, on every configuration in signoff/, and the pending list

`signoff sim signoff/agor.toml BENCH --corner CORNER` runs one bench at one corner while
designing.  `.ci/run` installs what it uses and calls `make test`.  Runs made by hand, outside
CI, each writing the file named beside it:

| target | what it runs | writes |
|---|---|---|
| make crossings | op, ac, loop, servo, startup and range at the crossings | doc/crossings.rst |
| make headroom | margins above vdsat on the schematic | doc/headroom.rst |
| make plots, make picture | the tt runs of `make`, the GDS | doc/ac_tt.png, pulse_tt.png, range_tt.png, psrr_tt.png, stop_tt.png, layout.png |
| make model-runs | the model bench at the five corners | build/model/ |
| make pulse-train | model-runs, then pulse trains through the model | doc/pulse_train.rst |
| make model-plots | the model at the five corners | doc/model_ac_tt.png, model_noise_tt.png, ds_photodiode.png |
| make datasheet-runs | the datasheet decks and the curve benches at the five corners | doc/datasheet_runs.csv |
| make datasheet-plots | the datasheet runs | doc/ds_*.png |
| make datasheet | the recorded runs above and a whole signoff run | doc/datasheet.md |
| python3 tests/mutations/model_mutations.py --output doc/model_mutations.rst | single mutations of the model against its tests | doc/model_mutations.rst |

## Repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and agor_channel.spice |
| benches/ | ngspice testbenches: ac, loop, noise, ambient, supply, servo, pulse, startup, range, lin, clamp, op, the comparator's cmp, cmp_step, cmp_offset and cmp_idd, the block benches input and postamp, and headroom (schematic only); parts.spice, the bench reference (a PMOS mirror on the bench supply) and the static threshold code; benches/model/, the block decks of the model bench; benches/datasheet/, the datasheet decks |
| layout/ | input.py and postamp.py, the klayout.db scripts of the drawn blocks, devices.py, their shared rows, rings and cell reader, and picture.py |
| agor/ | measure.py (midband, bandwidth, peaking, phase margin, pulse height, settling, noise integral), post.py (the benches' post scripts), table.py, results.py, plots.py, crossings.py, headroom.py; model.py (the small-signal model), model_bench.py (its command bench), snr.py and pulsetrain.py (seeded noise, pulses and the band filter), model_plots.py; datasheet.py (the datasheet generator), datasheet_runs.py, datasheet_post.py and datasheet_plots.py |
| signoff/ | agor.toml, agor_input.toml, agor_postamp.toml, the copies of the locked limits, pending |
| crossings/ | agor.toml, the corners outside the specification, used by hand only |
| datasheet/ | agor.toml, the datasheet decks as benches, used by hand only |
| tests/ | pytest; tests/cases/ (own inputs and their generator), tests/faults/ (planted faults), tests/mutations/ (single mutations of the model against its tests, run by hand, doc/model_mutations.rst) |
| doc/ | datasheet.md (generated from datasheet.in.md), design_review.rst, notes.rst, crossings.rst, headroom.rst, pulse_train.rst, model_mutations.rst and datasheet_runs.csv (generated), the plots |
