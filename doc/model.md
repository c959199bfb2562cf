# Channel model

The model describes the TIA core and the AGC loop with a few equations whose constants come from
block simulations at the corner being judged. It is fitted and checked by the `model` bench, a
command bench that runs three decks through the corner's header and cells, fits the model, and
compares it with a closed-loop .ac of tia_core that the fit never sees. The code is
griplight/model.py (equations and fits) and griplight/model_bench.py (decks, reading, comparison).

## Block simulations

| Deck | Loop | Runs | Gives |
|---|---|---|---|
| model_core | DC closed through 1 TH, FB and IN held at AC ground through 1 F | .ac with IN driven, with FB driven, with a current into TIA_OUT, at both ends of VAGC; .noise from 10 Hz to 1 MHz at the bottom; .dc of V(FB) - V(IN) from -50 to 150 mV at VAGC 0 and at eight levels from the bottom to the top, with IN and FB held by sources | a(s), Yo(s), IN's and FB's admittances, the post amplifier's gain, each device's output noise, the feedback's static I-V |
| model_agc | peak_detector and agc_integrator alone, VPK held by a source | .dc of VPK with no pulse and with a 0.45 V error, .dc of the error at VPK = VREF, .ac of VPK and VAGC, a 120 mV pulse under the held level | bleed, clamp, charge limit, charge against error, hold and integrator capacitance, integrator output and attack current, the timed sink, the ends of VAGC |
| model_compare | closed | the trim search and the five settings of tia_loop, .ac from 10 Hz to 10 MHz at each, .noise at the bottom | the transistor Zt and input noise for the comparison |

Every deck runs the same 27 C trim search as the other tia_core benches, so Rf is the trimmed one.
The decks write plain tables and echo their scalars, and the bench fails on any ngspice error, a
missing end marker, a garbled table or a fit outside its tolerance.

## Transimpedance

We write the core as two nodes, IN and TIA_OUT (which is FB in the closed loop), and solve

```
[ s Cin + G_in + s Cf        -(G_fb + s Cf)               ] [V_in ]   [-I]
[ gm(s) - G_in - s Cf        Yo(s) + s Cfb + G_fb + s Cf  ] [V_out] = [ 0]
```

for a current I that light draws out of IN, so Zt = V_out / I. This is the project's own
derivation, from Kirchhoff's current law at both nodes with a small-signal transconductor gm(s)
from IN into TIA_OUT.

- G_in and G_fb are the feedback network's conductances seen from IN and from FB. Rf gives its
  slope at the operating point to both. MT gives its source conductance to G_in and its drain
  conductance to G_fb. They differ because 50 nA of ambient already puts up to 50 mV across MT.
- The operating point solves I_Rf(v) + I_MT(VAGC, V_IN, V_IN + v) = 50 nA for v.
- Rf is a cubic fitted to the sweep at VAGC = 0.
- MT is the long-channel charge model of Enz and Vittoz (Charge-Based MOS Transistor Modeling, the
  long-channel static model), I = Ispec [F((Vp - V_S)/Ut) - F((Vp - V_D)/Ut)] with
  F(x) = ln^2(1 + e^(x/2)) and Vp = (VAGC - VT0)/n, fitted by least squares to the eight sweeps
  with IN held at its closed-loop level.
- gm(s) = gm0 (1 - s/wz)/(1 + s/wp) and Yo(s) = Go (1 + s/wz1)/(1 + s/wp1) (1 + s/wz2)/(1 + s/wp2)
  + s Co, as for a cascode stage (Razavi, Design of Analog CMOS Integrated Circuits, chapter 6). The
  low doublet is the post amplifier's baseline filter on TIA_OUT. Yo is fitted to the output
  impedance and gm(s) to a(s) Yo(s), both up to 3 MHz.
- Cin (photodiode included), Cf and Cfb come from the driven-port admittances. TIA_OUT's own
  coupling to IN is multiplied by the open-loop gain in the open-loop run, so a linear fit of
  IN's admittance against s and s (1 - a(s)) separates it, and it is added to Cf.
- The amplifier and the capacitances are fitted at both ends of VAGC and interpolated linearly in
  VAGC between them.

With gm0 taken to infinity the solution is Zt = 1/(G_fb + s Cf), which is Rf || MT || Cf, and a test
holds the model to that.

## Input noise

Each noise source is carried to TIA_OUT through the same matrix and divided by Zt.

- Rf and MT give a current between FB and IN of 4kT (G_Rf + (g_S + g_D)/2). The mean of MT's two
  conductances is its channel conductance near Vds = 0, whose thermal noise is 4kT g (Enz and
  Vittoz, the chapter on noise).
- M1's noise is a voltage at its gate, e_n^2 = e_w^2 (1 + f_e/f). It enters TIA_OUT as gm(s) e_n,
  which is the familiar e_n times the input admittance once referred to IN.
- The load, the cascodes and the bias give a current into TIA_OUT, i_o^2 = i_w^2 + k_o/f +
  (i_b^2 + k_b/f)/(1 + (f/f_b)^2). The last term is the bias noise through the load's gate filter.

The open-loop .noise gives each device's share at TIA_OUT. We divide M1's fingers (the NMOS in
tia_core whose gate is IN) by |a|^2 for e_n, and the rest by |Zo|^2 for i_o. The feedback devices
give nothing there, because both of their ends are at AC ground.

## Distortion

Light draws 0 to 400 nA from IN on top of 50 nA of ambient, so the stimulus is a sine of 200 nA
amplitude on 250 nA. The model solves the two node equations at DC for each point of one period
(model.py, static_output): the feedback's static I-V of Rf || MT, and the amplifier linear about its
operating point at the ambient, so IN falls by about dI/gm0 as light rises. Harmonics 2 to 10 of
TIA_OUT over that period give thd_dbc. The VAGC used is the one that the model's own AGC map
settles to for 400 nA pulses (thd_vagc_v). thd_in_held_dbc gives the same with IN held still, which
overstates the distortion by 5 to 8 dB because gm0 at that gain is only a few times the feedback's
conductance.

## AGC loop

The map steps the hold voltage and VAGC through one period of 1 ms at a time, from the start of one
pulse to the next. This is the project's own construction from the block currents.

- The pulse at POP - PON is the post amplifier's mid-band gain (at 10 kHz) times the step of the
  feedback voltage from 50 nA to 50 nA plus the pulse current.
- During the 50 us pulse the hold moves by (I_charge + I_idle(VPK) - I_sink)/C_hold in 0.5 us
  steps. I_charge is the lower of the charge against the error and the charge limit at that VPK.
  I_idle is the bleed and clamp. I_sink is the timed sink, taken as a constant current whose
  charge and peak match the pulse run.
- The integrator adds its output current against VPK, and the attack current scaled by the share
  of the charge limit in use, into C_int. Between pulses only the bleed, the clamp and the
  integrator act, in 10 us steps. VAGC is held between its ends.
- The settle time and undershoot use the same rules as the channel bench (0.5 dB band, final
  amplitude the mean of the last five pulses).

A map whose loop gain from pulse to pulse is under 2 settles, and one over 2 does not, which the
tests check on the linear map x(k+1) = x(k) - L (x(k) - x*).

The map gives the amplitude at POP - PON. The output followers and the ADC load are not in it.

## Comparison and figures

The transistor Zt and the model are compared at the five VAGC settings of tia_loop (bottom, top and
three levels in equal steps of Zt at 1 kHz). The band of each setting runs from 10 Hz to that
setting's own -3 dB frequency on transistors, which reaches 600 kHz at the top. zt_error_db is the
worst |model - transistor| in dB over the five bands.

| Figure | Meaning |
|---|---|
| zt_error_db | worst Zt error over the five settings (row model_agreement, at most 1 dB) |
| bw_khz | model's -3 dB bandwidth at maximum gain (row model_bandwidth, at least 40 kHz) |
| thd_dbc | harmonic distortion at 400 nA peak at the settled VAGC (stretch row distortion) |
| zt_max_dbohm | model's Zt at 1 kHz at maximum gain |
| noise_pa_rthz, noise_transistor_pa_rthz | input noise at 10 kHz, model and transistor |
| noise_error_db | worst noise error from 10 Hz to 1 MHz |
| mt_fit_error_pct | worst MT fit residual, in percent of each curve's peak |
| post_40na_mv, post_400na_mv, agc_ratio_db | settled POP - PON amplitude from the map |
| agc_settle_ms, agc_undershoot_db | map settle times after power-up and after the 40 to 400 nA step, and the dip after the step |

The bench also writes zt_compare.csv, noise_spectrum.csv, model_parameters.json and agc_map.csv
(settled amplitude, settle time, undershoot and VAGC for 40, 100, 200 and 400 nA) into its run
folder.

## Results

From `signoff sim signoff/griplight.toml model --corner C` on commit 3aa6c57 (extracted tia_core,
schematic of the other blocks). The post amplifier's mid-band gain of the map is 3.95, 3.99 and 3.82.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| zt_error_db (worst setting) | 0.353 (5) | 0.484 (5) | 0.215 (5) |
| bw_khz, model / transistor | 59.42 / 59.43 | 52.50 / 52.47 | 74.49 / 74.88 |
| zt_max_dbohm, model | 120.22 | 120.42 | 119.00 |
| thd_dbc (thd_vagc_v) | -26.5 (0.618 V) | -24.6 (0.693 V) | -27.6 (0.541 V) |
| input noise at 10 kHz, model / transistor (pA/rtHz) | 0.158 / 0.157 | 0.147 / 0.146 | 0.192 / 0.193 |
| noise_error_db, 10 Hz to 1 MHz | 1.02 | 0.78 | 1.18 |
| mt_fit_error_pct | 3.9 | 3.9 | 4.1 |
| post_40na_mv / post_400na_mv | 164.2 / 159.9 | 173.2 / 171.7 | 140.0 / 161.3 |
| agc_settle_ms, power-up / step | 0.5 / 16.5 | 0.5 / 20.5 | 0.5 / 18.5 |
| agc_undershoot_db | 0.000 | 0.003 | 0.007 |

model_agreement and model_bandwidth are met at all three corners. The distortion stretch row is
missed by 12 to 15 dB. At the gain that 400 nA pulses settle to, MT sets the feedback alone and
carries 5 to 45 mV, a large share of its gate overdrive, so the second harmonic dominates.

The planted Cf fault (25 pF for 2.5 pF) is aimed at model_bandwidth as well. The model reads Cf from
the simulated FB-to-IN admittance, so the tt fit above with 22.5 pF added to Cf gives 6.2 kHz
instead of 59.4 kHz. The faults check itself was not run for this note, because it reruns the whole
specification first.

## Long records

Three records are too long for CI and run from the folder of one model run at tt. They refit the
model to the tables and logs in that folder with the bench's own fit functions, and they stop with
a one-line reason when a log, a table or a fit fails. The refit must also settle to the bench's own
VAGC for 400 nA pulses (model_parameters.json) within 0.1 mV, so a folder changed after its run is
caught.

| Target | Record | Points | Table (build/records) |
|---|---|---|---|
| `make record-agc-transfer` | loop map from power-up, 30 pulses | 21 pulse currents, 10 nA to 1 uA, ten a decade | agc_transfer.csv: ipk_na, settled_mv, settle_ms, undershoot_db, vagc_v, regulated |
| `make record-linearity` | DC transfer at the settled VAGC | 50 to 450 nA through the feedback in 1 nA steps | linearity.csv: light_na, tia_mv, in_mv, line_mv, deviation_pct, zt_kohm |
| `make record-distortion` | DC transfer at the settled VAGC, one period of a sine | amplitude A from 20 to 400 nA in 20 nA steps, on 50 nA + A | distortion.csv: amplitude_na, mean_na, fundamental_mv, thd_dbc, hd2_dbc, hd3_dbc, thd_held_dbc |

`make records` runs all three and fails at the end if any did. Each target runs the model bench
first when its run folder is missing or older than the circuits, benches or model code, and keeps
the printed output and the exit status in build/records/NAME.log. `make records-plot` draws
doc/agc_transfer.png from agc_transfer.csv.

The AGC map keeps every point. Where VAGC ends within 1 mV of its bottom or top the loop does not
regulate, and the row has regulated = 0 with the amplitude that the map gives at that end. A point
that has no settle time or undershoot is written as nan, and the record then exits non-zero.

The linearity and distortion records include the amplifier's DC gain, which the bench's distortion
figure leaves out. At DC the output node gives gm0 dV(IN) + Go dV(TIA_OUT) + dI = 0, so IN falls by
about dI/gm0 as light rises, and TIA_OUT follows the feedback voltage less that fall. At the settled
gain gm0 (42.6 uS at tt) is only about 3.5 times the feedback conductance, so the fall is not small.
The model's Zt at 50 nA and VAGC 0.618 V is 60.4 kOhm with it and 84.9 kOhm without it. The records
solve the two node equations with the amplifier linear about its operating point at the ambient
(model.py, static_output), and a test holds the slope of that solution to the transimpedance at zero
frequency. thd_held_dbc repeats the bench's form with IN held still.

### Results at tt

From `make records` on commit 52ad293, with the model run `signoff sim signoff/griplight.toml model
--corner tt --out build/signoff/model-tt` on the same commit. The map settles to VAGC = 0.6179 V for
400 nA pulses, and both TIA records run there.

- The loop regulates from 39.8 to 631 nA, where the settled amplitude stays within 159.9 to
  164.0 mV (0.22 dB). Below 39.8 nA VAGC stays at its bottom (0.3593 V). From 794 nA VAGC is at its
  top (0.6865 V), and the amplitude rises to 267.7 mV at 1 uA. The settle time grows from 11.5 ms at
  50 nA to 24.5 ms at 631 nA.
- Linearity is 1.82 % of the span, with Zt rising from 60.4 to 74.3 kOhm. With IN held still it
  would be 3.47 %.
- THD rises from -53.5 dBc at 20 nA to -23.2 dBc at 400 nA, and it is almost all second harmonic.
  At 200 nA it is -31.8 dBc, against -26.5 dBc with IN held still (the bench's thd_dbc).

### Check against transistors

Each record was checked at one point with its review bench at tt, on the extracted core. The
transistor runs were made on commit 5c80a70, whose circuits are those of 888d20c. VAGC was set to
0.618 V, the model's value above, rounded.

| Record | Point | Figure | Model | Transistors | Model less transistors |
|---|---|---|---|---|---|
| AGC transfer | 1 uA | settled amplitude (mV) | 267.7 (POP - PON) | 171.8 (OUTP - OUTN) | +95.9 (+3.9 dB) |
| AGC transfer | 1 uA | settle_ms | 24.5 | 21.5 | +3.0 |
| AGC transfer | 1 uA | undershoot_db | 0.000 | 0.003 | -0.003 |
| AGC transfer | 1 uA | VAGC (V) | 0.6865 (top) | 0.6472 | +0.039 |
| Linearity | 50 to 450 nA, VAGC 0.618 V | linearity_pct | 1.82 | 1.34 | +0.48 |
| Linearity | 50 nA | Zt (kOhm) | 60.4 | 60.5 | -0.1 (-0.15 %) |
| Linearity | 450 nA | Zt (kOhm) | 74.3 | 70.7 | +3.6 (+5.0 %) |
| Distortion | A = 200 nA, VAGC 0.618 V | thd_dbc | -31.8 | -34.3 | +2.5 dB |
| Distortion | A = 200 nA | hd3_dbc | -57.1 | -65.0 | +8.0 dB |
| Distortion | A = 200 nA | fundamental (mV) | 13.30 | 13.06 | +0.24 (+1.8 %) |

The transistor figures come from these commands:

```
make review-agc-point PEAK_CURRENT=1u
make review-distortion VAGC=0.618 AMPLITUDE=200n
make review-linearity VAGC=0.618
```

- The output followers' gain is 0.997, so POP - PON and OUTP - OUTN differ by well under 1 %.
- At 1 uA the transistor loop regulates at 0.647 V, while the map runs out of VAGC between 631
  and 794 nA. At 0.647 V the map's pulse for 1 uA would be 412 mV, so the transistor channel delivers
  much less than the static step of the feedback voltage at that current. The map takes the post
  amplifier as linear and the pulse as that static step.
- The TIA records agree at 50 nA and move apart towards 450 nA, where the model's Zt is 5 % high.
  The amplifier is linear in the model, so M1's own curvature over the 9.5 mV that IN falls is not
  in it.
- With IN held still, the bench's distortion figure is 7.8 dB above the transistors at the same
  VAGC. The stretch row distortion is judged on that figure.

## Limits of the model

- MT's fit leaves up to 4 % of a curve's peak. The worst Zt error sits at the top of VAGC, where MT
  sets Zt alone.
- The distortion covers only the feedback network's static nonlinearity at low frequency. The bench's
  figure holds IN still, and the long records add the amplifier's DC gain but not its curvature.
- The AGC map takes the detector's DC characteristics as instantaneous and the timed sink as a
  constant current. It does not model the post amplifier's baseline droop during a pulse or the
  output followers.
