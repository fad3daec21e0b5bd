Design review
=============

The plan was reviewed twice.  The first review found findings 1 to 11, the second added
cases S1 and S2.  The table gives each failing case as it was found, its severity, the fix
as built, and the run that covers it with its result.  Every result is from the schematic
with estimated wire loads; nothing here comes from a drawn layout or from the model, which
are not built yet.  "signoff run" is ``signoff run signoff/agor.toml`` over the five
corners, as CI runs it.  "Recorded at C" is a run of ``signoff sim signoff/agor.toml BENCH
--corner C`` outside CI, made once for this table: the ac, pulse and op benches at ss_cold
and ff_hot.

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
     - signoff run, loop bench: tia_pm_hi at least 55.9 degrees, tia_pm_lo at least
       77.7 degrees; ac bench: peak_hi at most 0.66 dB.  Met.
   * - 2
     - Post-amplifier gain moves by up to 7 dB at ff_hot because the share source is a
       fixed mirror.
     - high
     - Share source M6s on vshare, the gate of the replica's diode-connected share devices,
       so k = 3.5 is a count of equal units at every corner.
     - Recorded at ss_cold and ff_hot: ac zt_hi 64.76 and 66.52 dBohm, pulse gain_err
       0.57 and 1.27 dB.  signoff run: gain_hi 64.6 to 66.5 dBohm, main at most 1.57 dB
       (ss_hot).  Met.
   * - 3
     - Low-range start-up misses 200 us at ss_hot.
     - high
     - OTA g_m near 5 uS from a weak-inversion pair at 0.4 uA of tail, C_I = 9.9 pF.
       The servo's crossover is lower than planned (16 kHz high, 4 kHz low at tt) because
       g_m1 is 0.11 mS, but the output starts close to its final level.
     - signoff run, startup bench: at most 96 us (ss_hot).  Met.
   * - 4
     - Follower M8 in deep subthreshold; node a and out levels do not fit at ss_cold.
     - high
     - M8 80/0.15 um in its own well at 0.7 uA/um, k = 3.5.
     - Recorded op at ss_cold: a 0.58 V with M5 0.16 V above its vdsat, out 1.41 V with
       0.30 V across M7.  Recorded ac at ss_cold: zt_hi 64.76 dBohm, bw_lo 539 MHz.  Met.
   * - 5
     - M11 near triode at ff_hot (V_sd11 about 0.17 V).
     - medium
     - vb11 from a copy of M2 and M9 with a 3.2 kOhm drop, so o1 - in tracks V_gs2 plus
       about 0.36 V.
     - Recorded op at ff_hot: V_sd11 0.34 V against a vdsat of 0.14 V (0.39 V against
       0.12 V at ss_cold).  Met.
   * - 6
     - Noise table left out the mirror lines and understated the post-amplifier
       (100 to 148 nA).
     - medium
     - pb and nb filtered by 400 kOhm and 10 pF (40 kHz), M12 long (L = 1.5 um), vb11
       decoupled with 15 pF, post-amplifier at 0.5 mA.
     - signoff run, noise bench: in_hi_narms 115 nA rms at tt, at most 121 nA (ff_hot);
       the three largest contributors are printed (M12, M10 and M5 at tt).  Met.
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
     - signoff run, servo bench: servo_pm_hi at least 90.3 degrees, servo_pm_lo at least
       92.3 degrees; ambient bench within 1.9 mV over 30 mismatch samples at every corner.
       Met.
   * - 9
     - Filter and decoupling capacitance had no area budget.
     - low
     - agor_bias carries 47 pF of MIM (nb 10, pb 10, vshare 10, vb11 15, replica input
       1, o1ref 1), agor_servo 9.9 pF.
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
     - signoff run takes about 3 minutes on 8 cores; the CI log prints its time.
   * - S1
     - Mismatch between the channel and its replica moves I11, gain and bandwidth, and
       no row samples it.
     - high
     - The servo holds o1 at the replica's o1 (it first held out at the replica's out);
       M11r takes its gate from the main gate network through 200 kOhm; the pb diode is
       four units; k = 3.5 keeps M5 saturated; the servo's PMOS units run in strong
       inversion.  Own rows o1_offset, gain_hi_mismatch, bw_hi_mismatch and
       bw_lo_mismatch run 30 samples at every corner.
     - signoff run: o1_offset within 6.8 mV (limit 15 mV), bw_hi_mismatch at least
       395 MHz, bw_lo_mismatch at least 395 MHz: met.  gain_hi_mismatch spans 63.0 to
       67.8 dBohm, 4 of 150 samples under 63.5 at ss_cold, after five recorded attempts
       (design notes, "Gain spread over mismatch"): listed in signoff/pending.
   * - S2
     - The replica input stage is a loop without the photodiode, near oscillation.
     - high
     - 1 pF of MIM on the replica's input makes its pole dominant; the replica loop is
       broken at its own fb port in the loop bench.
     - signoff run, loop bench: replica_pm at least 85.8 degrees.  Met.
