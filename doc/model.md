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
- Rf is a cubic fitted to the sweep at VAGC = 0, beside a constant that it leaves out: the sweep
  forces FB, so it also reads the gate current of the trim switches that are on, which enters FB
  beside Rf and which the amplifier supplies in the closed loop.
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

- The pulse at POP - PON is the post amplifier's mid-band gain (at 10 kHz) times the step of
  TIA_OUT from 50 nA to 50 nA plus the pulse current, from the DC solution of the two node
  equations at that VAGC (static_output), so IN falls with the pulse as it does on transistors.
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

From the model bench in `signoff run signoff/griplight.toml` on commit 8c7057e (extracted tia_core,
schematic of the other blocks), the run of the README's table.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| zt_error_db (worst setting) | 0.353 (5) | 0.485 (5) | 0.219 (5) |
| bw_khz, model / transistor | 59.42 / 59.43 | 52.50 / 52.47 | 74.51 / 74.90 |
| zt_max_dbohm, model | 120.22 | 120.42 | 119.00 |
| thd_dbc (thd_vagc_v) | -25.8 (0.591 V) | -23.9 (0.666 V) | -26.9 (0.515 V) |
| thd_in_held_dbc | -21.4 | -17.8 | -23.7 |
| input noise at 10 kHz, model / transistor (pA/rtHz) | 0.158 / 0.157 | 0.147 / 0.146 | 0.192 / 0.194 |
| noise_error_db, 10 Hz to 1 MHz | 1.02 | 0.78 | 1.18 |
| mt_fit_error_pct | 3.95 | 3.95 | 4.14 |
| post_40na_mv / post_400na_mv | 159.8 / 156.1 | 168.2 / 167.8 | 136.1 / 159.7 |
| agc_settle_ms, power-up / step | 0.5 / 7.5 | 0.5 / 9.5 | 0.5 / 8.5 |
| agc_undershoot_db | 0.17 | 0.65 | 0.01 |

model_agreement and model_bandwidth are met at all three corners. The distortion stretch row is
missed by 13 to 16 dB. At the gain that 400 nA pulses settle to, MT carries most of the feedback
current and swings about 37 mV, more than Ut, so the second harmonic dominates.

The planted Cf fault (25 pF for 2.5 pF, in the schematic and the drawn MIM) is caught by
model_bandwidth as well as by bandwidth. In the same sign-off run the model's bandwidth under the
patch was 5.22 kHz at slow_cold, against 5.24 kHz on transistors.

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

The linearity and distortion records, like the bench's distortion figure and the loop map, include
the amplifier's DC gain. At DC the output node gives gm0 dV(IN) + Go dV(TIA_OUT) + dI = 0, so IN falls
by about dI/gm0 as light rises, and TIA_OUT follows the feedback voltage less that fall. At the
settled gain gm0 (42.6 uS at tt and VAGC 0.618 V, in the model run at tt on commit 52ad293, whose
tia_core is the one above) is only about 3.5 times the feedback conductance, so
the fall is not small: the model's Zt at 50 nA there is 60.4 kOhm with it and 84.9 kOhm without it.
The records solve the two node equations with the amplifier linear about its operating point at
the ambient (model.py, static_output), and a test holds the slope of that solution to the
transimpedance at zero frequency. thd_held_dbc gives the distortion with IN held still.

### Results at tt

From `make records` on commit 8c7057e, with its model run `signoff sim signoff/griplight.toml model
--corner tt --out build/signoff/model-tt` on the same commit. The map settles to VAGC = 0.5912 V for
400 nA pulses, and both TIA records run there.

- The loop regulates from 39.8 nA to 1 uA, where the settled amplitude stays within 156.1 to
  159.6 mV (0.19 dB). Below 39.8 nA VAGC stays at its bottom (0.3594 V). The settle time is 10.5 ms
  at 50 nA and 13.5 ms at 1 uA, and VAGC reaches 0.6695 V at 1 uA, under its top of 0.6866 V.
- Linearity is 3.81 % of the span, with Zt rising from 81.8 to 123.8 kOhm. With IN held still it
  would be 6.64 %.
- THD rises from -48.5 dBc at an amplitude of 20 nA to -25.8 dBc at 200 nA (light from 0 to 400 nA),
  and it is almost all second harmonic. With IN held still it would be -21.4 dBc.

### Check against transistors

Each record was checked at one point with its review bench at tt, on the extracted core:
review-distortion and review-linearity on commit 8c7057e, review-agc-point on commit c56e686,
whose circuits are those of 8c7057e. VAGC was set to 0.591 V, the model's value above, rounded.

| Record | Point | Figure | Model | Transistors | Model less transistors |
|---|---|---|---|---|---|
| AGC transfer | 1 uA | settled amplitude (mV) | 156.1 (POP - PON) | 166.7 (OUTP - OUTN) | -10.6 (-0.57 dB) |
| AGC transfer | 1 uA | settle_ms | 13.5 | 10.5 | +3.0 |
| AGC transfer | 1 uA | undershoot_db | 0.000 | 0.000 | 0.000 |
| AGC transfer | 1 uA | VAGC (V) | 0.6695 | 0.6492 | +0.020 |
| Linearity | 50 to 450 nA, VAGC 0.591 V | linearity_pct | 3.81 | 3.41 | +0.40 |
| Linearity | 50 nA | Zt (kOhm) | 81.8 | 82.3 | -0.5 (-0.7 %) |
| Linearity | 450 nA | Zt (kOhm) | 123.8 | 120.1 | +3.7 (+3.1 %) |
| Distortion | A = 200 nA, VAGC 0.591 V | thd_dbc | -25.8 | -26.7 | +0.9 dB |
| Distortion | A = 200 nA | hd3_dbc | -46.3 | -48.3 | +2.0 dB |
| Distortion | A = 200 nA | fundamental (mV) | 19.67 | 19.54 | +0.13 (+0.7 %) |

The transistor figures come from these commands:

```
make review-agc-point PEAK_CURRENT=1u
make review-distortion VAGC=0.591 AMPLITUDE=200n
make review-linearity VAGC=0.591
```

- The output followers' gain is 0.997, so POP - PON and OUTP - OUTN differ by well under 1 %. The
  map regulates POP - PON to its own detector's reading, which it takes as instantaneous, so its
  settled level sits 0.6 dB under the channel's.
- The map settles 3 ms slower at 1 uA. It takes the attack and the charge path from DC tables,
  while on transistors the attack acts through each overload pulse.
- The TIA records agree at 50 nA and move apart towards 450 nA, where the model's Zt is 3 % high.
  The amplifier is linear in the model, so M1's own curvature over the few mV that IN falls is not
  in it.
- Before the map took IN's fall into the pulse amplitude (commit 52029bd), its pulse at 1 uA was
  twice the transistors' and VAGC ran to its top, and the distortion figure held IN still and read
  5 to 8 dB above the transistors.

## Limits of the model

- MT's fit leaves up to 4 % of a curve's peak. The worst Zt error sits at the top of VAGC, where MT
  sets Zt alone.
- The distortion covers the feedback network's static nonlinearity at low frequency with the
  amplifier's DC gain, but not the amplifier's own curvature.
- The AGC map takes the detector's DC characteristics as instantaneous and the timed sink as a
  constant current. It does not model the post amplifier's baseline droop during a pulse or the
  output followers.
