# Design failures

Each note gives what failed, the cause, and the fix. The runs named are `signoff sim` runs of the
benches, or one-block decks at the corner named.

## Peak detector

**Held peak lost 55 % a period.** In the first channel run at tt the held peak fell from 176 mV to
63 mV between pulses, so the integrator saw a mean well under VREF and VAGC never rose at 400 nA.
Cause: sg13_lv_nmos leaks about 0.1 nA/um at zero gate drive at tt, and 2 to 3 nA/um at ff, 70 C, for
every length of 0.3 um or more (a one-device .dc, Vds 0.15 V). The clamp sink (10 um wide) and the
reset switch sat on VPK with their gates near VSS, and together sank about 2 nA against a planned
bleed of 150 pA. Only L = 0.13 um leaks less (7 pA/um at tt, 0.3 nA/um at ff, 70 C), and
sg13_lv_pmos about a thousand times less. Fix: every NMOS on VPK is 0.3 um by 0.13 um.

**The charge mirror multiplied the rectifier's leakage.** The long low-threshold rectifier stack
leaked 0.1 to 1 nA at balance, and the 16:1 PMOS mirror put up to 1 nA into VPK. Fix: a 0.6 nA
pull-up on the mirror's diode takes the leakage, and the output is a narrow stack of two 2 um by 2 um
devices with a gain of four, since a wide PMOS leaks about 30 pA/um into VPK at ff, 70 C.

**The bleed ratio did not hold.** The bleed was one 0.15 um wide device against a 10 um wide
diode, and the narrow device's threshold differs. Fix: eight 1 um by 16 um units in series against
eight in parallel.

**The held peak settled 68 mV under a 150 mV input.** The rectifier's mirror (L = 2 um) sat with
its drain 130 mV above its diode, and its output conductance swallowed most of an error of a few
nA, while 3.75 nA of dead zone took the rest. Fix: the error node np is left at high impedance and
drives a short NMOS into the charge mirror, the mirror is 16 um long, and only the 0.6 nA pull-up
is left as dead zone. A 160 mV input now holds 159.9 mV at tt.

**The first pulse overshot by 40 mV.** With np at high impedance a large error drove the charge
mirror hard, and it kept charging while np slewed back. Fix: a 20 nA limit under the short NMOS, so
the hold charges at 8 mV/us at most.

The remaining droop after these fixes is 150 pA at tt, ss 0 C and ff 0 C, and 380 pA at ff, 70 C,
where the NMOS leakage still adds to the bleed (a one-block .dc with the hold forced, 100 nA into
IBK).

**The droop at ff, 70 C slowed the step at low supply.** With 72 pF in the integrator the step run
at ff, 70 C, 1.08 V did not settle within 20 pulses, because the held peak lost 58 mV a period and sat
near VREF for most of each period, so neither the linear path nor the attack path had much error to
act on. Fix: the reset and the clamp sink are each a stack of two 0.3 um by 0.13 um devices, which
takes the droop at ff, 70 C from 420 to 250 pA in the one-block .dc. The first cut of the stacks
stopped the fast_hot channel run with "timestep too small" at 0.8 ms, at the POR edge, until each
middle node got its 2 fF wire load. The step run then settled in 12.5 ms.

## Bias

**Uncascoded output sinks.** The 100 nA outputs rose 17 % as their pins moved from 0.55 to 1.0 V
(drain-induced barrier lowering, even at L = 8 um), and the core moved 3.9 % over supply. Fix:
NMOS cascodes biased from stacked diodes, so each sink sees the drain voltage of its reference.

**Capacitor-armed start-up left the operating point undefined.** With the start-up coupled through
a capacitor, the zero-current state of each multiplier was a valid DC solution, and every `op` of
the whole channel failed gmin and source stepping and fell back to a transient operating point in
a wrong state (VAGC at 34 mV, TIA_OUT at -0.15 V). Fix: each multiplier compares a 1/16 PMOS copy
of its current with a small NMOS on its resistor node and injects current through a short NMOS
while the current is under half its final value. It is valid in DC and draws 1 to 2 nA once the
core runs. The POR chain was also redesigned so that no node of it crosses its trip during gmin
stepping.

**Start-up latched on.** The first DC start-up pulled the PMOS gate line to VSS, which starved the
resistor branch and held itself on. Fix: the start-up device bridges the PMOS gate line to the NMOS
gate line instead.

**Solver stalls on gate_b.** A single 1280 um rppd bar made "timestep too small" stops at
ss, 0 C, 1.08 V. An ideal resistor in its place removed them. Fix: two 640 um bars in series.

**The planted start-up fault was not caught by the reference current.** Both multipliers also
start from leakage of the low-threshold devices, so with the start-up device's gate on VSS the
reference current still reaches its value, 27 us late at tt. Fix: the project's row startup_time
(at most 10 us from the start of a 1 us ramp) states the start-up's real job.

**The power-on reset does not re-arm after a supply dip.** After power-up the delay's stack holds
ramp at VSS. A dip couples ramp below VSS, where the stack's junction clamps it, so on the return xpd
still sees the whole supply and POR stays low. A bias-only run at tt, slow_cold and fast_hot showed
POR never rising in a 100 us dip to 0.6 V, and after a dip to 0 V it held for only 0.31 ms at
fast_hot. Both references keep running at 0.6 V (93 nA at tt in the dip), so the start-up's starved
flags cannot serve as the detector. We tried a supply detector that compares VDD with a drop of
rhigh carrying a copy of the rhigh reference (sense = VDD - I R, a ratio of rhigh bars times
n Ut ln 8), turns a long NMOS off under about 0.85 V, empties the delay through a PMOS across the
5 pF capacitor and holds POR asserted. In the bias alone it tripped in the 0.6 V dip at every corner
and POR stayed high 0.75 to 3.6 ms after the return, but with a hysteresis device on gate_a the
solver stopped with "timestep too small" at gate_a, and in the whole channel the detector left the
trim search's operating point unsolved (every gmin and source stepping failed, and the trim read
125 to 134 dBOhm), with the hysteresis moved to a pgate_b copy too. Fix: not found yet. The detector
stays out of the cell, `make review-brownout` runs the channel's brown-out bench on the present cell,
and the item is open.

## TIA core

**Trim switch gate tunnelling.** A 12 um by 2 um switch leaked about 28 nA through its gate at
fast_hot, which pulled TIA_OUT below IN and made the transimpedance non-monotonic in the code.
Fix: 4 um by 0.5 um switches, 2.9 nA of leakage and 1.14 to 1.40 kOhm at slow_cold.

**Supply rejection fell to 28.5 dB with TRIM driven from VDD.** With each high TRIM input tied to
VDD through 1 kOhm, as the host's register outputs drive them, psrr_trim_vdd_db read 41.19, 45.88 and
28.48 dB at tt (code 10), slow_cold (code 15) and fast_hot (code 4), against 51.98, 51.82 and 51.33 dB
with the inputs on quiet sources (`signoff sim signoff/griplight.toml psrr --corner C` on the extracted
core of commit 776de9a). The benches had driven TRIM from sources of their own, so none carried the
supply's AC to the switches' gates. Cause: the switch that is on, 4 um by 0.5 um, passes 2.84 nA of
gate tunnelling current at fast_hot, and that current moves by 14.8 nA per volt of its gate (the same
run, from the drop across the 1 kOhm drive). The loop holds IN, so the current leaves through the
unbypassed Rf between the switch and FB, which was the 17-unit base and every unbypassed segment on
FB's side of the switch (25 units at code 4), and TIA_OUT moved 10.7 mV per volt of VDD. Fix: the
switched segments sit at FB's end of Rf, smallest first, so at most seven units lie between a switch
and FB (three at code 4). The same psrr run on the cells of commit c688ac7 moves TIA_OUT by 0.49 mV
per volt of VDD at fast_hot, and the clean-clone CI run of commit 610a5d4 reads psrr_trim_vdd at
53.82, 52.78 and 53.86 dB. The trim search at tt now chooses code 11 in place of 10.

**Cascode reference too low.** M1's drain sat at 39 to 70 mV, so M1 left saturation at the fast
corners. Fix: a longer rhigh in the cascode reference puts the drain at 0.08 to 0.105 V.

**Trim range short at the bcs corner.** The kit's rhigh reads 1360 Ohm/sq on w - 0.08 um rather
than w - 0.04 um (0.5 um by 46 um measures 149.3 kOhm), and the transimpedance is R - 1/gm with MT
costing 0.3 to 0.6 dB at the bottom of VAGC. Fix: a base of 588 squares and segments of 282, 141,
70 and 35 squares.

**Input noise twice its budget.** The first cut read 0.436 to 0.465 pA/rtHz at 10 kHz. In `.noise`
with a per-device summary the three largest shares of the output noise power at tt were the rhigh
multiplier's PMOS pair in the bias cell (21 % and 19 %) and the load diode xmpd (15 %). The 25-times
load mirror copied the reference's noise into TIA_OUT. Fix: the load's gate is filtered by 19 MOhm of
rhigh and 10 pF of MIM (0.8 kHz), and the cascode replica's 100 nA comes from one unit of the filtered
mirror. Filtering IBT alone left 0.26 (tt) and 0.38 (fast_hot) pA/rtHz, because the bias core's noise
still reached M1's drain through IBC and the cascode gate. A filter of half the resistor and half the
capacitor left 0.28 pA/rtHz at fast_hot. The three largest shares are now Rf's base bar and its two
longest segments, and one unit of the load mirror.

**The filter took the supply rejection from 43 to 23 dB.** Two leakage paths carried VDD onto the
filtered gate through 19 MOhm. The rhigh model's body terminal on VSS was one (41.7 to 43.5 dB with the body
on VDD), and the load's gate tunnelling, whose current follows the load's gate-drain voltage, was
the other. Fix: the filter resistor lies in an n-well tied to VDD, and the load has a PMOS cascode
biased from IBC, which holds its drain to VDD. Rejection is then 53 to 55 dB at the three corners
on the schematic. On the drawn core it was 43.3 to 45.5 dB until the gate's wiring was shielded with
VDD (see the next note).
The load's gate area was also cut from 400 to 100 um2 (25 units of 1 um by 4 um), since its 0.9 nA of
tunnelling at ff, 70 C would drop 17 mV across the filter.

**The drawn core lost 8 dB of supply rejection.** The wiring of the load's filtered gate (pgate) ran
over the substrate, and the filter MIMs' top-plate edges added their own coupling, 24.7 fF to VSS in
all. Against the 10 pF filter this divided the supply onto the load's gate, and psrr_db read 43.8,
43.3 and 45.2 dB at tt, slow_cold and fast_hot on the extraction. Fix: one n-well on VDD holds the
filter and the whole load, and a TopMetal1 ring on VDD surrounds the joined MIM top plate, so pgate has
1.2 fF to VSS. psrr_db then reads 51.1, 51.2 and 50.3 dB extracted (52.7 dB at fast_hot on the
schematic; the last 2.3 dB there is not traced). The n-well shared with the filter also puts every
load unit at least 6.5 um inside the well, and the reference diode and the cascode feed sit either side
of the centre unit of the middle row, so no unit of the mirror sits at the well's edge as row A did
(0.31 um). The core grew from 18807 to 19734 um2.

## AGC integrator

**Diode-connected bottom replica.** At fast_hot MT reaches 30 MOhm with its gate only 12 mV above
IN, so a diode-connected replica is not saturated and reads a third of the current. Fix: the
replica's gate is driven from its drain through a follower.

**NMOS mirrors near 1 nA.** At 10 to 170 mV of Vgs, barrier lowering skewed mirror ratios by 1.2 to
2.3 times and gave a -26 mV input offset at tt. Fix: 0.5 um by 32 um cascoded NMOS, and PMOS
wherever possible.

**Class-A output held short of the rails.** The standing current of the idle path kept VAGC 20 to
70 mV from either end (MT at 12.6 MOhm at the bottom instead of 30). Fix: a class-AB split of the
net current, resting near 0.1 nA.

**NMOS attack switch leaked.** It passed 0.19 nA at 11 mV of gate voltage. Fix: a steering pair
against VREF.

**Stacked diode loads starved the input pair.** At slow_cold they sat at 0.4 V and left the pair
20 mV of drain voltage. Fix: single diode loads, with the cascode gate from the sink bias stack.

**Cascode bias at ff, 70 C.** The lower mirror device was left about Ut of drain voltage, so Gm fell
to 17 nS and VAGC missed the top. Fix: a four times wider cascode device.

## Channel operating point

**The peak detector made the channel's operating point fail at slow_cold.** With POP equal to PON
and VPK at zero the detector sits exactly at balance, so its high-gain error node has no defined
level and the loop through the hold is closed in DC. gmin and source stepping failed and the
supply-rejection run read 179 dB from a wrong state. Fix: a 0.6 nA sink on the error node holds the
rectifier off at zero error, at a cost of about 2 mV of tracking error.

## AGC loop

**agc_mid limit-cycled at ff, 0 C, 1.08 V.** With 57.5 pF (tau 2.25 ms at tt, 1.8 ms at ff, 0 C)
the 90 nA segment alternated with a slowly growing swing (150 to 171 mV) and the 130 nA segment
settled into a five-period cycle between 90 and 200 mV: after each large pulse the held peak stayed
above VREF for four periods while only the bleed brought it down, and VAGC overshot
(`signoff sim review/review.toml agc_mid --corner fast_cold_low`). The three CI corners settled.
Cause: the pulse-to-pulse loop gain at the steepest point exceeded one at the fastest crossing.
Fix: 72 pF, so tau is about 2.8 ms at tt. The same run then settled in 4.5 and 9.5 ms, and the
40 to 400 nA step at slow_cold took 15.5 ms instead of 14.5 ms.

**The output dipped 5.3 dB after the 40 to 400 nA step at slow_cold.** In the channel run the
pulses after the step fell to 96 mV against a settled 178 mV (1.4 dB at tt), and one mismatch
sample settled only after 22.5 ms. During the overload the held peak sat at the clamp, and once the
gain had come down it lost only the 10 mV a period of the bleed, so for about four periods the
integrator saw a false 40 mV of error and the attack path stayed on. VAGC overshot to 0.69 V and
the stale hold also kept the loop from seeing the dip. The fix came in three steps, below.

**A sink on through the whole pulse lifted the regulated peak.** We first pulled the hold down by
about 10 nA while POP - PON stood above 0.45 VREF. The dip at tt fell to 0.5 dB, but the hold now
followed the pulse's top, which droops by 4 to 9 % over 50 us through the baseline filter, so the
loop regulated the end of the pulse rather than its peak. out_pk_mv rose by 0.4 dB at slow_cold,
0.6 dB at tt and 1.3 dB at fast_hot, and agc_ratio reached 2.5 dB at fast_hot. Fix: the sink acts only
where the hold stands well above the pulse (next two notes).

**A follow-down held above 1.1 VREF left the dip.** Gating the same sink also on the hold above
about 1.1 VREF kept the regulated peak in place, but at slow_cold the hold still stood 40 to 60 mV
above the pulses for three periods and the dip was 3.5 dB. At fast_hot the gate trimmed the hold during
the approach from above, and the step took 15.5 ms instead of 11.5 ms. Fix: a sink timed to the
start of each pulse, which takes a fixed charge off the hold and lets the charge path
re-acquire the pulse's own peak. It lifts the regulated peak by about 0.1 dB at slow_cold and tt and
0.5 dB at fast_hot.

**The attack path overshot the gain on the last period of the overload.** With the re-acquisition
in place the stale hold was gone, but the slow_cold run still dipped 3.3 dB. The attack path had
tripped on the held value, which sits at the clamp for a pulse of 1.6 VREF as for one of 4 VREF, so
the last overloaded period moved VAGC by the full 25 mV and the next pulse fell from 260 to 135 mV.
Fix: the attack trips near 1.6 VREF, which the hold passes only while an overload pulse drives it
above the clamp. The slow_cold run then settled in 7.5 ms with no dip. A single sink stack took only
16 mV a pulse off the hold at slow_cold, so the sink was doubled and the timer capacitor raised from
1 to 1.5 pF.

**A slow clamp kept the attack on in two mismatch samples.** With the attack tripping on the hold
above 1.6 VREF, samples 4 and 8 of the slow_cold mismatch run dipped 6.4 and 4.9 dB. The clamp sink
and its diode are 0.3 um by 0.13 um, which match poorly, and in those samples the clamp took the
hold down at a third of the nominal rate, so the hold stayed above the trip for 600 us a period and
VAGC moved 50 to 76 mV a period. Fix: the attack current is a copy of the charge current (xqa in
peak_detector, port IATK), steered into the up path only while the hold is above the trip. It flows
only while an overload pulse is charging the hold, whatever the clamp does afterwards.

**A trip at 1.25 VREF starved the top rail.** In the next mismatch run sample 4 took 20.5 ms,
because a strong clamp there held the hold's excursion near 220 mV, under the 1.6 VREF trip, so the
attack hardly acted. With the trip moved back to 1.25 VREF the copy flowed during every overload
pulse, and in one sample the output stayed at 550 mV through the whole 400 nA segment while VAGC
fell by 10 mV during each pulse and crept back between pulses. The copy is drawn through the up
path from the top rail, which the top replica feeds with 80 nA, so the rail sagged under VAGC and
xup_out conducted backwards. Sample 4 then took 24.5 ms. Fix: the trip stays at 1.6 VREF, and the
20.5 ms of sample 4 is listed as open.

**agc_mid alternated at ff, 0 C, 1.08 V once the hold followed the pulses down.** The run settled
only after 17.5 ms, with the 130 nA pulses alternating between 160 and 171 mV. The held peak had
damped the loop because it could not follow a smaller pulse, and with the re-acquisition the loop
gain from pulse to pulse, about 1.9 there by the slow decay of the alternation, now acts in both
directions. Fix: the integrator's tails from
1.4 to 1.1 nA, about 19 nS and 3.8 ms with 72 pF. The same run then settled in 9.5 ms with no
alternation.

**A larger attack current did not speed the overload.** The attack stayed near 15 nA (8 mV of VAGC
a period at tt) with the copy limited at 40 nA and at 80 nA, and with a copy four times wider than
xq the slow_cold step took 15.5 ms instead of 13.5 ms. The per-period step also shrank as VAGC
rose, from 25 to 13 mV at tt. This is likely the same sag of the top rail as above. The copy stays the size
of xq. Raising the attack comparator's tail from 2 to 10 nA, so that attack_on can follow 30 to
40 us of charging, gained 1 ms at fast_hot.

**A long timer held the peak down in one slow_cold sample.** With the drawn core in place, sample 3
of the slow_cold mismatch run regulated the 400 nA pulses at 409 mV with VPK near 0.18 V, and
settled the step in 22.5 ms. The timer node tm took the whole 50 us of each pulse to fall, so both
sink stacks stayed on and drew about 85 nA against the 80 nA limit of the charge path, and the hold
never re-acquired the 0.48 V pulse. The timer was run down by a copy of the sink devices, 0.3 um by
0.13 um, whose mismatch set its length. Doubling the charge limit to 160 nA first let the same
sample regulate at 209.8 mV, but in two other samples the hold then charged to 1.07 V during the
overload, far past the clamp, which sinks only 10 to 20 nA, and the stale peak took the output
8.4 dB under its settled value. A timer run down by 40 nA from the bleed reference through a short switch, with 0.6 pF, bounded
the sink to about 12 us, but sample 3 still did not regulate (543 mV) and sample 4 settled in
20.5 ms. The trace shows the cause: with the post amplifier saturated, the hold pair of that sample
reads its own saturated level, about 0.18 V, just above VREF, and the 40 mV sawtooth of the
re-acquisition brings the held value's mean down to VREF, so the integrator stalls. Not fixed: the
charge limit and the timer are back as they were, and the case is open (see below).

The four notes below come from ngspice reruns of the decks that `signoff sim signoff/griplight.toml
channel --corner slow_cold --samples 10` wrote for its nominal run and its samples, with the cells
as each note left them, and from the tt and fast_hot decks of the earlier whole sign-off run.

**The attack pulled the top rail down to VAGC.** Tracing the attack during an overload pulse at
slow_cold showed the top rail falling from 758 mV to VAGC within a few us of the trip, after which
the attack moved VAGC by only 2 mV a pulse. The copy ran through the up path, which mirrors it from
the top rail, and the rail's replica has only 80 nA, so the attack starved its own source. This is
the cause behind the note above on a larger attack current. Fix: the attack has its own PMOS mirror
from VDD into VAGC (xattack_diode, xattack_out), and xup_out holds VAGC at the top rail by
conducting backwards. The slow_cold step then settled in 7.5 ms instead of 15.5 ms.

**Copies of the gate current set the timer and the sink.** In sample 3 of the slow_cold mismatch
run the timer node took the whole 50 us pulse to fall, and in another sample the sink took only
17 mV a pulse off the hold. The timer copy and both sink stacks were 0.3 um by 0.13 um copies of
the gate's diode, and in weak inversion their mismatch moves the current by a factor of two either
way. Fix: the timer and the sink each draw 40 nA from 32 units of the bleed reference, through
switches that the gate drives from rail to rail (its diode is gone, so gq2 is a comparator output).
The timer capacitor is 0.5 pF, about 10 us at 1.08 V.

**The hold pair ran out of range under the attack trip.** With the timer fixed, the same sample
regulated the 400 nA pulses at 543 mV. With the post amplifier saturated at about 0.48 V, the hold
pair, linear to about 0.2 V on its 100 nA tail, balanced the signal pair near 0.18 V, just above
VREF and under the 1.6 VREF trip, so neither the attack nor the integrator acted. Fix: 200 nA tails
on both pairs, which stay linear past the post amplifier's saturated swing.

**A weak clamp kept the hold high after the overload.** Once the attack worked, samples 5 and 9 of
the slow_cold mismatch run dipped 3.3 and 1.8 dB. The clamp's single sink stack on a 50 nA tail
could not hold the hold against the 80 nA charge path, so an overload charged it to 0.47 V, it was
still near 0.3 V a period later, the attack stayed on through whole pulses and VAGC moved up to
68 mV a pulse. Fix: four sink stacks on a 200 nA tail, an attack trip at about 1.25 VREF under the
clamp (3:1 instead of 16:1), and the attack copy limited at 40 nA. The hold now sits near 1.3 VREF
during an overload, and the attack flows through each overload pulse and stops with it.

With these four fixes the slow_cold mismatch run settles the step within 8.5 ms in every sample, with
at most 0.06 dB of undershoot (`signoff sim signoff/griplight.toml channel --corner slow_cold
--samples 10`).

**The release never fired at fast_hot.** The first release path tripped when the held peak fell
about 47 mV under VREF (a 4:1 pair). After a fall from 400 to 40 nA at fast_hot the pulses were too
small to open the re-acquisition gate, and leakage held the hold near 113 mV, above the trip, so VAGC
fell only at the tails' 8 mV/ms and step_down settled in 22.5 ms. Fix: a 2:1 pair, which trips 20 to
27 mV under VREF. The release then ran from the first periods after the fall, and step_down settled
in 9.5 ms (tt), 8.5 ms (fast_hot), 9.5 ms (slow_cold) and 6.5 ms (ff, 0 C, 1.08 V) on the schematic.

**The release lifts the regulated peak at fast_hot.** With the 2:1 trip the hold's dip after each
re-acquisition, and the droop at fast_hot, reach the trip for part of each period, so the release
runs briefly in the regulated state. out_pk_mv at fast_hot rose from 142 to 152 mV and agc_ratio from
1.12 to 1.44 dB (schematic run at fast_hot). A timer that let the release act only after the hold had
stayed under the trip for about 0.7 ms removed that, but the channel's trim search then found no code
within 1 dB of 120 dBOhm at fast_hot (every operating point read 121.0 or 118.1 dBOhm), so it was
taken out.

**The release limit-cycled in a slow_cold mismatch sample.** In the sign-off run of commit 38b6ea9,
slow_cold sample 10 never settled after the step: the pulses ran 161, 146 and 279 mV in a cycle of
three periods. After a pulse of 146 mV the charge path left the hold at 113 mV, under the 2:1 trip,
for the whole period, so the release took about 28 mV off VAGC, the next pulse doubled to 279 mV and
the clamp and the attack took the gain back. The model's AGC block run at slow_cold also stopped in
the same run (no integrator capacitance in its log), which failed model_agreement and model_bandwidth
there. The trip on the held peak cannot tell a small pulse from a re-acquisition that stopped short,
at slow_cold, nor from leakage holding the hold up, at fast_hot. The release path is out of the cell
again, and a trigger on the pulse itself (the re-acquisition gate not opening for a period) is the
next attempt. step_down stays as a review bench (`make review-release`, and `signoff sim
review/review.toml step_down`).

## TIA core layout

**One MIM for xcfil broke MIM.g.** The kit allows at most 5625 um2 of MIM in one device, and the
82 um square of xcfil has 6724 um2. Fix: two 58 um MIMs in parallel (xcfil1, xcfil2, 10.1 pF
together), drawn over the filter resistor.

**The first cut failed nine DRC rules.** The poly strap across the four gates of M1 touched the
source and drain diffusion (Gat.d, Cnt.f), so it now runs 0.18 um below the active. The via stacks
left their Metal2 to Metal4 pads under the minimum area (M2.d to M4.d), so every stack gets a
0.4 um square on its inner layers. Two Via2 cuts of d1 landed 0.02 um apart and merged (V2.a), so
the cascode row moved 0.6 um. The top plates of the two filter MIMs were 1.24 um apart (TM1.b
1.64 um). The trim switches lay more than 20 um from a substrate tie (LU.b), so two ptap1 ties wired
to VSS sit beside them.

**The extracted core's operating point took 100 s at slow_cold.** In the trim search at ss and
27 C the 149 inner nodes of the filter meander gave a singular matrix, dynamic and true gmin
stepping failed, and only source stepping converged, so one core_zt run at slow_cold ran for more
than 8 minutes. The schematic, with one 6000 um resistor, never showed it. Fix: `rshunt=1e13` in
the simulator options of both configurations, which brings the operating point to 2.5 s and moves
the filtered gate by 0.4 mV (ss, 27 C). The core's figures moved by under 0.05 dB. A tenth of that
conductance moved the gate by 0.04 mV but made tia_loop run four times longer at tt.

**A fault build of the sign-off broke in the kit's PCell library.** The sign-off builds the layout
for its two capacitor faults at once, each in its own copy of the project. The kit's library
writes each preprocessed PCell module to one fixed name in the temporary directory and deletes it
once loaded, so one build deleted the other's via_stack module before that build could, and the
second failed with FileNotFoundError in the library's loader. KLayout still exits 0 then. Ten rounds
of eight `klayout -zz` runs of an empty script, started together with KLAYOUT_PATH set, gave 10 and
then 8 such errors in 80 runs. Fix: layout/run.sh runs each layout script with a temporary
directory of its own and fails on an error or traceback in its log; ten such rounds with private
directories gave none. The layout script also stops when the library gives no PCell.

## Post amplifier layout

**The Metal5 bottom plates of the filter MIMs stood 0.55 um apart.** Each cmim's bottom plate runs
0.6 um past its MIM, and on a 55 um pitch the four plates, one shape with their bridges, left eight
notches of 0.55 um over runs of 10 um and more, under the 0.6 um that M5.f asks beside a line over
10 um wide (SG13G2 Layout Rules, section 5.17). The kit's deck, which the sign-off's DRC runs,
measures that rule as a separation between the metal and its own wide part and reported none of
them. Fix: a 55.1 um pitch, which leaves 0.65 um between plates, and tests/test_layout.py, which
measures M1.e, M1.f, Mn.e and Mn.f on every drawn block as spaces of the merged metal, notches
included. The block's area is unchanged.

## Simulation

**Mismatch samples failed their operating point or stopped at the power-on release.** In the
slow_cold mismatch runs of the drawn core, one to three of ten samples stopped with "timestep too
small" at node in, at the POR release near 3.5 ms, where the bias cell's hold node falls by 0.6 V
within five steps. With trtol=1 every sample ran through, but two samples then failed gmin and
source stepping in the trim search's operating point, fell back on a transient operating point and
trimmed to 134 dBOhm from a wrong state. gmin=1e-13 alone cured the operating points but not the
stops, and trtol=1 for every bench stalled the startup bench's slow start with the start-up device
off (the planted fault then crashed instead of failing its row). Fix: gmin=1e-13 in the simulator
options of both configurations, trtol=1 in the pulse runs only, and the trim search now fails the
run when no code comes within 1 dB of 120 dBOhm, so a wrong state can no longer pass unseen.

**Two crossing runs gave no figure at ff_wcs.** review_integrator held VPK at the clamp for 35 ms,
and at ff_wcs VAGC was still slewing at the end, so it withheld its figures. track_loop's 10 nA case
still crept by 3.7 % of its step 100 us after it. Fix: the integrator's climb runs for 80 ms and
track_loop's response for 400 us, both by count of steps. At ff_wcs review_integrator now reads the
top at 0.564 V (19 mV under its rail, MT at 68 kOhm) and track_loop 0 % overshoot on both currents.
The review_integrator run was made while the cell still held a release path, which does not act at
the rails; its slope figures from that run are not quoted.

**The model bench read a split value under the planted Cf fault.** In the clean-clone CI run of
commit c688ac7 the fault cf_25p_model was not caught, because the model bench stopped at slow_cold
with "feedback_level_7 = '0.7173Note:' is not a number". ngspice wrote its note on dynamic gmin
stepping to stderr, unbuffered, into the same log as stdout, which it writes in blocks, and a block
ended inside the echoed value. Fix: each deck's stdout and stderr go to files of their own
(NAME.log and NAME.err), and both are searched for errors.

**The post amplifier's gain bench read 9.7 to 13.4 dB on a fixed reference.** With 100 nA pulled out
of IBP at every corner the drawn post amplifier's bench read 12.0 dB at tt, 13.4 dB at slow_cold and
9.7 dB at fast_hot. The degenerated pair holds its gain only while its tail current follows n Ut over
rhigh, as the bias cell's IBP does. Fix: the bench makes its reference the same way, a voltage that
follows absolute temperature across an rhigh bar like xra, mirrored out of IBP (100, 68.5 and 168.6
nA against the bias cell's 97.5, 66 and 171 nA).

## Model

**The loop map held IN still.** The map first took the pulse at POP - PON from the feedback's own
I-V, as if the amplifier held IN fixed. At the gain that 400 nA settles to, M1's gm is only about
3.5 times the feedback's conductance, so IN falls by several mV with the pulse. The map then
settled 400 nA pulses at 0.618 V of VAGC against about 0.59 V on transistors, ran out of VAGC at
1 uA where the transistor channel regulates at 0.649 V, and the distortion figure read 7.8 dB
worse than a transistor run at the same VAGC. Fix: the map and the distortion figure take TIA_OUT
from the DC solution of both node equations (static_output). At 1 uA the map now regulates at
0.670 V, and its distortion at 400 nA peak is within 0.9 dB of the transistors.

**The model's gain at maximum gain read 0.5 dB high at fast_hot.** Once the trim segments sat at
FB's end, the model agreed with the transistors within 0.50 dB at maximum gain at fast_hot, against
0.07 dB before (clean-clone CI run of commit 1f19acb). Cause: the feedback sweep forces FB, so it
also reads the gate current of the trim switch that is on, 2.6 nA there, which now enters FB beside
Rf. The cubic was forced through the origin and bent to absorb that offset, so Rf's slope at the
45 mV operating point read 0.6 dB high. Fix: the fit takes a constant beside the cubic and leaves it
out, since the amplifier's output supplies that current in the closed loop. The maximum-gain setting
then agrees within 0.09 dB at every corner (CI run of commit 610a5d4).

**MT's distortion stays at -26 dBc.** At the settled gain for 400 nA MT carries most of the feedback
current, and the AGC fixes the swing at TIA_OUT near 37 mV peak to peak whatever the light, so the
second harmonic is about V/(4 Vov). Three attempts ran at tt on the schematic, each with the model's
distortion row and `make review-distortion` at the VAGC that the model settles 400 nA to:

| Attempt | Model thd_dbc | Transistors HD2, HD3 (dBc) | range_db | bw_khz, both ends | pm_deg, lowest | in_pa_rthz | settle_ms |
|---|---|---|---|---|---|---|---|
| None (MT 2 um by 8 um) | -25.76 | -26.73, -48.44 | 30.60 | 59.8, 584.9 | 86.98 | 0.1583 | 2.5, 7.5 |
| MT as two series units of 4 um by 8 um | -25.70 | -26.64, -48.15 | 31.40 | 60.0, 588.1 | 84.87 | 0.1596 | 2.5, 6.5 |
| MT of 2 um by 16 um, replicas alike | -30.56 | -31.24, -57.05 | 26.51 | 59.8, 501.6 | 85.90 | 0.1584 | 2.5, 9.5 |
| MT's gate from FB through 0.15 pF, DC from VAGC through 100 MOhm | -25.89 | -28.67, -52.72 | 30.31 | 60.1, 577.5 | 85.95 | 0.1584 | 2.5, 5.5 |

- Series units with one gate are one longer device, so the square term does not move.
- Halving MT's W/L doubles its overdrive at the settled gain and takes 5 dB off HD2, at 4 dB of gain
  range at tt and more at slow_cold, where the top of VAGC would need more than the supply.
- The bootstrap's time constant (about 40 us) is too short for a 1 kHz sine, so only a quarter of the
  gate drive arrives; the static model does not cover it. A time constant of 1 ms needs gigaohms.
None reaches -40 dBc, so MT stays at 2 um by 8 um and the stretch row stays open.

## Open

- **Top of VAGC lower in MT resistance than planned.** The replica of IN in agc_integrator is fed
  from the rppd reference while M1 is biased from rhigh, and it sits 8 to 35 mV under IN. In the
  integrator's own bench MT reads 59 to 76 kOhm at the top, but tia_core at slow_cold gives only
  22.7 kOhm of transimpedance there, so MT sits under 50 kOhm. The range (27.6 to 33.6 dB) and the
  sign of the transimpedance hold; the model's agreement at the top setting is still to be shown.
- **POR on a slow supply ramp.** With a 10 ms ramp the POR falls about 2 ms after the references
  start, while VDD is still near 0.6 V, and at fast_hot on the 1 us ramp the delay is 0.8 ms.
- **Spread of the regulated peak with mismatch.** After the timed sink the charge path has the rest
  of the pulse to re-acquire the peak, and it stops short of it by an amount that its current and
  the pulse's droop set, so the regulated peak spreads with mismatch. out_pk_mv spans 156 to 188 mV
  at tt and 167 to 199 mV at slow_cold over the ten samples (limit 212 mV).
- **Power-on reset after a supply dip.** See the bias notes: the reset does not re-arm, and the
  supply detector tried so far broke the channel's operating point.
- **Droop at fast_hot.** The idle stacks on the hold (the reset, four clamp stacks and the
  re-acquisition stack) leak at ff, 70 C, and the hold droops 41 mV a period where the bleed alone
  gives 16 mV. The regulated peak rises with it, to 142 mV at 400 nA against 128 mV before the
  clamp had four stacks, and amp_ratio_db at fast_hot is 1.12 dB.
