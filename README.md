# AGOR

AGOR is the receive channel of a pulsed-light proximity and time-of-flight sensor in SKY130.
A photodiode current drives a common-source input stage whose local feedback is an active
inductor: M11 feeds o1 back to the input, and its gate reaches the bias vb11 through the diode
resistance of M10, so Z_f = (R_G C_G s + 1)/(g_m11 + C_G s) with R_f = 1/g_m11 at DC.  The
technique and this expression are those of "A Common-Source Input Stage-Based Transimpedance
Amplifier for Fiber Optical Systems" (Rafidain Journal of Science, 2025), section "Input stage
analysis and derivation".
A post-amplifier and a PMOS source follower drive the 100 fF input of the next stage, and a slow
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
range, so a return to the high range finds M1 where it was left.  The near range adds M9e and
a second M2 (M2n), whose gate joins in through a transmission gate there only, because I11n
follows the spread of I11 sevenfold.  A power-up hold keeps the high range for about 50 us after
the supply rises, and two guards on in keep the input stage out of latched states: one pulls
the sinks down while in is below about 0.4 V, one feeds sinkn once in rises to o1.  vb11 comes
from a shunt reference whose drop above the input level is a poly ratio times an NMOS gate
voltage.  The channel runs from one supply of 1.71 V to 1.89 V over -20 C to 85 C on nfet_01v8,
pfet_01v8, cap_mim_m3_1 and the kit's poly resistors, and has no logic.

```
                      range near
                        |    |
 photodiode             v    v
 iph || 200 fF --in--> agor_input --o1--> agor_postamp --out--> 100 fF
                       ^  ^  ^   \                ^
   sink, sinkb, sinkn  |  |  |    o1              | vshare, pb
                       |  |  vb11, pb, pbs, nb, en
                  agor_servo <-- o1ref -- agor_bias <-- iref (10 uA)
                       (holds o1 at the replica's o1)
```

The channel's user-facing reference is its datasheet, doc/datasheet.md.  A small-signal model
fed from block runs at each corner (agor/model.py) follows the transistors within 5 % in
bandwidth (make model-runs on the extracted core, table below) and carries the long pulse-train
records.

## Results

Every figure below comes from one whole run of `signoff run signoff/agor.toml` on 2026-12-22
(18:57 UTC, on the circuits, benches and layout of this commit) over the five corners of the
specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the tables were printed from it by
`python3 -m agor.results` (the second with `--own`).  "extracted core"
means that agor_input and agor_postamp are simulated from their extracted layouts (Magic,
capacitance only) with agor_servo and agor_bias on their schematics; signoff's own table calls
such a run "schematic", since two blocks are not drawn.  The model rows are figures of the
small-signal model, whose parameters the model bench reads from block runs on the same
netlists at the same corner.  The worst column gives the worst corner, or the worst mismatch
sample where a row samples mismatch.

| row | limit | tt | worst | from |
|---|---|---|---|---|
| gain_hi | >= 63.5 and <= 68.5 dBohm | 65.63 | 64.09 at ff_cold | transistors, extracted core |
| bw_hi | >= 150 MHz | 371.8 | 313.2 at ss_hot | transistors, extracted core |
| bw_lo | >= 300 MHz | 389.5 | 336 at ss_hot | transistors, extracted core |
| peak_hi | <= 1.5 dB | 0.9692 | 1.033 at ff_hot | transistors, extracted core |
| peak_lo | <= 1.5 dB | 0.1361 | 0.1965 at ff_cold | transistors, extracted core |
| noise_hi | <= 150 nA rms | 120.9 | 127.4 at ff_hot | transistors, extracted core |
| shift_hi | >= -20 and <= 20 mV | (samples only) | 0.318 at ss_hot sample 21 | transistors, extracted core |
| shift_lo | >= -20 and <= 20 mV | (samples only) | 0.063 at ss_hot sample 21 | transistors, extracted core |
| idd_lo | <= 2.5 mA | 1.982 | 1.982 at tt | transistors, extracted core |
| tia_pm_hi | >= 45 deg | 54.03 | 53.61 at ff_hot | transistors, extracted core |
| tia_pm_lo | >= 45 deg | 70.13 | 69.46 at ss_hot | transistors, extracted core |
| servo_pm_hi | >= 60 deg | 89.67 | 89.62 at ff_cold | transistors, extracted core |
| servo_pm_lo | >= 60 deg | 86.81 | 86.67 at ff_hot | transistors, extracted core |
| main_tt | <= 1 dB | 0.2171 | 0.2171 at tt | transistors, extracted core |
| main | <= 2.5 dB | 0.2171 | 1.928 at ff_cold | transistors, extracted core |
| startup | <= 200 us | 54.07 | 72.72 at ff_hot | transistors, extracted core |
| model_bw | >= -15 and <= 15 % | 3.584 | 3.615 at ff_cold | model, from block runs on the extracted core |
| model_snr | >= 20 dB | 24.75 | 24.31 at ff_hot | model, from block runs on the extracted core |

gain_hi, bw_hi and bw_lo are judged at the five corners.  The same run samples them over 30
mismatch seeds at each corner in the own rows below, and the worst samples lie beyond the corners:

| figure | five corners | 150 mismatch samples | row |
|---|---|---|---|
| gain_hi (dBohm) | 64.09 (ff_cold) to 66.89 (ss_hot) | 62.92 (ff_cold sample 10) to 68.40 (ss_hot sample 29), 7 samples outside 63.5 to 68.5 | gain_hi_mismatch |
| bw_hi (MHz) | 313.2 (ss_hot) and up | 298.0 (ss_hot sample 29) and up | bw_hi_mismatch |
| bw_lo (MHz) | 336.0 (ss_hot) and up | 291.3 (ss_hot sample 15) and up, 1 sample under 300 | bw_lo_mismatch |

model_snr is the specification's stretch row: it is printed and gates nothing.

The project's own rows in the same run:

| row | limit | tt | worst | from |
|---|---|---|---|---|
| replica_pm | >= 45 deg | 86.15 | 85.51 at ss_hot | transistors, extracted core |
| range_settle | <= 5 us | 3.418 | 4.584 at ff_cold | transistors, extracted core |
| range_settle_mismatch | <= 5 us | (samples only) | 3.518 at tt sample 8 | transistors, extracted core |
| gain_lo | >= 51.5 and <= 56.5 dBohm | 54.07 | 52.26 at ff_cold | transistors, extracted core |
| gain_near | >= 39.5 and <= 44.5 dBohm | 42.61 | 43.56 at ss_hot | transistors, extracted core |
| bw_near | >= 300 MHz | 662.8 | 383.4 at ss_cold | transistors, extracted core |
| peak_near | <= 1.5 dB | 0.04995 | 0.0759 at ff_cold | transistors, extracted core |
| tia_pm_near | >= 45 deg | 64.45 | 64.45 at tt | transistors, extracted core |
| servo_pm_near | >= 60 deg | 87.97 | 87.81 at ff_cold | transistors, extracted core |
| shift_near | >= -20 and <= 20 mV | (samples only) | 0.015 at ss_hot sample 21 | transistors, extracted core |
| main_near | <= 2.5 dB | 0.07799 | 1.733 at ff_cold | transistors, extracted core |
| idd_near | <= 2.5 mA | 2.057 | 2.151 at ff_cold | transistors, extracted core |
| lin_near | >= 100 uA | 96 | 88.43 at ss_hot | transistors, extracted core |
| clamp | <= 0.5 V | 0.6809 | 0.7053 at ff_cold | transistors, extracted core |
| range_after_powerup | <= 5 us | 2.57 | 4.233 at ff_cold | transistors, extracted core |
| iref_max | <= 1.89 V | 1.272 | 1.362 at ff_cold | transistors, extracted core |
| startup_in | >= 0.5 V | 0.8997 | 0.8713 at ff_hot | transistors, extracted core |
| shift_hi_40u | >= -20 and <= 20 mV | (samples only) | 0.592 at ss_hot sample 21 | transistors, extracted core |
| shift_lo_40u | >= -20 and <= 20 mV | (samples only) | 0.122 at ss_hot sample 21 | transistors, extracted core |
| gain_hi_vdd | >= 63.5 and <= 68.5 dBohm | (supply ends only) | 63.84 at ff_cold vdd=1.71 | transistors, extracted core |
| main_vdd | <= 2.5 dB | (supply ends only) | 2.086 at ff_cold vdd=1.71 | transistors, extracted core |
| model_gain_hi | >= 63.5 and <= 68.5 dBohm | 65.65 | 64.1 at ff_cold | model, from block runs on the extracted core |
| o1_offset | >= -15 and <= 15 mV | (samples only) | -5.283 at ss_hot sample 24 | transistors, extracted core |
| gain_hi_mismatch | >= 63.5 and <= 68.5 dBohm | (samples only) | 62.92 at ff_cold sample 10 | transistors, extracted core |
| bw_hi_mismatch | >= 150 MHz | (samples only) | 298 at ss_hot sample 29 | transistors, extracted core |
| bw_lo_mismatch | >= 300 MHz | (samples only) | 291.3 at ss_hot sample 15 | transistors, extracted core |

Every locked row is met at every corner, on the extracted core or in the model fed from it.
Four own rows miss and stay in `signoff/pending` with their figures and reasons: gain_hi_mismatch
(I11 follows the threshold mismatch of M11 against the replica's M11r), clamp (no clamp that
holds in - o1 to 0.5 V in the first nanosecond of a 1 mA pulse was found), lin_near (the near
range's pulse gain rises about 1 dB per 100 uA at ss_hot) and bw_lo_mismatch (one sample of 150
at 291 MHz, since the parked near share loads o1 and in).  The planted vb11 fault no longer takes
gain_hi out of its window and is listed there too.  signoff/pending also lists what is not built
yet: the ground-referred output and the layouts of agor_servo, agor_bias and agor_comparator.  The datasheet, doc/datasheet.md, gives
every row with its minimum, typical and maximum, the figures a user needs beyond them, and the
curves.

![AC transimpedance at tt](doc/ac_tt.png)

![Pulse bench at tt](doc/pulse_tt.png)

![Range changes at tt](doc/range_tt.png)

The three plots were drawn by `make plots` (`python3 -m agor.plots`) from the tt runs of
`make`, on the extracted core.  A change into the low range leaves the servo the difference between the
share's feedback current and the current its copier took from the share's source, and it takes
that out in 0.6 us to 1.7 us.  A change into or out of the near range also kicks vb11 by about
4 mV through the near share's gate-to-well capacitance, and out follows the replica's
reference back within 4.6 us (design notes).  A return from the low to the high range finds
sink where it was held and settles within 0.5 us.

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

In `make model-runs` on 2026-12-22 (19:25 UTC, on the circuits of this commit; model / transistors,
extracted core):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high-range bandwidth (MHz) | 385 / 372 | 415 / 401 | 324 / 313 | 452 / 436 | 357 / 345 |
| bw_err_pct, high range (%) | 3.6 | 3.4 | 3.4 | 3.6 | 3.5 |
| low-range bandwidth (MHz) | 398 / 389 | 430 / 418 | 341 / 336 | 443 / 431 | 367 / 359 |
| near-range bandwidth (MHz) | 674 / 663 | 373 / 383 | 510 / 515 | 662 / 638 | 526 / 516 |
| bw_near_err_pct (%) | 1.7 | -2.8 | -1.1 | 3.9 | 2.0 |
| high-range gain (dBohm) | 65.65 / 65.63 | 64.85 / 64.84 | 66.92 / 66.89 | 64.10 / 64.09 | 66.09 / 66.06 |
| low-range gain (dBohm) | 54.09 / 54.07 | 53.42 / 53.42 | 55.51 / 55.48 | 52.29 / 52.26 | 54.39 / 54.33 |
| near-range gain (dBohm) | 42.74 / 42.61 | 42.03 / 41.90 | 43.70 / 43.56 | 41.10 / 40.85 | 42.97 / 42.66 |
| high-range peaking (dB) | 0.94 / 0.97 | 0.94 / 0.95 | 0.89 / 0.97 | 0.91 / 0.92 | 1.00 / 1.03 |
| near-range peaking (dB) | 0.049 / 0.050 | 0.033 / 0.039 | 0.025 / 0.026 | 0.078 / 0.076 | 0.057 / 0.056 |
| high-range noise (nA rms) | 121.7 / 120.9 | 115.9 / 115.0 | 125.3 / 124.7 | 120.1 / 119.2 | 128.1 / 127.4 |
| output shift, 20 uA ambient, high range (mV) | 0.247 / 0.222 | 0.239 / 0.209 | 0.295 / 0.267 | 0.203 / 0.183 | 0.254 / 0.230 |
| snr_db, 1 MHz to 150 MHz, model only (dB) | 24.8 | 25.2 | 24.5 | 24.9 | 24.3 |
| snr_full_db, unfiltered, model only (dB) | 17.9 | 18.0 | 18.5 | 17.2 | 17.8 |

The model's bandwidth reads 3 % to 4 % high in the high and low ranges, because the branches
behind the range switches lose more at high frequency than constant conductances and
capacitances can hold (doc/notes.rst), and within -2.8 % to +3.9 % of the transistors in the
near range.  snr_db puts a 2 uA pulse (5 ns wide at half height, 1 ns edges) on 20 uA of
ambient through the model in the high range and compares the peak with the rms of seeded noise
of the model's density, with the ambient's shot noise, both through an ideal band-pass from
1 MHz to 150 MHz applied by FFT; snr_full_db compares the same peak with the same noise
unfiltered, as a comparator without its own band limit would see it.
`make pulse-train` runs trains of 2000 pulses from the noise floor up through each range with
seeded noise at the five corners and records their height spread and SNR in
doc/pulse_train.rst.  The model is linear and carries no compression or overload.

The planted model fault (tests/faults/replica_m11r_at_m11_width.patch) draws the replica's
M11r at M11's width, so the servo forces 40 uA into M11 instead of 32 uA.  The model's gain
falls by 1.6 dB to 1.8 dB with the transistors', and in the fault run of signoff's faults check
own row model_gain_hi fails at ss_cold (63.17 dBohm) and ff_cold (62.53 dBohm), where the ac
deck reads 63.15 dBohm and 62.51 dBohm (signoff run of 2026-12-22, 18:57 UTC).

![Model against transistors at tt](doc/model_ac_tt.png)

## Layout

![agor_input (left) and agor_postamp (right)](doc/layout.png)

agor_input (69.3 x 118.8 um, 8227 um^2) and agor_postamp (15.2 x 19.8 um, 300 um^2) are drawn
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
2026-12-22 (17:50 UTC, the working tree of this commit), each block's own row on its extracted
netlist at the five corners:

| block | area | DRC (KLayout deck and Magic) | LVS (netgen) | own row on the extraction |
|---|---|---|---|---|
| agor_input | 69.3 x 118.8 um, 8226.9 um^2 | no violation | 70 devices and 19 ports match | input_bw_hi 333.8 MHz (ss_hot) to 464.3 MHz (ff_cold), at least 150 MHz |
| agor_postamp | 15.2 x 19.8 um, 300.1 um^2 | no violation | 18 devices and 6 ports match | postamp_bw 644.2 MHz (ss_hot) to 928.5 MHz (ff_cold), at least 150 MHz |

Magic extracts 1214 fF of wiring capacitance in agor_input and 97 fF in agor_postamp
(capacitance only, no resistors).

| block | matching as drawn |
|---|---|
| agor_input | M11 among the units of M11b with dummies in one n-well on o1, alone inside a p-tap collector ring; M10, M10b and M10d in the vb11 well beside it; M11n and M10n in a second n-well on vb11; M9 and M13b mirrored between the two halves of M9b; M1b and M1n side by side with their gates on one side; M2n in M2's row |
| agor_postamp | the 4 M6 units at positions 1, 5, 8 and 12 of the 14 units shared with M6s, so k is a count of equal units with a common centre; M5's units side by side; M8 in its own n-well on out inside a substrate ring |

The wiring inside the drawn blocks comes from extraction.  The channel keeps estimated loads
only for the routes between blocks (in from the photodiode, o1 between the two drawn cells,
the three sinks and vb11 from the undrawn blocks), each with its reason in
cells/agor_channel.spice.  The extracted o1 carries 58 fF of wiring capacitance (Magic's extraction in the
run of signoff/agor_input.toml above), on top of the devices' own, and high-range peaking
reads 0.92 dB (ff_cold) to 1.03 dB (ff_hot) on the extracted core, against the limit of 1.5 dB
(signoff run of signoff/agor.toml on 2026-12-22).

## Corners and crossings

CI judges the five corners of the specification.  The crossings outside them (slow and cold at
1.89 V, fast and hot at 1.71 V, slow and hot at 1.89 V with low passives, fast and cold at
1.71 V with high passives, sf and fs cold at 1.71 V) were run by hand with `make crossings` on
2026-12-22, which runs the op, ac, loop, servo, startup and range benches there on the extracted
core; the table is in doc/crossings.rst.  157 of its 162 entries are met.  gain_hi_mismatch
misses at four crossings (62.63 dBohm at ff_cold_lv_rhigh with 8 of 30 samples outside, 63.05
at fs_cold_lv, 63.12 at sf_cold_lv, 68.68 at ss_hot_hv_rlow) and bw_lo_mismatch reads
298.8 MHz in one sample at ss_hot_hv_rlow; both stand in signoff/pending.

`make headroom` records the margin above vdsat of the bias-critical devices at every corner and
crossing from the schematic (doc/headroom.rst, run on 2026-12-22); the least are the servo's
fold sources with 72 mV at fs, 1.71 V, -20 C and M12 with 78 mV at sf, 1.71 V, -20 C.

## Blocks

| cell | contents | ports |
|---|---|---|
| agor_input | M2, M9, M11 with M10 and M12, M1; the low share (M11b, M10b, M12b, M9b, copier M1b, M13b, dummy M10d); the near share (M11n and M10n in a vb11 well, M12n, M13n, M9n, copier M1n, M9e with its dummy, M2n); the drain, copier and gate switches; the range decode; the start-up guards | in fb o1 range near en sink sinkb sinkn rngb rng nr vb11 g pb pbs nb vdd vss |
| agor_postamp | M5, diode M6 with share source M6s (k = 3.5), follower M8 in its own well, source M7 | o1 out vshare pb vdd vss |
| agor_servo | folded NMOS-input OTA in weak inversion, range steering through transmission gates to sink (5 pF of MIM), sinkb (1.25 pF) and sinkn (0.58 pF) | inp inn ota otai sink sinkb sinkn selh sell seln ibs vdd vss |
| agor_bias | cascoded reference mirrors from iref, filtered lines pb, pbs and nb, the vb11 shunt reference, half-scale replica of the input stage and of the post-amplifier's gain stage, the power-up hold | iref vb11 g o1ref vshare pb pbs nb ibs inr fbr en vdd vss |
| agor_comparator | pulse-timing comparator: out against its own 10 kHz baseline, threshold DAC of 0.125 uA units in a 4k input resistor, three resistor-loaded stages, a decision stage, inverters; hysteresis of 2 mV from a DAC current steered by stop | out stop thr0 thr1 thr2 thr3 thr4 nb pb vdd vss |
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
| make plots, make picture | the tt runs of `make`, the GDS | doc/ac_tt.png, pulse_tt.png, range_tt.png, layout.png |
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
