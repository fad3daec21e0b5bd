Design review
=============

The plan was reviewed twice before any design work (findings 1 to 11, then cases S1 and S2),
the first cut was reviewed once more at its corners and at the crossings outside them
(findings R1 to R5), and the small-signal model with its bench was reviewed once by a reviewer
who had not written it (findings M1 to M7).  Findings M8 and M9 came from the datasheet runs.
The plan of the second phase was reviewed before design work (findings P1 to P5), and the drawn
channel was reviewed once more at its corners, crossings and mismatch samples (findings RV1,
RV3, RV4 and RV5).  The table gives each failing case
as it was found, its severity, the fix as built, and the run that covers it with its result.

"signoff run" is ``signoff run signoff/agor.toml`` over the five corners, as CI runs it, on
the extracted agor_input and agor_postamp with agor_servo and agor_bias on their schematics.
Its figures here are from the run made on 2026-12-22 after the core was drawn, the run that
the README's results come from.  "Crossings" is ``make crossings`` (doc/crossings.rst) and
"headroom" is ``make headroom`` (doc/headroom.rst), both run by hand outside CI.  "Recorded at C" in rows 4 and 5 is a run
of the first cut, on the schematic with estimated wire loads, kept for what it showed then.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - 1
     - Input stage rings with g_m2 near 4 mS: Q = 5 at tt.
     - high
     - g_m2 = 0.64 mS against g_m11 = 0.43 mS at tt (M2 4/0.4 um at 0.1 mA), no capacitor
       at g, loop broken at fb.  A first cut with g_m2 = 1.2 mS gave 48 degrees and 3.3 dB.
     - signoff run, loop bench: tia_pm_hi at least 53.7 degrees, tia_pm_lo at least
       68.2 degrees; ac bench: peak_hi at most 0.84 dB (0.31 dB on the schematic, the rest
       is o1's wiring).  Met.
   * - 2
     - Post-amplifier gain moves by up to 7 dB at ff_hot because the share source is a
       fixed mirror.
     - high
     - Share source M6s on vshare, the gate of the replica's diode-connected share devices,
       so k = 3.5 is a count of equal units at every corner.
     - signoff run: gain_hi 64.0 to 67.0 dBohm, main at most 1.85 dB (ff_cold).  Met.
   * - 3
     - Low-range start-up misses 200 us at ss_hot.
     - high
     - OTA g_m near 5 uS from a weak-inversion pair at 0.4 uA of tail, C_I = 5 pF (first
       cut 9.9 pF, reduced for R2), g_m1 0.16 mS.
     - signoff run, startup bench: at most 47.5 us (ss_hot).  Met.
   * - 4
     - Follower M8 in deep subthreshold; node a and out levels do not fit at ss_cold.
     - high
     - M8 80/0.15 um in its own well at 0.7 uA/um, k = 3.5.
     - Recorded op at ss_cold: a 0.58 V with M5 0.16 V above its vdsat, out 1.41 V with
       0.30 V across M7.  Recorded ac at ss_cold: zt_hi 64.76 dBohm, bw_lo 539 MHz.  Met.
   * - 5
     - M11 near triode at ff_hot (V_sd11 about 0.17 V).
     - medium
     - First cut: vb11 from a copy of M2 and M9 with a 3.2 kOhm drop, so o1 - in tracked
       V_gs2 plus about 0.36 V.  Now vb11 = 1.47 V_gs from a shunt reference (R1), and
       V_sd11 is 0.41 V to 0.42 V at every corner.
     - Headroom: M11 keeps at least 0.26 V above vdsat at every corner and crossing.
       Met.
   * - 6
     - Noise table left out the mirror lines and understated the post-amplifier
       (100 to 148 nA).
     - medium
     - pb and nb filtered by 400 kOhm and 10 pF (40 kHz), M12 long (L = 1.5 um), vb11
       decoupled with 15 pF, post-amplifier at 0.5 mA.
     - signoff run, noise bench: in_hi_narms 118.9 nA rms at tt, at most 125.2 nA
       (ff_hot); the three largest contributors are printed.  Met.
   * - 7
     - Gate-network current of 5 uA cannot give R_G = 3 R_f.
     - medium
     - I10 = 21 uA to 24 uA per network; R_G = 1/g_m10 is 1.6 R_f (3.2 kOhm at ss_cold,
       4.4 kOhm at ff_hot).
     - Recorded op at ss_cold and ff_hot; loop and noise benches as above.  Met, with R_G
       below the 3 R_f of the plan, which the loop's phase margin prefers.
   * - 8
     - Servo OTA input range does not fit at 1.71 V.
     - medium
     - NMOS pair folded into PMOS cascodes; the inputs sit at o1 (1.23 V to 1.34 V)
       behind 200 kOhm each.
     - signoff run, servo bench: servo_pm_hi at least 89.6 degrees, servo_pm_lo at least
       91.3 degrees; ambient bench within 1.3 mV over 30 mismatch samples at every corner.
       Met.
   * - 9
     - Filter and decoupling capacitance had no area budget.
     - low
     - agor_bias carries 52 pF of MIM (nb 10, pb 10, vshare 10, vb11 15 and 5 across the
       divider, replica input 1, o1ref 1), agor_servo 5 pF.
     - Counted from the netlists.
   * - 10
     - A PMOS in triode or saturation cannot be M11's gate resistor at g's level.
     - low
     - M10 diode-connected, R_G = 1/g_m10.
     - loop bench.  Met.
   * - 11
     - Run time holds only with parallel benches.
     - low
     - None needed.
     - signoff run takes about 11 minutes on 8 cores with the extracted core, and the whole
       of .ci/run about 12 minutes; the CI log prints its time.
   * - S1
     - Mismatch between the channel and its replica moves I11, gain and bandwidth, and
       no row samples it.
     - high
     - The servo holds o1 at the replica's o1 (it first held out at the replica's out);
       M11r takes its gate from the main gate network through 200 kOhm; the pb diode is
       four units; k = 3.5 keeps M5 saturated; the servo's PMOS units run in strong
       inversion.  Own rows o1_offset, gain_hi_mismatch, bw_hi_mismatch and
       bw_lo_mismatch run 30 samples at every corner.
     - signoff run of 2026-12-22 (18:57 UTC, with the near range, extracted core):
       o1_offset within 5.3 mV (limit 15 mV) and bw_hi_mismatch at least 298.0 MHz, met.
       bw_lo_mismatch at least 291.3 MHz (1 of 150 samples under 300 MHz) and
       gain_hi_mismatch 62.92 to 68.40 dBohm (7 of 150 samples outside), after the attempts
       in the design notes: listed in signoff/pending.
   * - S2
     - The replica input stage is a loop without the photodiode, near oscillation.
     - high
     - 1 pF of MIM on the replica's input makes its pole dominant; the replica loop is
       broken at its own fb port in the loop bench.
     - signoff run, loop bench: replica_pm at least 85.6 degrees.  Met.
   * - R1
     - Gain and main follow the poly sheet resistance: ss, 1.89 V, 85 C, low resistors gave
       67.8 dBohm and a pulse error of 2.58 dB; ff, 1.71 V, -20 C, high resistors 63.9 dBohm.
       The vb11 drop was a current times a poly resistance, so o1 and M5's current followed it.
     - high
     - vb11 from a shunt reference: an NMOS at M2's density whose gate sits on a poly divider,
       so vb11 = 1.47 V_gs and the drop is a poly ratio times a gate voltage.  o1 tracks M5's
       threshold and no longer follows the sheet resistance or the chain current.  The
       post-amplifier's own slope against o1 stays (6 to 14 dB/V); a tail-fed stage does not
       fit under out at 1.71 V (design notes).
     - signoff run, own rows gain_hi_vdd and main_vdd: ss_hot at 1.89 V 67.39 dBohm and
       2.01 dB, ff_cold at 1.71 V 63.70 dBohm and 2.05 dB.  Crossings: gain_hi met at all
       six.  Met; gain_hi_mismatch stays pending.
   * - R2
     - A range change knocks the bias core out: charge sharing with the share gate lines
       pulls iref from 0.71 V to 0.21 V, and out needs up to 7.6 us to come within 2 mV.
     - high
     - The shares keep their gates on the filtered lines and have their drains switched.
       In the high range M9b, M1b and M12b are steered into dummy loads at the levels of o1,
       in and gb (M9d, M1d, M10d), and M13b feeds vb11 in both ranges, so neither the lines
       nor vb11 see the change.  M1b's switch has a slow rising gate (rngd), so it joins
       after M9b and M11b and leaves before them.  C_I went from 9.9 pF to 5 pF, so the servo
       takes out the share imbalance faster.
     - signoff run, range bench, own row range_settle (at most 5 us within 1 mV, 1 mV being
       a tenth of a 5 uA high-range pulse): 0.02 us to 3.96 us (ff_hot).  In a run of the range
       bench at tt on the schematic outside signoff, iref stayed at 0.709 V through both
       changes.  Met.
   * - R3
     - The servo OTA has no headroom: fold sources at 0.167 V against a vdsat of 0.173 V at
       ss_cold, and with 20 uA to 50 uA of ambient at ss_hot the output cascode collapses
       (shift 18.8 mV at 50 uA).
     - medium
     - Servo PMOS units 4/8 um (vdsat near 0.15 V), cascode reference 0.42/13 um, M1
       4/2 um so sink stays lower at high ambient.
     - Headroom: fold sources at least 0.073 V above vdsat (fs crossing), output cascode
       at least 0.12 V with 40 uA at every corner and crossing.  signoff run, own rows
       shift_hi_40u and shift_lo_40u: at most 0.61 mV over 30 samples at every corner; the
       ambient bench also prints the shift at 50 uA.  Met.
   * - R4
     - M12 runs out of headroom at sf, 1.71 V, -20 C: g 21 mV above its vdsat, and below
       it in some samples.  The vb11 chain subtracts no PMOS drop.
     - medium
     - The drop rose from 0.37 V to 0.43 V (vb11 = 1.47 V_gs).  A chain with the PMOS term
       (a follower from a divided NMOS gate voltage) was simulated: it holds g near 0.39 V
       everywhere but lifts o1 to 1.45 V at sf and ss_cold, where M5 keeps 42 mV and M9
       0.14 V, so it was not kept (design notes).
     - Headroom: M12 0.071 V above vdsat at sf, 1.71 V, -20 C (g 0.194 V), at least 0.17 V
       at the five corners; in an operating-point run of 30 seeds at sf outside signoff the
       worst was 0.044 V.  Met, with the least margin of the table.
   * - R5
     - Measurement code refuses two legal inputs: a stable loop whose dominant pole lies
       below the sweep, and a response that is exactly zero at one sample.
     - low
     - phase_margin takes the expected starting phase from the slope of |t|;
       peaking_db accepts a zero.
     - pytest: a three-pole loop with its first pole at 100 Hz swept from 100 kHz against
       its closed form, the same loop negated (must fail), and a response with one exact
       zero.  Passed.
   * - M1
     - In the low range the model's g_m11 was read at 1 MHz with g held, where vb11 still
       moves and carries the drive through M10b into the share: 757 uS against 427 uS with
       vb11 held, and g_ds11 came out at -308 uS (tt, model bench).
     - medium
     - vb11 is held as a port in the input deck and is a node of the model, with M10 between
       vb11 and g and the share's gate behind M10b.  Negative conductances are refused when
       the parameters are read.
     - ``make model-runs`` at the five corners: low-range bandwidth 2.7 % to 4.5 % above the
       transistors (it was 8 % to 12 %).  pytest: negative g_ds11 and g_o1 must fail.  Met.
   * - M2
     - R_G read at 500 MHz left the model's noise density at 1 MHz at 0.80 of .noise and the
       high-range noise at 115.0 nA against 118.9 nA (tt).
     - medium
     - Same fix as M1: the shunt reference's conductance (read at 10 MHz, above its divider's
       corner), its 15 pF and its own noise load vb11, and M10's channel noise is separated
       from the g and vb11 port noise like M11's.
     - ``make model-runs``: noise_hi 114.5 nA to 125.5 nA against 114.2 nA to 125.2 nA on the
       transistors, at most 0.4 % apart; doc/model_noise_tt.png.  Met.
   * - M3
     - 16 of 21 single mutations of the model and its extraction (signs of M11's g_m and of
       the servo, factors of 2 on noise terms, c_i, a0, g_s, the held-point check switched
       off, bw_err taken from the low range) passed every test and the locked rows.  Small
       quantities were compared with pytest.approx's default absolute tolerance of 1e-12.
     - high
     - Known-answer tests for the gate network in the loop, vb11 in series with it, the
       servo's low-frequency response, M10's and M11's noise paths, the post-amplifier's
       poles, and each extraction step (input stage, share, post-amplifier, servo, noise,
       held operating point, comparison); no absolute tolerance on small quantities.
     - The first 21 mutations were made by a scratch script that was not kept.  Their
       successor, tests/mutations/model_mutations.py, applies 25 single mutations to a copy of
       the model and its extraction and runs pytest on tests/test_model.py, test_snr.py and
       test_pulsetrain.py.  Its first run on 2026-12-22 caught 15 of 25; known-answer tests for
       the other 10 were added (nodal stamps at DC, route loads, R_G, the servo's input RC,
       M11's noise with a conductance at in, the resistor's, the post-amplifier's and the shot
       noise, log-log interpolation, a share's g_m beside its g_ds), and the second run caught
       25 of 25 (doc/model_mutations.rst, generated).  Passed.
   * - M4
     - The servo's held operating point was written but never read.
     - low
     - The held check includes i(vsink) of the servo deck.
     - pytest: a servo drawing 1 uA at sink must fail.  Passed.
   * - M5
     - The servo's input resistor and gate capacitance read 36.5 kOhm and 4.2 fF at 500 MHz,
       not the 200 kOhm and about 33 fF that their names say.
     - low
     - Read at 10 MHz, below their corner.
     - pytest: servo extraction from a 200 kOhm, 33 fF input.  Passed.
   * - M6
     - The planted model fault claimed about 1 dB; it moves gain_hi by 1.6 dB and fails only at
       ff_cold.
     - low
     - The patch's text says 1.6 dB.  The row is judged at every corner, and it fails at
       ss_cold and ff_cold (63.17 dBohm and 62.53 dBohm in the model, 63.15 dBohm and
       62.51 dBohm on the ac deck, in the fault run of the signoff run of 2026-12-22 with the
       near range).
     - signoff run: faults check.  Passed.
   * - M7
     - ``make datasheet`` needs runs and plots that were not yet in the repository.
     - low
     - doc/datasheet_runs.csv and the curves are committed with the scripts that wrote them.
       The generator still needs a whole signoff run and ``make model-runs`` in build/,
       as the datasheet's sources say.
     - ``make datasheet`` after both, on 2026-12-22.  Passed.
   * - M8
     - The output follows the supply: the supply-to-output gain is -1.2 dB to -2.3 dB at 1 MHz
       and 100 MHz in both ranges at the five corners (psrr deck, ``make datasheet-runs``).
       Node a hangs from vdd through M6's diode and the follower copies it.
     - medium
     - None in this change, because no row of the specification bounds it and a fix (a
       reference output from the replica's post-amplifier, so the next stage reads out
       against it, or a filtered supply for the post-amplifier) changes the channel's ports.
       The datasheet gives the figures and asks for a quiet supply.
     - psrr deck at the five corners (doc/datasheet_runs.csv).  Recorded, open.
   * - M9
     - The pulse gain expands before the output clips: a pulse takes its current from M11,
       whose g_m falls, so the high range reads 1.2 dB high at 10 uA and 3 dB high at 20 uA
       (swing deck at tt).  The main bench's 5 uA pulses sit at +0.5 dB.
     - low
     - None in the circuit; a larger I11 would cost gain and noise.  The datasheet gives the
       input at which the gain has moved 1 dB in each range, and the application note says to
       change to the low range above it.
     - swing deck at the five corners (doc/datasheet_runs.csv).  Recorded.
   * - P1
     - The near share's capacitance sits across M2: seven units parked like the low share (gate
       at o1, drain on in) put peak_hi at 1.41 dB to 1.55 dB at the five corners.
     - high
     - M11n and M10n sit in an n-well on vb11, and M11n's gate is parked at vdd through xsgn0
       while xsgn1 separates it from M10n, which keeps its current.  The parked share's gate,
       drain and well capacitances go to vdd and vb11, both AC grounds.
     - ac bench at the five corners (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): peak_hi 0.92 dB (ff_cold) to 1.03 dB
       (ff_hot), every locked high-range row met with the share drawn.  Passed.
   * - P2
     - The near range can start up latched: in at 0.257 V, M2 off, sink railed (ff_cold), while
       out still settles.
     - high
     - Two guards on in.  Below about 0.4 V a sensor (xgsn) pulls every sink down.  Once in
       rises about 0.9 V above g, which happens only when in floats at o1 with every sink off
       (a second latched state that the near range's larger M9 currents made possible), a
       sensor PMOS (xghp) feeds sinkn.  The start-up bench runs every range and judges in as
       well as out (own row startup_in).
     - startup bench, every range, at the five corners (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): startup 40.5 us
       (ss_cold) to 72.7 us (ff_hot) against 200 us; startup_in 0.871 V (ff_hot) to 0.928 V
       (ss_cold) against at least 0.5 V; range_after_powerup 1.01 us (ss_hot) to 4.23 us (ff_cold).
       Passed.
   * - P3
     - A quarter-scale reference output cannot carry the threshold: 15.1 mV rms of offset
       between out and the reference, 0.68 mV rms of added noise, and out following the supply
       at about -2 dB through the post-amplifier's PMOS load and follower.
     - high
     - No replica output.  Node a is referred to ground: M5 works into an NMOS diode of its own
       units (k = 3) with a low-threshold PMOS share source on vshare, set by a replica of M5
       units in agor_bias, and the follower M8 is a low-threshold PMOS.  agor_comparator takes
       its reference from out's own 10 kHz RC baseline, and its DAC spans -4 mV to +11.5 mV in
       0.5 mV steps, so the codes cover its offset both ways.  Two attempts at a stiffer vb11
       reference were not kept (design notes).
     - psrr, cmpstep, cmpoffset and model benches at the five corners (signoff run of
       signoff/agor.toml on 2026-12-23 at 00:33 UTC, extracted core with agor_comparator on its
       schematic): psrr_hf -20.19 dB (ss_cold) to -26.32 dB, met; psrr_lf -16.27 dB (ss_cold)
       to -20.04 dB against -30 dB, unmet, because o1 follows the supply through vb11;
       cmp_step 0.326 mV to 0.710 mV, met; cmp_offset -5.02 mV to 5.54 mV over 27 of 30 samples
       at tt with 3 samples firing no stop, unmet; false_rate at most 43 Hz except 97.0 kHz at
       ss_hot, where code 14 gives 2.43 mV.  Partly repaired, the misses in signoff/pending.
   * - P4
     - The near share's standby current breaks the supply budget: 2.09 mA for the channel in
       the low range with the share steered into dummies.
     - medium
     - While a share is off its M9 feeds its M1 through one switch, with that M1 diode-connected
       onto its held sink, so the current flows once.  The low share's dummies M9d and M1d are
       gone as well.
     - supply bench (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): idd_lo 1.982 mA at tt against 2.5 mA and the aim of
       2.1 mA; idd_near 1.914 mA (ss_hot) to 2.151 mA (ff_cold).  Passed.
   * - P5
     - A return from the near range puts 365 mV to 462 mV on out and leaves it above 1 mV for
       6.4 us to 7.3 us, because the servo stores the M9n - M1n difference.
     - medium
     - M1n is a current copier of M9n, so the two are equal at the change by construction.  The
       servo stores what the share's feedback current M11n differs from them (see RV1).
     - range bench at the five corners and 8 mismatch samples each at tt and ff_hot
       (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): the returns from the near range (near to low, near to high) put 57 mV to 80 mV
       on out and come within 1 mV of the level 50 us later in 0.76 us to 4.45 us, worst
       4.45 us at ff_cold (near to high).  Passed.
   * - RV1
     - The range change misses range_settle with mismatch: at 20 uA of ambient 6 of 12 seeds at
       tt miss 5 us (worst 11.1 us); at fs, 1.71 V, -20 C out steps 4.1 mV and takes 14 us to
       come within 1 mV; the bench judged against the end of a 20 us window.
     - high
     - A scratch run showed that the servo stores the share's feedback current less its sink
       (3 uA into in moved sink by 14.3 mV, into o1 by 1.8 mV), and M11b's current follows its
       threshold against M10b, so no sizing balances it.  The servo now integrates on a sink of
       its own in each range (sink, sinkb, sinkn) through transmission gates and holds sink
       outside the high range; the shares' sinks are copiers of their M9, set while the share
       is off.  A power-up hold (en) keeps the high range for about 50 us after the supply, so
       sink is set before another range holds it.  The range bench covers every change of
       range and near, each judged against out 50 us later, with 8 mismatch samples at tt and
       ff_hot (own row range_settle_mismatch), and make crossings runs it.  sinkn's capacitor
       went from 1.25 pF to 0.58 pF after the crossing at ss, 1.89 V, 85 C read 5.40 us.
     - range bench at the five corners with 8 mismatch samples each at tt and ff_hot
       (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core):
       range_settle 2.87 us (ff_hot) to 4.58 us (ff_cold), range_settle_mismatch at most
       3.52 us (tt sample 8).  make crossings of 2026-12-22 on the same circuit, 8 samples at
       each of the six crossings: at most 4.27 us (ss, 1.89 V, -20 C), and 3.71 us at ss,
       1.89 V, 85 C with low passives, where 0.58 pF on sinkn replaced the
       5.40 us read with 1.25 pF; fs at 1.71 V, -20 C reads 3.74 us.  Passed.
   * - RV3
     - The noise figure hides most of the output noise: 0.225 mV rms at out from 1 to 150 MHz
       against 0.567 mV over the full band (tt).
     - medium
     - The noise bench sweeps 1 kHz to 10 GHz and prints out_band_mvrms and out_full_mvrms
       beside in_hi_narms.  The model bench prints the SNR of a 2 uA, 5 ns pulse in the band
       (snr_db) and unfiltered (snr_full_db).  The band limit belongs to the comparator.
     - noise bench at the five corners (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): out 0.194 mV (ff_cold) to 0.286 mV
       (ss_hot) rms from 1 MHz to 150 MHz, 0.490 mV (ff_cold) to 0.591 mV (ss_hot) rms over the
       full band, in_hi 115.0 nA to 127.4 nA; model bench (make model-runs, 2026-12-22): snr_db
       24.3 dB to 25.2 dB, snr_full_db 17.2 dB to 18.5 dB.  Printed.
   * - RV4
     - Overload forward-biases M11's drain into its well: in - o1 reaches 0.69 V at 100 uA (tt).
     - medium
     - Three clamp attempts (design notes) reached 0.666 V at best: the peak comes in the first
       nanosecond, while in charges at 5 V/ns and M2 pulls o1 down.  None was kept.  The o1
       well is drawn alone inside a p-tap collector ring.  Own row clamp.
     - clamp bench at the five corners (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): 0.645 V (ss_hot) to 0.705 V
       (ff_cold) against at most 0.5 V.  Unmet, in signoff/pending.
   * - RV5
     - The benches put 50 V on iref: an ideal 10 uA source lifts it to 50.75 V at ss_cold during
       the supply ramp.
     - low
     - Every bench feeds iref through bench_iref (benches/parts.spice), a PMOS mirror on the
       bench supply behind a sink that loses its current below 0.1 V.
     - startup bench at the five corners (signoff run of signoff/agor.toml on 2026-12-22 at 18:57 UTC, extracted core): iref_max 1.161 V (ff_hot) to
       1.362 V (ff_cold), under the 1.89 V supply (own row iref_max).  Passed.
