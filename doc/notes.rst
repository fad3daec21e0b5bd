Design notes
============

Each entry is a design failure, with its cause and the fix now in the cells or the layout.
Figures are from the schematic at tt unless another corner or the extracted core is named.
The entries from "Gain following the poly sheet resistance" on were worked out with the
benches' decks run on the schematic outside signoff, with the kit's models at the named
corner; where an entry gives a sign-off figure, it says so.

Low range short of 54 dBohm with M11 at L = 0.15 um
   The first input stage gave 267 Ohm in the low range against 523 Ohm for 1/(4 g_m11).
   At L = 0.15 um and 0.3 V across it, g_ds11 is a quarter of g_m11, and the low range
   puts four of them on the input node.  M11, M11b, M10 and M10b moved to L = 0.2 um, and
   vb11 was raised so that o1 - in sits at 0.4 V.

Low range still 15 % short with a share of three units
   With three units of M11 in M11b the low range gave 432 Ohm against 510 Ohm, because
   g_ds11 and the finite loop gain cost the low range more than the high one.  The share is
   now 2.5 units (M11 four fingers, M11b ten), and M9b, M1b, M10b and M12b follow it.

Ringing loop with g_m2 at 2.5 g_m11
   M2 at 8/0.15 um gave g_m2 = 1.2 mS, 48 degrees of loop phase margin and 3.3 dB of
   peaking.  M2 is now 4/0.4 um at 0.1 mA (0.6 mS), which leaves 56 degrees and 0.45 dB.

Noise at 191 nA rms in the first whole channel
   M12 made 41 % of the output noise power, half of it flicker, and the replica's own gate
   network, the vb11 chain source and M5 added most of the rest through vb11 and node a.
   M12 and M12r are now long devices (L = 1.5 um) on the nb line, vb11 carries 15 pF,
   and the post-amplifier runs at 0.5 mA with wider and longer M5 units.  The channel reads
   115 nA rms.

Every nb copy 12 % to 25 % high
   The wide-swing cascode of the reference held the nb unit at 0.11 V of V_ds, so copies
   at higher drain voltages carried more than 10 uA per unit and I11 came out at 49 uA
   instead of 40 uA.  ncas now comes from a 0.42/1 um diode, which holds the unit at
   0.28 V, in the middle of its copies' drain levels.

Reference that could rest with no current
   With ncas at 0 V every cascode of the bias block is off and pb and ncas cannot start
   each other.  A 0.42/20 um PMOS from vdd to ncas keeps a small current in the ncas diode.

Post-amplifier sized for o1 = 1.15 V
   The input stage holds o1 near 1.3 V, where the first post-amplifier (M5 at 0.46/0.15 um)
   took far more than 0.2 mA and gave a gain near 0.85.  M5 is now two 3.2/0.6 um units.
   The share ratio went to k = 2.5 first and to 3.5 later (see the gain spread below).

Scratch decks that disagreed with the sign-off runs
   Decks run without the kit's start-up file (ngbehavior=hsa) put g at 0.19 V where the
   sign-off runs put it at 0.23 V.  Every figure in this project now comes from
   `signoff sim`, and scratch decks use its start-up file.

Pulse gain off by 1.1 dB after a range change
   Connecting the share gates (about 1 pF) to the filtered pb and nb lines kicked the lines,
   which then took several microseconds to recover through their 400 kOhm filters, so the
   low-range pulse 1 us after the change read 55.4 dBohm.  The switched share lines now come
   from the unfiltered diode nodes (pbu and the iref node).  The shares are off in the high
   range, where the noise row applies.

Servo drift read as pulse height
   The servo still moves the output by a few mV/us for about 1 us after a range change,
   which took 0.5 dB from the low-range pulse.  The pulse measurement now takes its baseline
   as the straight line through the 20 ns before each pulse.

Loop bench and operating-point bench lost their vectors
   A vector made after the first analysis lives in that analysis's plot, so the loop
   counter of the loop bench vanished at the next one and the bench stopped.  The counter
   is now made before any analysis.

Loop bench disturbed by the servo at ff_cold
   With the input stage's loop broken at fb, the servo loop sees M2's open-loop gain and
   moves its own crossover into the MHz range, where it put a resonance into the measured
   return ratio (|T| of 1300 at 3 MHz, with the wrong sign at 100 kHz).  The loop bench now
   closes the servo at DC through 1 MH and holds sink with 1 F above it, so the breaks see
   the input stage alone.

Servo input on o1 loaded the input stage's loop
   When the servo was moved to compare o1 with the replica's o1, the gate of its input pair
   (6/1.5 um) on o1 cost 3 degrees of loop phase margin and doubled the high-range peaking
   to 0.96 dB.  Each OTA input now sits behind 200 kOhm of poly.

Gain spread over mismatch (second review, case S1)
   Over 30 mismatch samples at ss_cold the high-range transimpedance first spread from
   60.3 to 67.1 dBohm.  Five attempts were recorded.

   1. The servo compares o1 with the replica's o1 instead of out with the replica's out,
      which takes the post-amplifier's offset out of I11: the o1 offset fell from 8.9 mV to
      4.1 mV sigma at tt.
   2. M11r takes its gate from the main gate network through 200 kOhm instead of from a
      replica network, so M10 and M12 have no replica to mismatch: 0.74 dB sigma at tt,
      1.29 dB at ss_cold.
   3. The pb diode is four units fed by four nb units, which halves the spread of every pb
      copy and of vb11: 1.04 dB sigma at ss_cold, worst sample 61.7 dBohm.
   4. The worst samples had o1 at 1.39 V to 1.40 V and node a at 0.48 V, where M5 leaves
      saturation.  For the same gain, a larger k needs a smaller overdrive in M6, so k went
      from 2.5 to 3.5 (M6 four units, M6s ten, all 2.1/0.15 um): node a rose by 0.1 V at
      ss_cold and the corner spread of the gain fell from 3.1 dB to 1.8 dB.  out rose with a
      and left M7 only 0.21 V at ss_cold, so M8 went from L = 0.175 um to 0.15 um, which
      takes 0.1 V off its V_sg.
   5. The servo's fold sources ran in weak inversion, so their mismatch, divided by the
      pair's 5 uS, made most of the OTA's offset.  Every PMOS unit of the servo is now
      2/8 um in strong inversion: the o1 offset fell from 4.1 mV to 2.3 mV sigma.

   The worst sample at ss_cold still reads about 63.0 dBohm, 1.8 dB under its corner's
   nominal, because the post-amplifier's gain falls as o1 rises with the spread of vb11.
   Raising the gain by the 0.5 dB that would clear it takes the typical pulse error past
   the 1 dB of main_tt, since a 5 uA pulse in the high range reads 0.7 dB above the AC
   midband (I11 moves by 15 % during the pulse).  The row gain_hi_mismatch stays in
   signoff/pending with its worst figure.

Replica at half scale, not one eighth
   A replica at one eighth of the currents would hold M5r, M2r and M11r at single small
   fingers, and their mismatch would move I11 further.  The replica is half-scale, which
   costs about 0.3 mA of the 2.5 mA allowed.

High range 1.7 dB short with I11 at 40 uA
   With the post-amplifier's gain near 0.9 and I11 at 40 uA, the channel gave 64.3 dBohm
   and 52.7 dBohm.  I11 is now 32 uA (M11r is 1.25 M11 at the 40 uA of four nb units), which
   puts R_f at 2.3 kOhm.  I10 stayed near 23 uA, so R_G = 1/g_m10 is 1.6 R_f rather than the
   3 R_f of the plan; the loop keeps 56 degrees with it.

Range parameter unknown in the control section
   The first ac, loop and servo benches set the low range with ``alterparam rng={vdd}``,
   which stops ngspice with "Undefined parameter [vdd]" because netlist parameters are not
   seen there.  rng is now a fraction (0 or 1) and the PWL source takes ``{rng*vdd}``.

Noise contributors not read
   ngspice 45 names a MOSFET's integrated noise ``onoise_total.m.<path>`` with dots, where
   the post script expected underscores, so the noise bench failed.  The reader takes both,
   and a test holds the dotted form.

Start-up record opening after t = 0
   A transient with uic writes no sample at t = 0, so the start-up post script found its
   start outside the data.  It now measures from the first sample, which must lie within
   0.1 us of the ramp's start, and adds that time back.

Gain at ss_cold under 63.5 dBohm after the vb11 chain change
   Making the vb11 chain a copy of M2 and M9 with a 0.4 V drop raised o1 at ss_cold to
   1.38 V, node a fell to 0.48 V, M5 left saturation and gain_hi read 63.2 dBohm there.
   The drop went to 0.36 V, and later k = 3.5 raised node a by 0.1 V; ss_cold now reads
   64.8 dBohm.

Gain following the poly sheet resistance
   The vb11 drop was the chain current times a poly resistor, so o1, and with it M5's current
   and the post-amplifier's gain, followed the sheet resistance: at ss_hot the high range
   read 67.55 dBohm with low resistors and 66.78 dBohm with high ones, and 67.8 dBohm at
   ss, 1.89 V, 85 C with low resistors.  The drop also carried the mismatch of the chain
   current (o1 spread 24 mV sigma at tt).  vb11 now comes from a shunt reference, an NMOS
   at M2's density whose gate sits on a poly divider, so vb11 = 1.47 V_gs and the drop is a
   ratio of poly times an NMOS gate voltage.  o1 spreads 16 mV sigma and the drop 5 mV.

Post-amplifier gain against o1's level
   With the replica share source the gain a/o1 still falls with o1 (6 dB/V at ff_hot,
   10 to 14 dB/V at ss_cold, scratch runs with o1 forced from 1.2 V to 1.4 V).  Shorter
   M5 units, longer M6 units and both together were tried and changed the slope by less
   than 30 %, so it comes from M5's drain voltage and mobility, not from the devices'
   lengths.  A differential pair with o1ref on its other gate would fix M5's current, but
   its source node at o1 - V_gs5 leaves node a no room under out at 1.71 V.  The slope
   stays, and o1 is held still instead (entry above).

Range change knocking the bias core
   The shares' gates were switched onto the unfiltered diode lines, and charge sharing
   with the discharged gate lines pulled iref from 0.71 V to 0.21 V for 0.2 ns.  The gates
   now stay on the filtered pb and nb lines, and the drains are switched.

vb11 stepping at a range change
   With M13b switched in beside M10b, vb11 moved by 10 mV between ranges at ss_cold,
   because M13b (a pb copy) and M12b (an nb copy) differ with temperature by 5 uA, and
   the out tail took 8 us to come within 1 mV.  M13b now feeds vb11 in both ranges and
   M12b's current is steered to a dummy of M10b (M10d) in the high range, so vb11 carries
   the same load in both.

Gate lines kicked through the share drains
   A switched drain swings by 0.4 V to 0.9 V and couples through C_gd into pb and nb,
   which recover through their 400 kOhm filters in about 4 us.  M9b and M1b are now
   steered to dummy diodes (M9d near o1's level, M1d near in's) in the high range, so their
   drains hardly move.

M9b short of M1b
   At 0.5 V across it M9b gave 74 uA against the 87 uA that M1b takes at 0.9 V, because
   of channel-length modulation in both mirrors.  M9b is now 9.5 units (10 fingers of
   7.6 um).  A first try with 19 fingers of 4 um gave 100 uA, because the narrow fingers
   have a lower threshold.

Servo memory after the return to the high range
   The share currents still differ by up to 2.5 uA at the corners, which the servo takes
   out in the low range and must put back on the return.  With 10 pF of integrating
   capacitance that took 4 to 6 us to come within 1 mV (range bench runs on the schematic
   outside signoff, as are the other figures of this entry).  2.5 pF gave 1.3 to 2 us but
   moved sink by a 100 uA overload pulse so far that the overload recovery did not settle
   within the pulse bench's record at tt and ff_cold.  C_I is 5 pF, and the worst return
   is 3.96 us at ff_hot on the extracted core (sign-off run, own row range_settle).

Servo fold sources out of saturation
   The fold sources kept 0.167 V against a vdsat of 0.173 V at ss_cold, and with 40 uA of
   ambient at ss_hot sink rose to 1.52 V and left the output cascode 11 mV, so the shift
   reached 8 mV (19 mV at 50 uA).  The servo's PMOS units are now 4/8 um, xmcasref is
   0.42/13 um and M1 is 4/2 um: the fold sources keep at least 0.07 V above vdsat and the
   shift at 50 uA is 0.6 mV at ss_hot.

M12 at the skew corner
   At sf, 1.71 V, -20 C, g sat 21 mV above M12's vdsat.  The drop went from 0.37 V to
   0.43 V, which gives 72 mV (44 mV in the worst of 30 samples).  A chain that adds M10's
   gate voltage (a follower from a divided NMOS gate voltage) was simulated and holds g
   near 0.39 V at every corner, but o1 then follows the PMOS threshold and reaches 1.45 V
   at sf and ss_cold, where M5 keeps 42 mV and M9 0.14 V.  It was not kept.

Measurement code refusing legal inputs
   phase_margin refused a stable loop whose dominant pole lies below the sweep, because
   its first phase is past -90 degrees, and peaking_db refused a response with an exact
   zero above midband.  phase_margin now takes the expected starting phase from the slope
   of the magnitude, and a zero is legal in peaking_db.  Tests hold both cases.

Peaking of the drawn input stage
   The first complete drawing of agor_input put 40 fF of wiring on o1 (the o1 well's own
   8 fF to the substrate, 8 fF to vdd, 4 fF to fb and the trunk from M2 to M9), and the input
   bench's peaking at o1 rose from 0.60 dB on the schematic to 1.32 dB.  The o1, vb11 and fb
   buses were narrowed to 0.6 um and the drain strips of M9 and M11 carry metal1 only under
   their buses.  On the whole channel the extracted core reads 0.76 dB to 0.84 dB of
   high-range peaking at the five corners, against 0.26 dB to 0.31 dB on the schematic.
   The near share and the second drawing in routing lanes added the share's sources and the
   lanes' crossings to o1 (58 fF of wiring in Magic's extraction, local run of
   signoff/agor_input.toml on 2026-12-22).  The signoff run of signoff/agor.toml on 2026-12-22
   reads 0.92 dB (ff_cold) to 1.03 dB (ff_hot) on the extracted core, against 0.45 dB to
   0.54 dB on the schematic (ac bench by signoff sim at tt, ff_cold and ff_hot, no mismatch,
   same day); peak_hi's limit is 1.5 dB, so the drawing was kept.

Switch gate shorted to o1
   In the first drawing Sg's gate strip touched its own gate strap, which shorted the park
   switch's gate to o1.  DRC was clean and LVS found it.  The strip was moved.

Follower output loaded by its own drawing
   The extracted post-amplifier gave 739 MHz from o1 to out at tt against 941 MHz on the
   schematic, because M8's alternating out and vss strips and the metal over its well add
   about 47 fF to out.  The limit is 150 MHz, so the strips were left as drawn.

Gain spread over mismatch after the repairs
   The shunt reference took the spread of the vb11 drop out of the gain, and on the
   schematic the samples outside 63.5 to 68.5 dBohm fell from 9 to 6 of 150 (sign-off runs
   before and after the change).  The extracted core reads 0.1 dB lower at ff_cold, and 10 of
   150 samples are outside, the worst 62.65 dBohm at ff_cold.  The rest comes
   from I11: over 30 seeds at ff_cold, in an operating-point run of the schematic outside
   signoff, I11 spread from 28.9 uA to 40.9 uA while the replica's I11r stayed within 10 %,
   so the threshold mismatch between M11 and M11r, and the servo's offset on top of it,
   carries most of it.  M11 sets C_G and the loop's poles, so it cannot grow without a new
   loop design.  With the near range in place the sign-off run of 2026-12-22 (18:57 UTC,
   extracted core) reads 7 of 150 samples outside, the worst 62.92 dBohm at ff_cold, and the
   five corners alone span 64.09 dBohm (ff_cold) to 66.89 dBohm (ss_hot) of the 5 dB window.
   gain_hi_mismatch stays in signoff/pending.

Model's gate network read where vb11 still moves
   The first model read every conductance and capacitance of the held input stage at
   100 MHz.  There vb11's 15 pF does not yet hold M10's source, and the gate node showed
   about 13 fF more than at 300 MHz and above, as g_m10^2/(omega^2 C_vb11) predicts.  The
   model then gave 1.04 dB of high-range peaking against 0.79 dB on the transistors (tt,
   extracted core, model bench run by signoff sim).  Reading the capacitances at 500 MHz
   instead brought the peaking to 0.90 dB (same bench) but left two faults, both found in
   review of the change from the model bench's files at tt and a scratch copy of the input
   deck with vb11 held: in the low range g_m11 read at 1 MHz was 757 uS, because driving g
   moved vb11 and through M10b the share's gate, against 427 uS with vb11 held, and R_G read at
   500 MHz left the model's noise density at 1 MHz 20 % below .noise.  vb11 is now a node of the model.
   The input deck holds it as a port, M10 sits between vb11 and g, and the shunt reference
   with its 15 pF and its own noise loads vb11.  The model reads 0.82 dB of peaking and
   119.3 nA of noise against 0.79 dB and 118.9 nA on the transistors at tt (make model-runs,
   extracted core).

Model's low range with the share as one admittance
   The share's gate gb is inside agor_input, so the low range's share was first taken as a
   single admittance (g + sC)/(1 + s tau) from o1 into in.  That is M11b's source current,
   while in receives only its drain current, and the low range's bandwidth came out 17 %
   high at tt (model bench by signoff sim, extracted core).  The model now solves M11b's gate gb behind R_Gb (M10b to vb11) with C_Gb to
   o1 and C_gb to ground, read from what the low range adds to the held stage's in-o1 and
   o1-o1 admittances.  With vb11 a node as well, the low range reads 542 MHz against 522 MHz
   on the transistors at tt (make model-runs, extracted core).  What is left in both ranges comes from the branches behind the
   range switches (M9b through its drain switch, M11b's parked gate through Sg), whose real
   parts grow with frequency and which constant conductances and capacitances cannot hold.
   With the measured admittance matrix in place of the named elements the difference
   vanishes (520.6 MHz against 521.7 MHz in the low range at tt, a scratch script on the files
   of an earlier model bench run at tt, extracted core).

Model fault too strong to read
   The first planted model fault drew the replica's M11r at half its width.  I11 doubled,
   M2 was starved in the low range, and the model bench stopped on a negative g_m2 instead of
   printing a figure.  The fault kept in tests/faults draws M11r at M11's own width, which
   moves I11 from 32 uA to 40 uA and the model's high-range gain at ff_cold from 64.0 dBohm
   to 62.4 dBohm (62.4 dBohm on the ac deck in the same run, signoff sim of a patched scratch
   copy, extracted core), and by 1.6 dB to 1.8 dB at every corner in the fault run of the
   sign-off run of 2026-12-22.

Datasheet's linear range and overload recovery read the wrong thing
   The first swing deck stepped its pulses 1, 2, 5, 10, 20 and 40 uA and looked only for the
   gain falling 1 dB, which it found after the output clipped, at 180 uA to 290 uA in the high
   range (make datasheet-runs, extracted core).  The gain rises first, because a pulse takes
   its current from M11 and g_m11 falls (1.2 dB at 10 uA at tt, same runs).  The deck now steps 9 % apart from 2.2 uA to 150 uA, and the figure
   is the input at which the gain has moved 1 dB either way.  The overload deck's 1 mV band sat
   on the servo's 1.0 mV tail in the high range, so its recovery jumped between 7 ns and 405 ns
   from corner to corner.  The band was then widened to 2 mV, which hid the tail behind a figure
   of a few nanoseconds.  The deck now gives both times, the fast part to 2 mV and the tail to
   1 mV.

Model tests that passed any small value
   The first model tests compared capacitances and noise densities with pytest.approx at its
   default absolute tolerance of 1e-12, so any femtofarad or any V^2/Hz matched, and a factor
   of 2 on M11's noise passed.  In review, 16 of 21 single mutations of the model and its
   extraction passed every test.  The tests now set no absolute tolerance on small quantities
   and carry known answers for the gate network, vb11, the servo, both noise paths and each
   extraction step.  15 of the 21 mutations were rerun against them by a scratch script and
   every one failed.  The repository keeps neither the script nor its list, so which 15 were
   rerun is not recorded, and at least one of the 16 that had passed was not rerun.

Range settling held by the servo's memory (review finding RV1)
   With 20 uA of ambient the return from the low range to the high range missed 5 us in half
   of 12 mismatch seeds at tt.  The first explanation, M9b against M1b, did not hold: in a
   scratch operating-point run at tt in the low range, 3 uA forced into o1 moved sink by
   1.8 mV, and 3 uA forced into in moved it by 14.3 mV.  A current at o1 goes to M2, and only
   the difference between the share's feedback current I11b and its sink I1b is stored by the
   servo, which then releases it at the return, at the high range's 2 kOhm.  I11b follows the
   threshold of M11b against M10b, so no sizing of the sinks balances it by construction.
   The fix gives each range its own servo state.  sink (M1) is steered in the high range only
   and held on its 5 pF otherwise, sinkb in the low and near ranges, sinkn in the near range,
   each through a transmission gate from the servo's amplifier.  While a share is off its M9
   feeds its M1 through one switch and the M1 is diode-connected onto its own sink, a copier,
   so the share enters with its sink at its source's current and the current flows once.  A
   return to the high range now finds M1 where it was left (0.03 us to 0.05 us at tt on the
   schematic, range bench), and what the servo must take out at a change into a lower range
   is seen at that range's lower transimpedance.

Changes into the near range settling in 6 us
   The first copier cut left -6.3 mV on out after a change into the near range, decaying with
   about 2.9 us (range bench at tt, schematic).  M9n and M9b were sized at their on-state
   currents, but the copiers copy them with their drains at the copier's level, 15 uA and
   6 uA above what M11n and M11b carry.  M9n went from 28 to 26 fingers, M9b from 10 to 9,
   and sinkb and sinkn from 2.5 pF to 1.25 pF each.

Near range broken in half of the mismatch samples
   In the first near-range cut, zt_near read 7 dBohm to 55 dBohm over 30 seeds at tt (ac
   bench, schematic).  I11n is set by o1 - gn, so it follows the replica's spread of I11
   sevenfold, and in the worst seeds M11n and M11b took 110 uA more than M9n and M9b gave,
   which left M2 with 7 uA.  M9e adds 100 uA at o1 in the near range only, and M2 keeps
   at least 40 uA in every seed.

Near range latched with in at o1
   With M9e in place, the operating point of the near range came out with in at o1 (1.38 V),
   every sink off and M2 carrying all of M9's current (tt, the ac bench's operating point).
   No device then carries current into in, so in floats at o1, and M2 with its drain at its
   gate sits at 1.38 V, above o1ref, so the servo turns the sinks off further.  A sensor PMOS
   with its gate on g and its source on in now feeds sinkn once in rises about 0.9 V above g.
   A first sensor drove a three-transistor pull-up through an inverter, and the operating
   point at ss_cold then failed to converge in every bench; the single device converges.

Start-up guard tripping in normal operation
   The first low-in guard had a 0.42/1 um sensor, which left lowin at 0.38 V with in at
   0.68 V and pulled the sinks down in a near-range seed at tt.  The sensor is now 1/0.5 um
   and trips near 0.4 V at tt.

Overload clamp (review finding RV4), three attempts, unmet
   The clamp row holds in - o1 to 0.5 V during a 1 mA, 20 ns pulse in the high range.  The
   landed channel reads 0.69 V at tt (clamp bench, schematic).  The peak comes in the first
   nanosecond, while in charges at about 5 V/ns and M2 pulls o1 down to 0.96 V, so a clamp
   must carry most of the 1 mA at 0.45 V from a standing start.
   1. A PMOS Mc (80/0.3 um, body on vdd) from in to o1, its gate one 0.15 um diode drop
      below o1, so that the threshold difference between 0.3 um and 0.15 um keeps it off in
      normal operation: 0.692 V.  Its gate followed in through its overlap.
   2. The same with 0.85 pF on the gate: 0.677 V.
   3. Mc at 160/0.3 um with the capacitor: 0.666 V, with Mc carrying 120 uA at the peak
      against 640 uA in M11.
   A device that carries 1 mA at 0.45 V while staying below 1 uA in normal operation needs a
   gate that follows o1 within a nanosecond without following in, which none of the three
   did.  The clamp cost 0.15 dB of high-range peaking and 50 MHz of bandwidth on the
   schematic, so it was taken out.  The row stays in signoff/pending with its figure, and the
   collector ring round the o1 well is drawn.

Near-range linearity, four attempts, unmet
   lin_near is the pulse at which the near range's pulse gain has moved 1 dB from a 10 uA
   pulse's, at least 100 uA (lin bench, schematic).
   1. Seven units of M11 in the near share at 240 uA, with M9e at 100 uA: 101 uA at tt and
      82 uA at ss_cold.  M2 carried 200 uA, in sat at 1.08 V, and a 150 uA pulse, which M2
      takes at o1, lifted in to o1.
   2. M9e at 50 uA: 64 uA at tt.  The gain now rose 1.5 dB at 100 uA, since the feedback
      devices carry 357 uA in all and their g_m falls with the pulse.
   3. The near share at 450 uA (M11n 80/0.2 um at the density of M10n, 28/0.2 um), M9e at
      100 uA, and a second M2 (M2n) whose gate joins in through a transmission gate in the
      near range only, so in stays near its level in the other ranges: 103 uA at tt, 102 uA
      at ss_cold, 104 uA at ff_cold and 96 uA at ss_hot.
   4. The share at 520 uA (M11n 72/0.2 um, M10n 20/0.2 um): 115 uA at tt and 114 uA at
      ff_cold but still 96 uA at ss_hot, with gain_near down to 39.17 dBohm at ff_cold.  M2n
      at twice the width gave 97.7 uA at ss_hot.
   At ss_hot the gain rises about 1 dB per 100 uA in every variant, so the share's current no
   longer sets the limit there.  Attempt 3 is built, with M11n later taken to 72/0.2 um and
   about 400 uA for main_near (next notes).  The sign-off run of 2026-12-22 at 18:57 UTC reads
   88.4 uA at ss_hot and 88.4 uA to 99.7 uA at the five corners on the extracted core, and the
   row stays in signoff/pending with its figure.

High-range gain over mismatch, attempt 4, unmet
   gain_hi_mismatch misses because I11 follows the threshold mismatch of M11 against the
   replica's M11r.  On the schematic of this change at ff_cold (ac bench, 30 seeds) it reads
   63.08 dBohm to 65.72 dBohm, 4 samples outside.  The attempt spent the bandwidth margin on
   area: M11 at 32/0.4 um and M11r at 40/0.4 um, four times the area at the same W/L.  C_G
   grew fourfold, the gate network's pole fell below the loop's crossover, and no sample's
   high-range response fell 3 dB below midband within 10 GHz.  With M10 at 16/0.4 um as well,
   to bring R_G C_G back, 3 samples were outside (worst 63.37 dBohm) and the nominal peak_hi
   read 4.1 dB.  Neither was kept, and the row stays in signoff/pending.

Sink left unset after a start in another range
   sink holds its level outside the high range, so after a power-up in the low or near range
   it was still at 0 V when the range first changed to the high range.  The servo then slewed
   it with its 0.4 uA of tail, and out came within 1 mV 22 us after the change (a scratch
   run at tt, schematic).  agor_bias now holds en low for about 50 us after the supply rises
   (a 1.4 pF gate capacitor charged by two stacked 0.42/20 um pb copies), and the decode
   keeps the high range until en rises, so the servo sets sink first.  The same run then
   reads 0.3 mV 0.1 us after the change.  The start-up bench now runs this case (own row
   range_after_powerup).

Bench figures lost between analyses
   The start-up deck measured the highest level of iref after each of its transients, but a
   new transient opens a new plot and the earlier results were gone, so the deck stopped.
   The deck now writes v(iref) with each run and the post script takes the highest level.
   The operating-point deck probed v(xdut.sink), which moved inside agor_core when the servo
   gained its steering, and stopped the same way.

Low-range bandwidth over mismatch under 300 MHz
   With the near share in place the low range's bandwidth at ss_hot fell from 452 MHz to 333
   MHz on the extracted core (ac bench, signoff sim), and over 30 seeds one sample read 297.5
   MHz against the own row's 300 MHz.  The parked near share adds its source junction to o1 and
   its drain junction and gate-drain overlap to in, and M2n's transmission gate and the guards
   add junctions to in.  The sign-off run of 2026-12-22 reads 291.3 MHz in the worst of 150
   samples (ss_hot sample 15).
   1. M11n at 56/0.2 um (14 fingers) with M10n at 20/0.2 um, the same current at a higher
      density: 341.5 MHz nominal, but 296.96 MHz in the worst of 30 seeds, 2 outside.
   2. M2n's transmission gate at 2 um instead of 4 um: 337.7 MHz nominal, 299.65 MHz in the
      worst seed.
   3. M11n's drain behind a switch to in, closed in the near range only (signoff sim of the ac
      bench on the schematic, 2026-12-22).  Taking M11n's drain off in alone raised bw_lo at
      ss_hot from 373.6 MHz to 424.8 MHz (ac bench, schematic, no mismatch), so its drain
      junction and overlap are the largest part of the load.  But o1 - in is only about 0.42 V
      and M11n carries 400 uA, so the switch's drop takes it out of saturation: with a 10 um
      NMOS switch gain_near read 55.7 dBohm at ss_hot, and with a transmission gate of 10 um
      each 47.97 dBohm at ss_cold and 45.98 dBohm at ss_hot, against at most 44.5 dBohm, while
      bw_lo at ss_hot read 413.4 MHz and 406.9 MHz.  A switch wide enough to hold M11n in
      saturation brings back a junction of M11n's size.
   None cleared the row without breaking another, and the cell keeps its sizes.  Within this
   form of the near share (biased and parked in every range, its drain on in) the row is out of
   reach; taking the share's bias down outside the near range would change how the near range
   is entered.  bw_lo_mismatch stays in signoff/pending with its figure.

Near-range pulse gain at ff_cold
   With M11n at 80/0.2 um the near range's 50 uA pulse read 39.24 dBohm at ff_cold, 2.76 dB
   under 42 dBohm against main_near's 2.5 dB (CI run on the extracted core); the pulse reads
   about 0.9 dB under the AC midband in the near range at every corner.  M11n went to 72/0.2 um,
   which takes its current to about 400 uA and its g_m down with it, and M9n to 43 fingers and
   M1n to 75 um to follow.  The same pulse then read 40.06 dBohm at ff_cold (signoff sim, extracted
   core, M9n not yet resized), and lin_near at ss_hot fell from 94.7 uA to 90.5 uA.

Range bench with coarse time steps
   To shorten CI the range deck's largest time step went from 10 ns to 50 ns, and every return
   to the high range then read 0.7 us to 3.9 us where it had read 0.02 us: at 50 ns the
   switching at a change left a charge error on the held sink (range bench at tt, schematic;
   10 ns gave 0.020 us and 0.021 us for the two returns, 20 ns the same).  The deck now uses
   20 ns, and the start-up deck's run with a change of range uses 20 ns as well.

Planted faults after the near range
   In the first CI run with the near range, neither planted circuit fault was caught.  The
   vb11 shunt fault moved gain_hi by -1.5 dB to +2.0 dB but kept it inside its window, because
   the near share's gate network and its feed M13n now hang on vb11 too.  It stays configured
   and is listed as a miss in signoff/pending, and a slip in the new share, M9n drawn with M9b's
   nine fingers, takes gain_near to 19.9 dBohm at tt (signoff sim, extracted core).  The replica
   fault made the model bench stop at ss_cold and ff_cold, because the near range had lost its
   operating point under it and its share could not be read.  The bench now says so in a
   near_status line and models the high and low ranges, and model_gain_hi reads 63.17 dBohm at
   ss_cold under the fault (signoff sim of a patched copy, extracted core).

Changes into the near range over 5 us at a crossing
   make crossings with the range bench (2026-12-22, extracted core) read range_settle_mismatch
   5.40 us at ss, 1.89 V, 85 C with low passives, 2 of 8 samples over 5 us, both in the
   changes into the near range (low to near 5.10 us, high to near 5.40 us).  In the near range
   the servo integrates on sinkb and sinkn together, 2.5 pF behind M1b and M1n, and its loop
   there is first order with 88 deg of margin, so it was slower than it needed to be.  sinkn's
   capacitor went from 1.25 pF to 0.58 pF.  The same crossing then read 3.71 us in its worst
   sample (signoff sim of the range bench, 8 samples), servo_pm_near 88.2 deg at ss_cold and
   main_near 1.73 dB at ff_cold (signoff sim, no mismatch).  At ff_cold the quicker servo now
   overshoots into a slower tail, and the changes into the near range read 3.96 us and 4.58 us
   where they had read 1.05 us and 3.98 us (sign-off run of 2026-12-22 at 18:57 UTC).  Probes
   in a scratch copy of the range deck (ff_cold, no mismatch) show the tail's source: at the
   change vb11 falls by 4.4 mV and g, the replica's o1ref and so o1 follow, recovering with
   about 4 us.  M11n's gate swings by about 0.9 V when it leaves or reaches its park at vdd, and
   its gate-to-well capacitance lies on vb11.  The same kick, of the other sign, sets the 2.5 us
   to 4.45 us of the returns from the near range.  It is left as it is here, since range_settle
   holds at every corner and crossing; a charge of the opposite sign on vb11 at the change, or a
   quicker vb11 reference, would take it out.

Hand runs stopped by memory and by new figures
   make crossings ran all six corners at once, and signoff sim runs a bench's mismatch samples
   on every core, so the range bench put 48 runs of about 0.47 GB on the machine's 24 GB.  The
   kernel stopped 9 ngspice runs (range samples and datasheet decks), which the reports list as
   runs with no value.  make crossings now takes three corners at a time, and the stopped runs
   were made again.  make datasheet-runs then failed on the supply deck's idd_near_ma and iddn,
   which the near range had added and the table's reader did not know; they were given their
   units, and the datasheet's overload plot took both recovery bands from the post script.

Ground-referred post-amplifier, not built
   The plan refers node a to ground: an NMOS diode takes 1/k of M5's current, a cascoded
   PMOS share source supplies the rest, and a quarter-scale replica in agor_bias sets vshare.
   It was sized in a scratch copy of the cells (operating points at the five corners, kit
   models through the sign-off start-up file) and was not landed, for three reasons.
   1. out sits at V_GS6 + V_SG8, and both drops rise from ff_hot to ss_cold.  For M8 at
      0.7 uA/um and a at 0.68 V (tt), out read 1.54 V at ss_cold (M7 left with 0.16 V) and
      1.02 V at ff_hot.  A diode-connected pfet_01v8 at L = 0.15 um spreads 0.33 V to 0.40 V
      between those corners at any density from 0.1 uA/um to 10 uA/um (0.39 V at the
      densities that leave out near 1.3 V at tt), and an nfet_01v8 diode near 0.65 V adds at
      least 0.08 V, so out cannot stay within 1.1 V to 1.5 V.
      M8's well on a fixed 1.34 V instead of on out took 0.08 V off the spread, not enough.
   2. With M5's gate at o1 (1.34 V), M5 runs at g_m/I near 2.3 /V, so a gain near 0.9 needs
      the diode's g_m/I near 2.5 k.  a at 0.68 V then puts the diode in weak inversion
      (k near 7.5 at tt), where g_m/I goes as 1/T: gm5/gm6 read 1.21 at ss_cold and 0.72 at
      ff_hot, 4.6 dB of spread in the post-amplifier alone.  A denser diode (k near 3.5,
      21 uA/um) narrowed the spread to 2 dB but lifted a to 0.83 V at tt and out to 1.66 V at
      ss_cold.
   3. The replica's M5r must see a's drain voltage, since every error in the share current
      reaches the diode k + 1 times.  This took an NMOS cascode from a diode stack and a
      resistor level shift under the replica's PMOS diode, and still left k between about 5
      (ff_hot) and 11 (ss_cold).
   Meeting the out window and the gain rows together needs another form: for example a
   PMOS-referred level at M8's gate taken from a ground-referred rail, or a second follower
   that cancels V_SG8.  The psrr rows stay in signoff/pending with the figures of the
   drawn circuit.

Ground-referred post-amplifier, attempt 2, built
   The diode now runs in strong inversion at about M5's drain level, and the follower M8 is a
   pfet_01v8_lvt.  M5 is eight units of 0.76/0.6 um (0.48 mA at tt) and the diode fifteen of
   the same unit at I5/3, so the gain is set by counts and k.  The share source is eight
   pfet_01v8_lvt units of 16.8/1 um on vshare.  The replica in agor_bias holds no diode: three
   M5 units and one more for the diode's third sink the current of three share units,
   diode-connected, so vshare sits one share V_SG below vdd and the share current does not move
   with the supply.  A replica with its own diode would have set the share current by a PMOS and
   an NMOS diode in series, which puts about three quarters of a supply step on a below the
   filter's 40 kHz.  Figures from signoff sim on the extracted core, except where noted:

   ==========  ======  ========  ========  =========  =========  ========  ==========
   corner      out V   a0 (dB)   gain_hi   bw_hi MHz  bw_lo MHz  peak_hi   noise_hi
   ==========  ======  ========  ========  =========  =========  ========  ==========
   tt          1.260   -1.16     65.61     372        394        1.03      126.9
   ss_cold     1.455   -0.36     65.60     399        415        0.96      120.6
   ss_hot      1.254   -1.36     66.73     315        344        1.06      131.2
   ff_cold     1.245   -1.20     64.24     434        429        0.94      124.2
   ff_hot      1.049   -2.06     65.69     347        367        1.12      132.8
   ==========  ======  ========  ========  =========  =========  ========  ==========

   a0 is the post-amplifier's gain from o1 to out on the schematic, gain_hi is in dBohm and
   noise_hi in nA rms.  psrr_hf reads -20.55 dB (high range, ss_cold) to -25.4 dB and is met at
   every corner, with the high range at ss_cold closest to its limit through the share's g_ds.
   psrr_lf reads -16.2 dB to -20.0 dB and stays pending, because it is o1's own figure (o1 reads
   -16.2 dB at ss_cold through vb11).  The low range draws 2.09 mA at tt on the supply bench, and
   gain_hi_mismatch at ss_cold reads 64.14 dBohm in its worst of 30 samples on the schematic,
   where it read 63.72 dBohm before.  out spans 0.41 V over the corners, most of it the
   follower's V_SG (0.55 V at ss_cold, 0.17 V at ff_hot), so the window of 1.0 V to 1.5 V
   leaves about 45 mV at each end.

Share source at minimum length
   The first sizing used pfet_01v8 share units at L = 0.15 um, as the PMOS load had.  Their
   output conductance at a's level was 0.45 mS against the diode's 1.25 mS, so a0 read -5.7 dB
   at tt and a followed the supply through the share alone at about -12 dB.  The share units
   went to pfet_01v8_lvt at L = 1 um, where g_ds is about 0.08 of the drain current per volt,
   and the low threshold keeps the replica's M5 units saturated at 1.71 V.

Rings with cuts at their corners (li.5)
   The first drawing of agor_postamp failed li.5 at four corners of the substrate ring, where
   the centred licon row of a horizontal side left less than 80 nm of li at its ends.  The ring
   widths now come from a helper that moves a ring's right edge by a few nanometres until both
   ends keep about 25 nm of slack on top of the 60 nm margin.

Low range's bandwidth on the extracted core
   With M7 at eight pb units and M8 at 64 um, the extracted core's bw_lo read 331.5 MHz at
   ss_hot, against 336.0 MHz before the change, and bw_lo_mismatch would have lost margin.  The
   share row's wide a bus and a long run to the diode put about 30 fF more wiring on a than
   the old drawing had.  The bus was
   narrowed, the diode's row moved next to a's spine, and M7 went to ten units (91 uA) with M8
   at 80 um, which took bw_lo at ss_hot to 344.2 MHz for 18 uA of supply current.

vb11 reference with a gain stage, not kept
   o1 follows the supply at -20.5 dB below 10 kHz and -17 dB near 200 kHz, all of it through
   vb11: with vb11 held by an ideal source o1 reads -51 dB to -54 dB up to 10 MHz.  The PMOS sources on vb11 (xmch,
   M13b, M13n) present 47 uS at tt against the shunt's 0.43 mS.  The shunt was split into a
   sense device at M2's density (2/0.4 um, 42 uA from a PMOS source on vb11) and a PMOS shunt
   (4/0.15 um) on the sense device's drain.  vb11's impedance fell from 1.96 kOhm to about
   0.2 kOhm, and o1 read about -39 dB at 1 kHz and -33 dB at worst near 200 kHz.  The sense device now ran
   at a fixed current and 0.5 V of V_DS, where the old shunt's current (77 uA at ss_cold,
   109 uA at ff_hot) had held its V_GS nearly flat, so vb11 rose 41 mV at ss_cold and fell
   46 mV at ff_hot.  gain_hi fell from 64.75 dBohm to 64.20 dBohm at ss_cold, and on 30
   mismatch samples at ss_cold (ac bench, schematic) 3 fell below 63.5 dBohm (worst
   63.03 dBohm), where none had before (worst 63.72 dBohm).  Denser sense devices with the
   divider retrimmed moved the spread to the process corners instead.  The change was
   reverted, and the reference is kept as drawn until its level can be held at every corner.

vb11 reference, attempt 2, not built
   Before a second gain stage was sized, the supply's paths to out were separated on the
   psrr bench in the high range: first vb11 was held by an ideal source at its own level,
   then vshare as well, by a source at its own drop below vdd.  With vb11 ideal, o1 reads
   -49.0 dB to -51.1 dB, but out still reads -17.6 dB at ss_cold, so psrr_lf cannot reach -30 dB
   through vb11 alone.  No cell was changed.

   =========  =======  ==========  ==========  ==========  ==========  ===========
   corner     vb11 V   lf, drawn   hf, drawn   lf, vb11    hf, vb11    lf, both
   =========  =======  ==========  ==========  ==========  ==========  ===========
   tt         1.3386   -18.40      -23.85      -20.35      -23.05      -25.09
   ss_cold    1.3454   -16.26      -22.34      -17.61      -21.65      -23.45
   ss_hot     1.3747   -16.45      -22.69      -18.36      -21.88      -24.15
   ff_cold    1.2974   -19.96      -25.11      -22.09      -24.26      -26.02
   ff_hot     1.3283   -19.73      -24.43      -22.10      -23.62      -26.00
   =========  =======  ==========  ==========  ==========  ==========  ===========

   lf is psrr_lf_hi and hf is psrr_hf_hi in dB, as drawn (signoff sim on the schematic), with
   vb11 ideal, and with vb11 and vshare both ideal (the bench's deck with the kit's models at
   the corner).  The low and near ranges read the same at out.  With vb11 ideal, o1 itself
   reads -39.7 dB in the low range and -30.9 dB in the near range at ss_cold, through their
   share sources.

   What stays at out with vb11 ideal comes from agor_postamp.  Below the 40 kHz filter vshare
   moves against vdd by 2.5 % of a supply step (-32 dB at ss_cold), and the share's g_m turns
   that into current on a.  This is the largest part.  The replica's M5r units, whose drains at
   ar carry the supply, are the likely cause but were not separated.  Above the filter the
   share units' g_ds (8 x 7.3 uS against the diodes' 1.1 mS, -26 dB at a) and M7's g_ds at out
   (22 uS against g_m8's 1.27 mS, -35 dB) remain, and they leave -23.5 dB at ss_cold with both
   references ideal.  Meeting -30 dB therefore needs the share source and M7 changed in the
   drawn post-amplifier, besides a vb11 reference about 10 dB stiffer and a replica whose
   share units see a's level.

   The reference sets vb11 to 1.47 times V_GS of xmsh at the shunt's own current, which runs
   from 76.8 uA (ss_cold) to 109.2 uA (ff_hot), because the L = 1.5 um nb sinks on vb11 (M12,
   M12b and M12n, 219 uA to 249 uA) spread against the pb sources (332 uA to 340 uA).  A sense
   device of xmsh's size with a current source of its own must reproduce that spread within
   about 2 uA to hold vb11 within 5 mV.  A copy of the shunt's current does not help, since
   the level is then again a function of the shunt current alone and the impedance returns
   to g_m of the combined width.  A scaled replica of the sources and sinks reproduces the
   spread by construction, but it draws its scale times 340 uA, and about 70 uA is left under
   idd_lo at tt.

Comparator noise over its first stage's bandwidth
   The first comparator (first stage at 60 uA with 8k loads, band limit from a 4k input
   resistor into 130 fF) read 2.6 mV rms at its decision node and a jitter estimate of 118 ps
   for a 5 uA pulse (cmp bench at tt, schematic).  Its own input pair made 53 % of that noise
   power, because the first stage passed the pair's noise up to its own pole near 830 MHz.  The
   first stage now runs at 100 uA with 4.8k loads, and a 50 fF differential capacitor across
   them sets the band limit at about 270 MHz, so the pair's noise is cut where the channel's
   is.  The estimate reads 86 ps at tt.

Comparator input loading out
   The 4k input resistor with its 160 fF to ground took the low range's bandwidth from 437 MHz
   to 268 MHz at tt (ac bench, schematic), and a bare 4k and 160 fF on out alone took it to
   292 MHz: the follower's output impedance is high enough at 300 MHz that any capacitance
   behind a few kOhm counts.  The input network now carries no capacitor of its own (5k into
   the pair's gates, about 45 fF seen from out), the band limit sits at the first stage's loads,
   and the baseline's 1.5 MOhm sits behind a 100k segment, because the pair's operating point
   and the long resistor's end both loaded q.  bw_lo still falls from 374 MHz to about 315 MHz
   at ss_hot on the schematic.  A smaller input pair would load out less but its threshold
   mismatch (3.4 mV um over the root of the area) would take cmp_offset past 4 mV, and a source
   follower in front shifts the input below what an NMOS pair can take at ss_cold.

Stop chattering on slow crossings
   On the slow ramps of the threshold bench stop fell, rose for a nanosecond and fell again at
   some codes.  The hysteresis switch on p has its gate on stopb, which moves against each
   decision, and its overlap kicked p by about 1 mV the wrong way before the hysteresis current
   took over.  A dummy NMOS on p with its gate on stop, of twice the overlap, now turns the kick
   round.

Threshold readings scattered by the solver
   With ngspice's default tolerances the thresholds read from the slow ramps scattered by
   0.2 mV to 0.3 mV, so adjacent codes stepped by 0.05 mV to 0.9 mV although the DAC's own
   drops stepped by 0.505 mV every code.  The threshold decks run with reltol=1e-5 and a 2 ns
   largest step, and the steps read 0.495 mV to 0.510 mV at tt.

Leading-edge walk, unmet
   The walk over 2 uA to 200 uA reads 1.8 ns to 2.7 ns at the five corners against 1.5 ns.  A
   2 uA pulse reaches about 4 mV at out, so at the 3 mV code it crosses at three quarters of its
   height, where the channel's and the input's band limits have spent most of the rise, while a
   200 uA pulse crosses in its first percent.  In an earlier version of the comparator (a
   4k input resistor into 160 fF) the decision node crossed zero 1.9 ns later for 2 uA than for
   200 uA at tt, and the stages behind it added 0.4 ns.  A faster comparator cannot take out the
   first part, and time over threshold is there to correct it.

Threshold offset over mismatch, unmet
   Over 30 mismatch samples at tt the 0 mV code read -4.9 mV to 9.9 mV, 8 samples outside
   4 mV and one whose stop never rose on its ramp (cmpoffset bench, schematic).  By the kit's
   threshold coefficient (3.4 mV um over the root of the area) the input pair gives 1.7 mV rms,
   and the second stage's 4/0.15 um pair about 6 mV rms, which the first stage's gain of about
   3.6 divides to 1.7 mV; the first stage's 4.8k loads add to both.  Wider and longer
   second-stage devices and wider load resistors are the next step, before the input pair.

Range changes slowed by the ground-referred post-amplifier
   With node a referred to ground, the share source's current reaches the NMOS diode k + 1
   times, so vshare must follow the replica's o1r as closely as M5 follows o1.  A range change
   moves o1r for a few microseconds, and with vshare behind 400k and 10 pF (4 us) out carried a
   tail of about 1 mV that peaked 8 us after the return from the near range to the high range:
   range_settle read 9.79 us at tt (range bench, extracted core).  Three filter settings were
   run at tt.  100k (1 us) took that change to 5.46 us but the changes into the near range to
   5.0 us and 5.3 us, 3.2M (32 us) left 6.0 us because the tail still ran at the 50 us
   reference, and 1.6M (16 us) gave 4.34 us.  The filter is now 1.6M.  At ff_cold the changes
   into and out of the near range still read 5.5 us to 6.2 us (out overshoots by about 2 mV at
   3 us and undershoots by 0.4 mV near 20 us), against 4.58 us before the post-amplifier
   changed.  A 50 fF capacitor from nr to vb11, meant to cancel the charge that M11n's gate
   swing puts on vb11, changed that figure by 0.01 us and was not kept.  range_settle stays in
   signoff/pending with the sign-off run's figure.

Bandwidth collapse in one mismatch sample at ss_cold
   With the comparator and the new post-amplifier in place the mismatch draws fall on other
   devices, and ss_cold sample 2 read bw_hi 118.5 MHz and bw_lo 115.7 MHz (ac bench, schematic,
   30 samples), where its neighbours read 400 MHz to 490 MHz.  Its operating point has vb11
   45 mV low (1.297 V), o1 at 1.294 V, o1 - in at 0.356 V and g at 0.235 V, against 0.28 V to
   0.29 V in the other samples (op bench).  M11 then runs with 0.36 V across it at 1.06 V of
   V_SG, at the edge of saturation, and M12 holds g with about 0.24 V across it.  Which of the
   two takes the active inductor's peaking away was not separated.  In the sign-off run of
   2026-12-23 (extracted core) this sample read no such collapse, and bw_hi_mismatch was met
   (285.3 MHz at worst); the collapse came back in tt sample 5 instead (next entry).

Low-range operating point latched in a few mismatch samples
   In the sign-off run of 2026-12-23 (00:33 UTC, extracted core) shift_lo read 864.6 mV in tt
   sample 5, and shift_near, shift_hi_40u and shift_lo_40u missed in 2 to 4 samples of 150
   each.  The op bench of tt sample 5 shows the low range resting with sink at 1 mV, o1 at
   in's level (o1 - in 0.3 mV) and out at 0.39 V, where the high range of the same sample sits
   normally.  Every operating point of these benches is reached only through ngspice's
   transient fallback, since gmin and source stepping fail; the same failures show with the
   comparator removed and with the cells of 2026-12-22, so they are not new.  The servo's held
   lines have no DC level of their own in an operating point, and the samples whose fallback
   lands in this state moved when the comparator's devices changed the mismatch draws.
   Nodesets on o1 and in, and on sink, left sample 5 where it was.  The start-up bench (every
   range, from a supply ramp) does not latch at the five corners; it was not run with mismatch.
   No fix is in place, and the rows stay in signoff/pending.

Comparator offset, second attempt, not kept
   NMOS cascodes on the first stage (12/0.15 um, gates on vdd), first-stage loads at w = 3 um
   and 16/0.5 um pairs in the second and third stages took the 0 mV code to -4.18 mV to
   4.96 mV over 30 samples at tt (2.34 mV rms, 5 outside 4 mV, every sample with a stop), and
   bw_lo at ss_hot from 313 MHz to 320 MHz (schematic).  The larger gates behind the first
   stage added about 0.5 ns of delay at every corner, the walk rose to 2.2 ns to 4.0 ns, and time
   over threshold stopped growing at one step at tt and ss_hot and at two at ss_cold.  With a
   64/2 um input pair the rest of the comparator read 0.71 mV rms, so the 16/0.5 um pair alone
   gives about 2.2 mV rms, and 1.2 mV rms would take about 40 um^2 a device, all of it on out.
   The change was not kept, because time over threshold must grow for the walk correction and
   the DAC's range (-4 mV to +11.5 mV) still covers the first design's offsets.  An offset trim
   or an auto-zeroed first stage is the way to the row.

Comparator noise against the 2 uA detection
   The model reads detect_2ua 0.986 at tt against 0.99: the decision carries 0.47 mV rms, of
   which the comparator's own input noise (about 17 nV/rtHz referred to out) is a large part.
   A .noise run of the model bench's comparator deck at tt, 10 MHz to 300 MHz, splits the
   decision's noise power as 36 % in the 5k input resistor, 46 % in the input pair (thermal
   and flicker) and 4 % in DAC bit 3.  A smaller input resistor or a larger pair would put more
   capacitance on out, which bw_lo has no room for.  detect_2ua stays in signoff/pending.
