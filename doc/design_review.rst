Design review of the channel plan
=================================

The plan was reviewed three times before and during the first transistor cut, from the
specification and the plan alone. The findings below are the project's own record of them:
the failing case, its severity, the fix, and the test or run that covers it, with the result that
run recorded. Runs named ``make review-*`` lie outside CI and their results are recorded here as
they came out, failures too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and recorded result
   * - R1
     - After the 40 to 400 nA step VAGC had to cross 0.5 to 0.8 V where MT conducts nothing, and
       a 2 % bleed released the saturated held peak only after about 27 ms, so agc_settle took
       21 ms or more.
     - Blocks agc_settle.
     - VAGC's bottom and the POR preset come from a replica of MT at about 30 times Rf; the held
       peak is clamped at about 1.3 VREF and bled by about 10 % a period.
     - channel at every corner (agc_settle); ``make review-step`` at slow_cold and fast_hot_low.
       The CI run of this landing settled the step in 11.5 ms (tt), 15.5 ms (slow_cold) and 11.5 ms (fast_hot). The step run settled pulses 6 to 25 in 14.5 ms at slow_cold and 12.5 ms at ff, 70 C, 1.08 V. The first of these runs failed to settle at ff, 70 C, 1.08 V with a 72 pF integrator before the droop of the held peak was cut (see the design failure notes).
   * - R2
     - MT had almost no gate drive at slow_cold, so the range fell short and MT left triode
       before carrying the 450 nA peak.
     - Blocks gain_range and agc_ratio at slow_cold.
     - M1 is a long low-threshold device so IN sits at 0.25 to 0.40 V; MT is sized from the top
       of VAGC at slow_cold.
     - tia_ac at slow_cold (range_db); ``make review-large-signal``. The whole sign-off run of this landing gave range_db of 33.6 dB at slow_cold. The .dc at slow_cold with VAGC at its top (0.756 V) gave 22.7 kOhm small-signal, 18.6 kOhm large-signal at 450 nA (-1.7 dB), with MT in triode by 0.17 V of margin.
   * - R3
     - The stability analysis left out the feedback network's load, found 50 degrees at 35 kOhm
       and proposed a clamp that harmed the range.
     - The wrong numbers drove a narrow MT.
     - The loop is analysed with the feedback network's load; TIA_OUT carries little besides Cf.
     - tia_loop at its five settings at every corner; ``make review-loop`` (ff, 0 C, 1.32 V, bcs
       passives). Phase margin 87.7 to 95.7 degrees over the five settings at the three corners in the whole sign-off run, and 87.3 to 94.5 degrees at ff, 0 C, 1.32 V with bcs passives.
   * - R4
     - Short-channel transmission gates need about 1.23 V of gate drive, so the trim switches
       were 50 to 180 kOhm at slow_cold, and the trim range had no margin.
     - Costs zt_max and bandwidth margin at slow_cold.
     - Four binary rhigh segments bypassed by single NMOS switches with their gates at VDD,
       and a code range beyond each resistor corner.
     - tia_ac at every corner (trim_code, zt_max); ``make review-trim-switch``. Codes 10 (tt), 14 (slow_cold) and 3 (fast_hot), zt_max 119.0 to 120.7 dBOhm. One bypass switch at ss, 1.08 V, both terminals at 0.4 V: 1.14 kOhm at 0 C and 1.40 kOhm at 70 C, the largest.
   * - R5
     - The weak-inversion pair compressed the 40 nA pulse by about 10 % and NMOS followers lost
       a quarter of the swing, leaving about 1 dB of margin on the output amplitude.
     - Costs margin on function and agc_ratio.
     - rhigh source degeneration in the post amplifier; PMOS followers in their own n-wells.
     - ``make review-postamp`` and ``make review-buffer`` at the three corners; channel
       (out_pk_mv, amp_ratio_db). Post amplifier gain 11.95 to 12.07 dB with 0.05 to 0.11 dB of compression at 37.5 mV of input; follower gain 0.997 at the three corners. out_pk_mv 156.4 to 177.8 mV and amp_ratio_db 0.54 to 1.64 dB in the whole sign-off run.
   * - R6
     - ngspice's ``reset`` discards ``option temp``, so a trim searched after it runs at the
       deck's temperature.
     - Minor; no row fails but the trim's drift would be hidden.
     - Each pass does ``alterparam``, ``reset``, then ``option temp=27``, and the bench fails if
       ``temper`` does not read 27.
     - Every bench that holds tia_core (trim_temp_c); ``make review-trim-70c``. tia_ac in a 70 C deck at tt read 27 C during the search and chose code 10, the same as at 27 C; zt_max there is 119.1 dBOhm.
   * - R7
     - The pulse-to-pulse loop gain peaks near 90 nA, where MT carries about 60 % of the
       feedback current, and reaches 1.8 with a 1 ms integrator, so pulses alternate at
       currents that no locked bench applies.
     - Can leave the pulses alternating; puts agc_settle at slow_cold on its limit.
     - Integrator time constant near 2.3 ms from an rppd-referenced current, and an attack
       path near the clamp.
     - agc_mid at the three corners in CI (the project's row agc_mid_settle);
       ``make review-agc-mid`` at ff, 0 C, 1.08 V. agc_mid_settle 12.5 and 7.5 ms (tt), 16.5 and 10.5 ms (slow_cold), 10.5 and 2.5 ms (fast_hot) in the CI run. At ff, 0 C, 1.08 V the first run, with a 57.5 pF integrator, did not settle: the 90 nA segment alternated and the 130 nA segment held a five-period limit cycle. With 72 pF it settled in 8.5 and 13.5 ms.
   * - R8
     - Unlimited, the top of VAGC takes the transimpedance R - 1/gm to zero and past it, which
       inflates range_db and spreads the five tia_loop settings.
     - Distorts range_db and the tia_loop settings; threatens model agreement.
     - A second replica of MT sets the top where MT is 50 to 70 kOhm at every corner.
     - tia_ac at every corner (the measurement fails on an inverted transimpedance);
       ``make review-integrator``. range_db 27.6 to 33.6 dB with the top in phase with the bottom at every corner. In the integrator's own bench MT reads 60.7, 61.6, 76.0 and 58.8 kOhm at the top (tt, slow_cold, fast_hot, ff 0 C 1.08 V), but the replica of IN sits 8 to 35 mV under IN, and in tia_core at slow_cold the top gives only 22.7 kOhm of transimpedance, so MT sits under the planned 50 kOhm there. The transimpedance stays positive and in phase. Listed as open in the design failure notes.
   * - R9
     - A higher clamp holds a stale peak that drives VAGC past regulation (5.9 dB low at
       slow_cold with a 2 VREF clamp).
     - Blocks agc_settle at slow_cold.
     - The clamp stays at 1.3 VREF with a 10 % bleed; the attack path adds current only near
       the clamp.
     - channel at every corner; ``make review-step``. Partly held. In the CI run at slow_cold the held peak stays above VREF for several periods after the saturated pulses, so VAGC overshoots and pulses 39 to 44 fall to 96 to 121 mV, up to 5.3 dB under the final 177 mV, before the segment settles at 15.5 ms. The step run at slow_cold shows the same dip and settles in 14.5 ms. Both stay inside the 20 ms limit.
   * - R10
     - A 1 um MT cannot reach the top at slow_cold, and a wider MT raises the loop gain.
     - Breaks the loop-gain budget of R7.
     - MT of 2 um by 8 um; integrator and bleed currents from an rppd beta multiplier.
     - tia_ac at slow_cold; agc_mid; startup (both reference currents). tia_ac at slow_cold: top of VAGC 0.756 V, 0.32 V under 1.08 V, range 33.6 dB. startup printed both references: 66.0 and 81.6 nA at slow_cold, 97.4 and 98.1 nA at tt, 170.6 and 125.3 nA at fast_hot.
   * - C1
     - Second reading of the plan: at fast process, 0 C and 130 nA the loop gain from pulse to
       pulse exceeds one, so the pulses alternate, and no bench applies mid-range currents.
       The case held for the plan; it is the case of R7.
     - As R7.
     - As R7, with the agc_mid bench at 90 and 130 nA.
     - As R7.
   * - C2
     - Second reading of the plan: with the top of VAGC unlimited the transimpedance nears zero
       or inverts at fast_hot, while range_db still passes. The case held for the plan; it is
       the case of R8.
     - As R8.
     - As R8, and tia_ac fails on an inverted transimpedance.
     - As R8.

Review of the typical channel
-----------------------------

The channel on transistors was reviewed by reading its netlists and the waveforms of the 60-pulse
run at tt, at slow_cold with ten fixed-seed mismatch samples, and at two crossings. Every binding row
was met on schematics. The five findings below were fixed on the schematics and on the drawn core.
The figures come from the whole sign-off run named under the table unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and recorded result
   * - R11
     - After the 40 to 400 nA step the output dipped 5.4 dB at slow_cold and 7.7 dB in a mismatch
       sample, for five to nine pulses, and one sample settled in 22.5 ms. The held peak sat at the
       clamp after the overload and only bled, so the integrator and the attack path went on
       cutting the gain.
     - Thin margin on agc_settle at slow_cold; lost pulses after every large step.
     - At each pulse a sink of 40 nA, timed to about 10 us, takes about 40 mV off the hold and the
       charge path re-acquires the pulse's own peak. The attack is a copy of the hold's charge
       current (at most 40 nA), mirrored from VDD into VAGC while the hold is above about
       1.25 VREF, which it passes during an overload pulse as the clamp holds it near 1.3 VREF.
       Integrator 19 nS, charge limit 80 nA. For mismatch at slow_cold the detector's pairs run on
       200 nA, so they stay linear past the post amplifier's saturated swing, the timer and sink
       draw on the bleed reference through switches at logic level, and the clamp has four sink
       stacks on 200 nA (design failure notes, AGC loop).
     - Project rows agc_undershoot, agc_undershoot_mismatch and agc_settle_mismatch (slow_cold,
       ten samples); agc_mid at the three corners; ``make review-step`` and ``make review-agc-mid``.
       In ``signoff sim signoff/griplight.toml channel --corner slow_cold --samples 10`` on
       the circuits of commit c56e686 every sample settles the step within 8.5 ms, with at most 0.06 dB of
       undershoot, and the nominal corners settle it in 6.5 (tt), 8.5 (slow_cold) and 8.5 ms
       (fast_hot) with no dip. agc_mid settles in 8.5, 11.5 and 12.5 ms, and at ff, 0 C, 1.08 V in
       6.5 ms. ``make review-step`` settled in 7.5 ms at slow_cold and 8.5 ms at ff, 70 C, 1.08 V.
       The whole sign-off run of this landing holds the same rows (README).
   * - R12
     - in_pa_rthz was 0.436 to 0.465 pA/rtHz against the plan's 0.2. The three largest shares of
       the output noise power at tt were the bias cell's rhigh-multiplier PMOS pair xpa1 and xpa2
       (21 % and 19 %) and the load diode xmpd (15 %), copied 25 times by the load mirror.
     - Margin; the limit held.
     - The load's gate is filtered by 19 MOhm of rhigh in a VDD n-well and 10 pF of MIM, the
       cascode replica is fed from one unit of the filtered mirror, and the load is cascoded from
       IBC, which keeps the supply rejection (see the design failure notes).
     - tia_noise on the extracted core at the three corners; ``make review-noise`` prints the three
       largest shares. On the extracted core in_pa_rthz is 0.157 (tt), 0.146 (slow_cold) and 0.193 pA/rtHz
       (fast_hot), against 0.158, 0.147 and 0.196 on the schematic. The three largest shares on the
       schematic are now Rf's base bar xrb (51 %), xr2 (12 %) and the cascode feed xmcm (8 %) at tt,
       xrb (68 %), the load xmpl (8 %) and xmcm (6 %) at slow_cold, and xrb (32 %), xr3 (15 %) and
       xmcm (11 %) at fast_hot. Supply rejection is 43.3 to 45.5 dB.
   * - R13
     - The load diode was one 2 um finger against the load's 5 um fingers, and the cascode
       replica was 2 um long against the cascode's 1 um.
     - Matching in the drawn core.
     - The PMOS mirror is 27 units of 1 um by 4 um (diode 1, load 25, cascode feed 1), the NMOS
       cascode six units of 1 um by 1 um against a replica of four in series, and Rf 32 unit bars
       of 0.5 um by 14.8 um. The layout interdigitates the PMOS units with dummies at both ends.
     - LVS of tia_core in signoff/tia_core.toml (units merged by netgen). LVS matches; the drawn core is 18807 um2.
   * - R14
     - The three tia benches repeated one fixture, two review benches took their reference from a
       B-source, and the startup bench printed its intermediate measures.
     - Bench hygiene.
     - benches/tia_fixture.inc; review_postamp_dc, review_buffer_gain and review_integrator fed
       from the bias cell; the startup bench's measures are quiet.
     - tia_ac and tia_loop gave byte-identical figures before and after the include at tt, and
       tia_noise moved in its sixth digit (netlist order). The bias cell moved the post amplifier's
       gain from 12.07 to 11.94 dB and the follower's from 0.99697 to 0.99701.
   * - R15
     - The integrator's bottom-rail replica loop, the peak detector's tracking loop and its clamp
       had no stability bench.
     - The specification's check asks for every feedback amplifier's stability.
     - bottom_loop, track_loop and clamp_loop: a small step into each loop, the overshoot held at
       23 %, the overshoot of a two-pole loop with 45 degrees of phase margin. None of the loops
       can be broken from a bench, since each closes inside its cell. The bias multipliers are
       positive loops with a gain of 0.35 to 0.38 at the corners, and tia_core's cascode replica
       is a degenerated diode with one pole, so neither needs a bench. The fixes of R11 and R12
       add no local loop and no self-biased branch.
     - Project rows bottom_loop_stability, track_loop_stability and clamp_loop_stability at the
       three corners and the four crossings. Worst overshoot 0.19 % (bottom_loop, fast_hot), 0.89 %
       (track_loop, fast_hot) and 0.02 % (clamp_loop, fast_hot) in the sign-off run of the README;
       at the crossings 0.18, 0.36 and 0.03 %, with no track_loop figure at ff_wcs (Crossings). With a 24 fF compensation
       capacitor in place of 1 pF (a throw-away copy, not committed) bottom_loop read 14 to 16 %,
       and with a 0.1 pF hold track_loop failed to settle and clamp_loop read 256 %, so the benches
       see a weak loop.

The figures of R11, R12 and R15 come from ``signoff run signoff/griplight.toml`` and
``signoff sim signoff/griplight.toml tia_ac tia_noise --corner C --schematic`` on the tree of this
landing's circuits, and the contributor shares from ``make review-noise``.

Crossings
---------

Each block's shortest bench ran once at the crossings the specification's ranges allow, with the
drawn core: slow_cold, ff at 70 C and 1.08 V (fast_hot_low), ss at 0 C and 1.08 V with bcs passives
(ss_bcs) and ff at 70 C and 1.32 V with wcs passives (ff_wcs). ``make review-crossings`` runs
startup, tia_ac, tia_loop, the three loop benches, review_postamp_dc, review_buffer_gain and
review_integrator there, and ``make review-channel-skew`` runs the channel bench at ss_bcs and
ff_wcs with the ten mismatch samples that signoff adds for the mismatch rows.

Every row held at every crossing where its bench ran. After the peak detector and the attack path
were reworked for mismatch (R11), the peak detector's two loop benches, review_integrator, the
channel at the two passive skews, ``make review-step`` and ``make review-agc-mid`` ran again on the
circuits of commit c56e686; the other figures are from the earlier run of the same benches, whose
blocks did not change. tia_ac, tia_loop and bottom_loop, which hold tia_core, ran again on the
circuits of commit 1f19acb, with Rf's trimmed segments at FB's end. Two runs gave no figures. At ff_wcs review_integrator found VAGC still
slewing at the end of its 35 ms clamp window (the 19 nS integrator is slowest there), and
track_loop's 10 nA case was still creeping by 3.7 % of its 1.8 mV step over the last 20 us of its
window, with no overshoot. Both are listed as open in the design failure notes. Each figure below
comes from one ``signoff sim review/review.toml BENCH --corner C`` run.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - startup iref_na
     - 66.0 to 81.6
     - 124.6 to 169.7
     - 101.3 to 114.2
     - 98.9 to 101.5
   * - startup start_us
     - 1.60 to 5.37
     - 0.79 to 1.08
     - 1.81 to 1.88
     - 0.62 to 0.67
   * - tia_ac zt_max_dbohm (trim code)
     - 120.42 (15)
     - 118.94 (4)
     - 120.43 (4)
     - 118.83 (15)
   * - tia_ac range_db
     - 32.8
     - 27.0
     - 30.1
     - 28.8
   * - tia_ac bw_khz, bottom and top
     - 52.6, 567
     - 75.0, 624
     - 64.8, 668
     - 61.1, 505
   * - tia_loop pm_deg
     - 86.1 to 91.0
     - 87.1 to 93.0
     - 86.0 to 91.7
     - 87.9 to 92.8
   * - bottom_loop, track_loop, clamp_loop overshoot_pct
     - 0.08, 0.02, 0.01
     - 0.18, 0.36, 0.02
     - 0.04, 0, 0.03
     - 0.13, no figure (VPK still moving), 0
   * - review_postamp_dc pa_gain_db, compression at 37.5 mV
     - 12.01, -0.11 dB
     - 11.80, -0.05 dB
     - 11.95, -0.09 dB
     - 11.93, -0.06 dB
   * - review_postamp_dc tail headroom
     - 0.270 V
     - 0.377 V
     - 0.252 V
     - 0.640 V
   * - review_buffer_gain buf_gain, headroom at the peak
     - 0.9967, 0.251 V
     - 0.9959, 0.322 V
     - 0.9956, 0.220 V
     - 0.9974, 0.601 V
   * - review_integrator VAGC bottom and top, MT at the top
     - 0.462 and 0.760 V, 56.4 kOhm
     - 0.251 and 0.607 V, 67.2 kOhm
     - 0.483 and 0.792 V, 55.6 kOhm
     - no figure (VAGC still slewing)
   * - channel (nominal) out_pk_mv, amp_ratio_db, settle_ms, undershoot_db
     - see the sign-off run
     - 
     - 172.6, 0.70, 2.5 and 6.5, 0.53
     - 123.9, 1.51, 13.5 and 13.5, 0.02
   * - step settle_ms, undershoot_db
     - 7.5, 0.00
     - 8.5, 0.01
     - 
     - 

``make review-agc-mid`` (ff, 0 C, 1.08 V) settled in 1.5 and 6.5 ms with no alternation (undershoot_db 0.27).

Review of the work beyond the specification
-------------------------------------------

The landed channel was reviewed again by reading its cells, the drawn core and the pulse waveforms,
and by running the channel on cases that no bench held. The findings and their present state are
below. Figures marked schematic come from ``signoff sim`` runs on the cells of this landing with the
post amplifier and the followers as schematics; the sign-off run of the landing gives the extracted
figures of each row in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and recorded result
   * - R16
     - 30 pulses at 400 nA then 30 at 40 nA: the 40 nA segment settled in 15.5 ms at tt and 16.5 ms
       at slow_cold, and at fast_hot the pulses still rose at the end of the run, because only the
       transconductor's nA tails pulled VAGC down.
     - Margin; beyond 20 ms at fast_hot.
     - Open. A release path that steered 2 nA into the down path while the held peak sat under about
       0.83 VREF settled the fall within 9.5 ms at every corner, but it limit-cycled in a slow_cold
       mismatch sample, so it is out of the cell; the next attempt triggers on the pulse itself
       (design failure notes, AGC loop).
     - step_down (40, 400 and 40 nA, 30 pulses each) in review/review.toml and ``make
       review-release``. With the release path, on the schematic of the other blocks: the rise and
       the fall settled in 6.5 and 9.5 ms (tt), 7.5 and 8.5 ms (fast_hot), 8.5 and 9.5 ms
       (slow_cold) and 5.5 and 6.5 ms (ff, 0 C, 1.08 V), the last segment within 0.07 dB of the
       first. The sign-off run of commit 38b6ea9 then failed agc_settle_mismatch in slow_cold sample
       10. The rows agc_release_settle and agc_release_level come back with the release.
   * - R17
     - The stretch row distortion had no design attempt (-25.8 dBc at tt against -40 dBc).
     - The one row of the specification still missed.
     - Three attempts on MT's square term: two series units, MT of half the W/L with its replicas,
       and a capacitive bootstrap of MT's gate. The best reached -30.6 dBc at 4 dB of gain range;
       none reached -40 dBc, so MT is unchanged.
     - The model's distortion row and ``make review-distortion`` at the settled VAGC, at tt on the
       schematic; the table of the three attempts is in the design failure notes (Model). The row
       stays in signoff/pending.
   * - R18
     - psrr read 43.3 to 45.2 dB on the extracted core against 53 to 55 dB on the schematic, because
       the load's filtered gate had 24.7 fF to VSS.
     - Margin; the stretch row held at 43.3 dB.
     - One n-well on VDD holds the filter and the load, and a TopMetal1 ring on VDD surrounds the
       filter MIMs' top plate, so pgate has 1.2 fF to VSS.
     - The project row psrr_extracted (at least 50 dB) at the three corners in CI. The redrawn core
       read 51.05, 51.16 and 50.33 dB at tt, slow_cold and fast_hot, from 43.81, 43.35 and 45.16 dB.
   * - R19
     - At ff_wcs track_loop's 10 nA case and review_integrator ended their windows still moving,
       so neither gave a figure.
     - A crossing without a record.
     - track_loop's response runs 400 us after the step and review_integrator's climb 80 ms, by
       count of steps.
     - At ff_wcs (schematic): track_loop 0 % overshoot on both currents; review_integrator reads
       VAGC from 0.223 to 0.564 V, MT at 68 kOhm at the top, 19 mV under its rail (run while the
       cell still held the release path tried for R16, which does not act at the rails).
   * - R25
     - After a dip of the supply the power-on reset does not re-arm: the delay's ramp is clamped
       below VSS and xpd never trips again.
     - Breaks the reset after a brown-out.
     - Not fixed. A detector comparing VDD with a drop of rhigh against the rhigh reference tripped
       at every corner in the bias alone but left the channel's operating point unsolved (design
       failure notes, Bias).
     - ``make review-brownout`` runs the channel through a dip to 0.6 V and to 0 V. Open in
       signoff/pending, before bias is drawn.
   * - R27
     - agc_ratio at the hot corners takes the whole spread of the regulated peak, about 2.3 and 2.7 dB
       for a ten-sample worst at fast_hot and ff_wcs.
     - Margin.
     - Not run yet. The release path tried for R16 added to it (agc_ratio at fast_hot 1.44 dB
       against 1.12 dB, schematic).
     - To be recorded by the channel's ten samples at fast_hot and ``make review-channel-skew``.
   * - R28
     - Row A of the drawn PMOS load, with the reference diode and the cascode feed, started 0.31 um
       from its n-well's edge.
     - Margin; no model term shows it.
     - The load is three rows with dummies at each end, the diode and the cascode feed either side
       of the centre unit of the middle row, and every unit at least 6.5 um inside the well.
     - signoff/tia_core.toml (drc, lvs, core_zt_max) and the channel's rows on the extracted core.
   * - S1
     - A high TRIM input driven from VDD: psrr read 28.5 dB at fast_hot, since the on switch's
       gate current carried VDD through Rf.
     - Stretch row missed.
     - Switched segments moved to FB's end.
     - psrr_trim_vdd at three corners in CI.
