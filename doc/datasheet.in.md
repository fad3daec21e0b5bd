# AGOR photodiode transimpedance channel

AGOR is the receive channel of a pulsed-light proximity and time-of-flight sensor in SKY130.
It turns the current of an external photodiode into a voltage for the next stage, with
66 dBohm of transimpedance in the high range (far targets), 54 dBohm in the low range and
42 dBohm in the near range (close targets and cover-glass returns), and a slow servo that
removes ambient photocurrent at the input.  A leading-edge comparator behind the output turns
each return pulse into a stop edge for a time-to-digital converter, with a threshold set by five
static pins and a width (time over threshold) that grows with the pulse.  It runs from one
1.8 V supply and a 10 uA reference current and contains no logic.

In the sign-off run of 2026-12-23 (started 00:33 UTC) on the extracted core, the high range reads
64.16 dBohm (ff_cold) to 66.71 dBohm (ss_hot) and at least 305.0 MHz (ss_hot) of bandwidth with
200 fF of photodiode capacitance at the five corners.  Over 30 mismatch samples at each corner
the same run reads 63.00 dBohm to 68.23 dBohm, with 5 of 150 samples outside the 63.5 dBohm to
68.5 dBohm window, and at least 285.3 MHz.  The tables below give every row with its corners and
samples.

The input stage is a common-source NMOS (M2) whose local feedback is an active inductor: the
PMOS M11 feeds o1 back to the input, and its gate reaches the bias vb11 through the diode
resistance R_G of M10, so that the feedback impedance is

    Z_f = (R_G C_G s + 1) / (g_m11 + C_G s),   R_f = 1/g_m11 at DC.

The technique and this expression are those of "A Common-Source Input Stage-Based
Transimpedance Amplifier for Fiber Optical Systems" (Rafidain Journal of Science, 2025),
section "Input stage analysis and derivation".

A post-amplifier (common-source M5 into an NMOS diode of M5's own units, which carries a third
of M5's current while a low-threshold PMOS share source supplies the rest) and a low-threshold
PMOS source follower drive out.  Node a sits at an NMOS gate voltage, so out is referred to
ground and the post-amplifier's gain is a ratio of NMOS devices.  The range pin adds 2.5 units of M11 with
their share of bias current, and the near pin adds a further share at 400 uA.  A gm-C servo
compares o1 with the level of a replica input stage and sinks the ambient photocurrent, so
the output's DC level does not follow the ambient light.  It integrates on a sink of its own in
each range and holds the high range's sink while another range is selected, so a return to the
high range finds the output where it was after a short stay (50 us in each range of the range
bench).  The held sink has no DC path, so a long stay in another range lets leakage move it.

## Block diagram

```
                      range near
                        |    |
 photodiode             v    v
 iph || C_pd --in--> agor_input --o1--> agor_postamp --out--+--> out (100 fF)
                    ^  ^  ^                  ^                |
   sink, sinkb,     |  |  vb11, pb, pbs,     | vshare, pb     v
   sinkn            |  |  nb, en             |          agor_comparator --> stop (20 fF)
               agor_servo <-- o1ref -- agor_bias <-- iref   ^    ^
                (holds o1 at the replica's o1)  |    nb, pb |    thr[4:0]
                                                +-----------+
```

## Ports

| port | direction | function |
|---|---|---|
| in | input | photodiode current into the channel: the photodiode's anode, its cathode at a clean supply above in |
| out | output | voltage output, rising with the photocurrent, for a capacitive load of 100 fF |
| stop | output | CMOS level, high while out stands above its baseline plus the threshold, for a load of 20 fF |
| thr[4:0] | input | static CMOS levels, thr0 the least significant: the threshold code |
| range | input | CMOS level: low selects the high range (66 dBohm), high the low range (54 dBohm) |
| near | input | CMOS level: high selects the near range (42 dBohm) whatever range is |
| iref | input | 10 uA reference current into the channel, from a source tied to vdd |
| vdd | supply | 1.71 V to 1.89 V |
| vss | supply | ground |

## Absolute maximum ratings

| parameter | min | max | unit |
|---|---|---|---|
| supply vdd against vss | | 1.95 | V |
| any other pin | vss | vdd | V |
| temperature | -40 | 100 | C |

The kit as installed holds no table of device voltage limits.  The ratings are the widest
conditions at which it characterizes its 1.8 V devices, read from the operating conditions of
the Liberty libraries sky130_fd_sc_hd__ff_n40C_1v95 and sky130_fd_sc_hd__ff_100C_1v95, whose
cells are built from the kit's 1.8 V devices.  Beyond the supply rails the drain and well
junctions of the channel's devices conduct.  The channel itself is simulated only over the
operating conditions below.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| photodiode capacitance C_pd | | 200 | | fF |
| reference current into iref | | 10 | | uA |
| load on out | | 100 | | fF |
| ambient photocurrent | 0 | | 20 | uA |

The characteristics below hold at the specification's five corners: tt (1.8 V, 27 C), ss_cold
(1.71 V, -20 C, high resistors and capacitors), ss_hot (1.71 V, 85 C, low), ff_cold (1.89 V,
-20 C, high) and ff_hot (1.89 V, 85 C, low).  Rows that sample mismatch ran 30 fixed seeds at
each corner.  "extracted" means that agor_input and agor_postamp are simulated from their
extracted layouts (Magic, capacitance only), while agor_servo, agor_bias and agor_comparator,
which are not drawn yet, are simulated from their schematics with estimated route loads.

## Electrical characteristics

### Specification rows

<!-- table: specification -->

gain_hi, bw_hi and bw_lo are judged at the five corners.  The own rows gain_hi_mismatch,
bw_hi_mismatch and bw_lo_mismatch below judge the same figures over every mismatch sample, and
their extremes lie beyond the corners.  model_snr is the specification's stretch row: it is
printed and gates nothing.

### Own rows

These rows guard failure modes that the specification's rows do not reach.

<!-- table: own -->

### Further characteristics

These figures come from the datasheet decks (benches/datasheet/), run at the five corners by
`make datasheet-runs` outside CI.  The runs recorded in doc/datasheet_runs.csv were made on the
channel before the ground-referred post-amplifier and the comparator were added and have not
been repeated since, so they describe that channel (the psrr rows of the tables above give the
supply rejection of this one).  A row that reads "to be filled from runs" belongs to a deck
that has not yet been run at the five corners.  The ambient sweep ends at 100 uA, so a reading
there is a lower bound and reads "at least 100".  Overload recovery is given twice: the fast
part ends within 2 mV of the level before the pulse, and the servo's tail then takes the
output to within 1 mV.

<!-- table: further -->

### Model

agor/model.py is the channel's small-signal model.  The input stage is written as the nodal
equations of in, o1, g and vb11 (and the shares' gates in the low and near ranges), with M2's and M11's
transconductances, the output conductances, M10's diode between vb11 and g, C_G and the other
charge terms of the nodes, and vb11 with the shunt reference's conductance and 15 pF.  The
post-amplifier is its low-frequency gain with the pole of node a and the follower's pole into
the load, and the servo is its transconductance, output conductance and C_I.  Every parameter
is read by the model bench (`signoff sim signoff/agor.toml model`) from runs of the blocks at
the same corner, on the same netlists: the input stage and its bias with in, o1, g and vb11
held at the closed loop's operating point, the post-amplifier with o1 held, and the servo with
its inputs and sink held.  Noise enters as the short-circuit noise currents of those held
ports, and the channel noise of M11 (and of M10) as the part of the in and o1 (g and vb11) port
noise that cancels in their sum.  The model has no fitted factor.

Each cell gives the model's figure and then the transistors' figure from the ac, noise and
ambient decks run by the same command on the same netlists.  The SNR row puts a 2 uA pulse
(5 ns wide at half height, 1 ns edges) on 20 uA of ambient through the model in the high
range.  Signal and seeded noise pass the same filter, an ideal band-pass from 1 MHz to 150 MHz
applied by FFT, and the noise includes the shot noise of the ambient current.  The SNR is the
filtered pulse's peak over the rms of the filtered noise record.  model_snr, the
specification's row on this figure, is a stretch row and gates nothing.

<!-- table: model -->

The model's bandwidth lies 3 % to 4 % above the transistors' in the high and low ranges and
within -2.8 % to +3.9 % of them in the near range.  The difference comes from the branches
behind the range switches (the shares' drain switches and parked gates), whose losses grow with
frequency and which the model's constant conductances and capacitances do not hold.  Gain,
peaking and noise agree to within 0.03 dB, 0.08 dB and 0.8 % in the high range, and the near
range's gain to within 0.31 dB.  The unfiltered SNR row compares the same pulse's peak with the
noise over the whole band, as a comparator without its own band limit would see it.  The model has no
large-signal behaviour, so it says nothing about compression or overload.

## Typical curves

![Transimpedance at the five corners](ds_ac.png)

Transimpedance in both ranges at the five corners (ac deck, extracted core, `make datasheet-runs`).

![Input-referred noise density](ds_noise.png)

Input-referred noise density at tt, extracted core: the high range from the noise deck of
signoff/agor.toml, the low range from the noise_lo deck.  The high-range densities in the table
above come from the noise_lo deck's own high-range sweep.

![Pulse response](ds_pulse.png)

Pulse response in both ranges at tt (pulse deck, extracted core).

![Range change](ds_range.png)

Output through a change of range and back, 20 uA of ambient, at tt (range deck, extracted core).

![Overload recovery](ds_overload.png)

Recovery from a 100 uA, 20 ns pulse in both ranges at tt (overload deck, extracted core).  The
output comes within 2 mV first, and the servo's tail then takes it within 1 mV (both times in
the table above).

![Start-up](ds_startup.png)

Output from the supply ramp at tt (start-up deck, extracted core).

![Model against transistors](model_ac_tt.png)

Model and transistors in both ranges at tt (model bench of the sign-off run of 2026-12-23, extracted core).

![Noise of the model](model_noise_tt.png)

The model's input-referred noise density against ngspice's .noise, and the periodogram of the
seeded noise record that the SNR run draws from the model's density, at tt (model bench of the sign-off
run of 2026-12-23, extracted core).

![Supply rejection](psrr_tt.png)

Gain from the supply to out in every range at tt (psrr bench of signoff/agor.toml, extracted core,
`make plots`).

![Stop against the pulse amplitude](stop_tt.png)

Delay from the photocurrent's 50 % to stop's 50 %, and the width of stop, against the amplitude
of a 5 ns high-range pulse at the 3 mV code, tt (cmp bench of signoff/agor.toml, extracted core,
`make plots`).

![Layout](layout.png)

agor_input (left) and agor_postamp (right), drawn by layout/input.py and layout/postamp.py.

## Application notes

### Photodiode capacitance

![Bandwidth against photodiode capacitance](ds_photodiode.png)

The channel is specified with 200 fF at in.  The input node's own capacitance and the
photodiode's set the loop's dominant pole, so a larger photodiode costs bandwidth while the
loop stays damped.  The curve above comes from the model at the five corners, with only the
photodiode capacitance changed (`make model-runs`, then `make model-plots`, which also prints
the crossings).  In the model the high range keeps 150 MHz up to 610 fF and the low range
300 MHz up to 230 fF at the worst corner (ss_hot, from the model bench's parameter files of the
sign-off run of 2026-12-23, drawn by `python3 -m agor.model_plots`).  The model reads a few percent above the
transistors at 200 fF, so treat these as upper bounds and simulate the chosen photodiode on
the transistors.

### Choosing the range

The high range gives the lower input-referred noise and suits far targets, whose pulses are
small.  Its pulse gain is not constant with amplitude: a pulse takes its current from M11, whose
g_m falls, so the gain rises by 1 dB at the input pulse given in the table above, well before the
output clips.  Change to the low range before pulses reach the high range's 1 dB point, and to
the near range before they reach the low range's.  The near range holds its pulse gain within
1 dB up to the figure of lin_near (own rows).

A change of range or near switches only the shares' drains and gates, and the output settles to
within 1 mV of its level 50 us later in at most range_settle (own rows).  A comparator behind
the channel should ignore the output for that time after each change.  A return from the low
range to the high range is the quickest, because the servo's sink for the high range has been
held.  This and the table below hold for the range bench's stays of 50 us.  After a stay long
enough for leakage to move the held sink, the return to the high range fails range_settle and
stop_after_change.  Each change of the range bench (20 uA of ambient) gives the following,
where near to near is a change of the range pin while near is high:

<!-- table: range -->

The changes into and out of the near range take longest.  The near share's gate swings by
about 0.9 V at each of them, its gate-to-well capacitance kicks vb11 by a few millivolts, and
the replica's reference, which the servo follows, recovers with vb11 in about 4 us.

For about 50 us after the supply rises the channel stays in the high range whatever the pins
say, so that the servo sets the high range's sink first.

### Timing comparator

stop rises when out stands above its own baseline (out through a 10 kHz RC low-pass) by the
threshold that thr[4:0] selects, and falls once out comes back below it less its hysteresis,
about 1 mV to 2 mV over the corners: 0.952 mV at ff_hot, 1.43 mV at ss_hot, 1.7 mV at tt and
2.06 mV at ss_cold in the model bench's comparator block run (sign-off run of 2026-12-23,
comparator on its schematic; ff_cold's figure was not recorded from that run).  The leading
edge of stop is the return's arrival, and its width (time over threshold) grows with the
pulse's amplitude, so a time-to-digital converter that records both edges can correct the
leading edge's walk.

| code on thr[4:0] | nominal threshold above the baseline |
|---|---|
| 0 | -4 mV |
| 8 | 0 mV |
| 14 | 3 mV |
| 31 | 11.5 mV |

Each code adds 0.5 mV (cmp_step).  The comparator's own offset over mismatch spreads over
several codes (cmp_offset), and code 14 reads 2.43 mV (ss_hot) to 3.43 mV (ff_cold) over the
corners in the model bench's block run, so set the code per part in the dark: raise it until
stop fires from noise at an acceptable rate, then add margin.  The model's false_rate and
detect_2ua rows give the noise-edge rate and the chance of catching a 2 uA pulse at code 14.
Stop edges within stop_after_change of a change of range or near are not valid.  After a long
stay in the low or near range they stay invalid for longer, since the return to the high range
then fails stop_after_change.

### Supply

The post-amplifier's load is referred to ground, so the supply reaches out mainly through o1,
which follows it through the vb11 reference at about -16 dB to -20 dB below 10 MHz (table
above).  At 100 MHz out follows the supply at -20 dB or less.  Feed the channel from a quiet,
filtered supply.

### Low-frequency content

The servo holds o1 at the replica's level with an integrator of about 5 pF.  Below its
cut-off (table above) the channel is a high-pass, so ambient light, its slow flicker and any
DC leakage of the photodiode are taken out at the input and never reach out.  A pulse train
with a high duty cycle has a mean photocurrent that the servo also removes, so the output's
baseline moves by the duty cycle times the pulse height within one servo time constant.  Pulses
of tens of nanoseconds lie far above the cut-off and pass unchanged.

## Layout and area

| block | drawn | area |
|---|---|---|
| agor_input | yes, layout/input.py | 8227 um^2 (69.3 x 118.8 um) |
| agor_postamp | yes, layout/postamp.py | 797 um^2 (34.4 x 23.2 um) |
| agor_servo | not yet | 3364 um^2 of MIM capacitor in the schematic |
| agor_bias | not yet | 30 637 um^2 of MIM capacitor in the schematic |
| agor_comparator | not yet | 5893 um^2 of MIM capacitor in the schematic |

The drawn areas are the cells' bounding boxes from `make layout`.  The MIM areas are the sums
of the capacitors' w times l in cells/agor_servo.spice, cells/agor_bias.spice and
cells/agor_comparator.spice, so the whole channel takes at least 48 918 um^2, before the three
undrawn blocks' devices and routing.
The capacitors lie on metal 3 and can cover devices below them.

## Sources

The tables and curves above name their runs.  The specification and own rows come from a
whole `signoff run signoff/agor.toml` on the date given in their run column.  The model rows
and the model's curves come from `make model-runs`, which runs the model bench at the five
corners.  The further characteristics come from `make datasheet-runs`, and the table file
doc/datasheet_runs.csv names each run.  This file is generated by `make datasheet`
(`python3 -m agor.datasheet`) from doc/datasheet.in.md.
