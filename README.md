# AGOR

AGOR is the receive channel of a pulsed-light proximity and time-of-flight sensor in SKY130.
A photodiode current drives a common-source input stage whose local feedback is an active
inductor: M11 feeds o1 back to the input, and its gate reaches the bias vb11 through the diode
resistance of M10, so Z_f = (R_G C_G s + 1)/(g_m11 + C_G s) with R_f = 1/g_m11 at DC.
A post-amplifier and a PMOS source follower drive the 100 fF input of the next stage, a slow
gm-C servo removes ambient photocurrent, and the range pin selects 66 dBohm (high range, pin
low) or 54 dBohm (low range, pin high) by switching in 2.5 more units of M11 with their share of
bias current.  The channel runs from one supply of 1.71 V to 1.89 V over -20 C to 85 C on
nfet_01v8, pfet_01v8, cap_mim_m3_1 and the kit's poly resistors, and has no logic.

```
                      range
                        |
 photodiode             v
 iph || 200 fF --in--> agor_input --o1--> agor_postamp --out--> 100 fF
                       ^  ^  ^   \                ^
                  sink |  |  |    o1              | vshare, pb
                       |  |  vb11, pb, nb         |
                  agor_servo <-- o1ref -- agor_bias <-- iref (10 uA)
                       (holds o1 at the replica's o1)
```

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet),
from one run of `signoff run signoff/agor.toml` on 2026-12-21 over the five corners of the
specification (tt, ss_cold, ss_hot, ff_cold, ff_hot).  The table was printed by
`python3 -m agor.results` from that run.  The last column gives the worst corner, or the worst
mismatch sample where a row samples mismatch.

| row | limit | tt | worst, corner |
|---|---|---|---|
| gain_hi | >= 63.5 and <= 68.5 dBohm | 65.89 | 64.57 at ff_cold (schematic) |
| bw_hi | >= 150 MHz | 484.4 | 406.4 at ss_hot (schematic) |
| bw_lo | >= 300 MHz | 503.9 | 433.2 at ss_hot (schematic) |
| peak_hi | <= 1.5 dB | 0.6007 | 0.6579 at ss_hot (schematic) |
| peak_lo | <= 1.5 dB | 0.03322 | 0.0967 at ss_cold (schematic) |
| noise_hi | <= 150 nA rms | 115.4 | 121 at ff_hot (schematic) |
| shift_hi | >= -20 and <= 20 mV | (samples only) | 1.168 at ss_hot sample 11 (schematic) |
| shift_lo | >= -20 and <= 20 mV | (samples only) | 1.912 at ss_hot sample 1 (schematic) |
| idd_lo | <= 2.5 mA | 1.344 | 1.344 at tt (schematic) |
| tia_pm_hi | >= 45 deg | 56.48 | 55.95 at ss_hot (schematic) |
| tia_pm_lo | >= 45 deg | 78.21 | 77.75 at ss_hot (schematic) |
| servo_pm_hi | >= 60 deg | 90.37 | 90.31 at ff_cold (schematic) |
| servo_pm_lo | >= 60 deg | 92.37 | 92.33 at ff_hot (schematic) |
| main_tt | <= 1 dB | 0.592 | 0.592 at tt (schematic) |
| main | <= 2.5 dB | 0.592 | 1.57 at ss_hot (schematic) |
| startup | <= 200 us | 37.44 | 95.71 at ss_hot (schematic) |
| model_bw | >= -15 and <= 15 % | not measured | |
| model_snr | >= 20 dB | not measured | |

![AC transimpedance at tt](doc/ac_tt.png)

![Pulse bench at tt](doc/pulse_tt.png)

Both plots were drawn by `make plots` (`python3 -m agor.plots`) from the tt runs of `make`,
on the schematic.  A range change moves the output by up to 150 mV for about 0.1 us while the
share's gate network settles; the output is back within 2 mV of its level 0.3 us after the change.

The model rows (model_bw, and the stretch row model_snr) have no bench yet.  Own rows that
sample mismatch over 30 fixed seeds at every corner: o1_offset (within 15 mV),
bw_hi_mismatch and bw_lo_mismatch are met, gain_hi_mismatch is not (63.0 dBohm in the worst
sample at ss_cold; see `signoff/pending`).  Every locked transistor row is met at every corner;
the replica loop's phase margin (own row replica_pm) is at least 85.8 degrees.

## Blocks

| cell | contents | ports |
|---|---|---|
| agor_input | M2, M9, M11 with M10 and M12, M1, the range share (M11b, M10b, M12b, M9b, M1b, M13b), switches and a local inverter | in fb o1 range sink vb11 g pb nb pbu nbu vdd vss |
| agor_postamp | M5, diode M6 with share source M6s (k = 3.5), follower M8 in its own well, source M7 | o1 out vshare pb vdd vss |
| agor_servo | folded NMOS-input OTA in weak inversion, C_I = 9.9 pF of MIM | inp inn sink ibs vdd vss |
| agor_bias | cascoded reference mirrors from iref, filtered lines, the vb11 chain, half-scale replica of the input stage and of the post-amplifier's gain stage | iref vb11 g o1ref vshare pb nb pbu ibs inr fbr vdd vss |
| agor_channel | wiring only (agor_core keeps fb, the replica's fb and the servo's output apart for the loop benches) | in out range iref vdd vss |

## Set-up and use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest (installed by the Makefile), and `signoff`, the sign-off command installed on the
design machines.  `signoff` is the project's sign-off: only its verdict SIGNOFF PASS counts as
signed off, and the first cut ends SIGNOFF OPEN or FAIL while rows stay in `signoff/pending`.

On a fresh machine two commands do all set-up:

    make          # the main job: every bench of the channel at tt, then a table of its figures
    make test     # pytest of the measurement code, then signoff run, whole, and the pending list

`signoff sim signoff/agor.toml BENCH --corner CORNER` runs one bench at one corner while
designing.  `.ci/run` installs what it uses and calls `make test`.

## Repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and agor_channel.spice |
| benches/ | ngspice testbenches: ac, loop, noise, ambient, supply, servo, pulse, startup, op |
| agor/ | measure.py (midband, bandwidth, peaking, phase margin, pulse height, settling, noise integral), post.py (the benches' post scripts), table.py |
| signoff/ | agor.toml, agor.limits.toml (copy of the locked limits), pending |
| tests/ | pytest; tests/cases/ (own inputs and their generator), tests/faults/ (planted faults) |
| doc/ | design_review.rst, notes.rst |
