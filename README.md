# griplight-tia

griplight-tia is a microwatt optical receiver channel for a wearable photoplethysmography chip on
IHP SG13G2. It turns the pulsed current of a photodiode into a differential voltage for the chip's
ADC. A shunt-feedback TIA sets 120 dBOhm at maximum gain, and its feedback is an rhigh resistor in
parallel with a long triode NMOS (MT) whose gate the AGC drives, so the gain moves without switching
while one feedback capacitor keeps the loop stable. A post amplifier adds 12 dB and removes the
ambient level, an AGC loop holds the settled pulse peak at VREF, and two source followers drive the
ADC's 2 pF sampling capacitors. The whole channel draws about 7.4 uW at 1.2 V.

```
                TRIM3..0          VAGC <-------------------------------------+
                   |               |                                         |
           +-------+---------------+------+                                  |
           | Rf: rhigh, 4-bit trim || MT  |                                  |
           | Cf: 2.5 pF cap_cmim          |                                  |
           +------------------------------+                                  |
  IN --+-->| tia_core: M1, cascode, PMOS load |-- TIA_OUT --+----------+      |
       |   +----------------------------------+             |          |      |
  photodiode                                  R_LP, C_LP ---+          |      |
                                                   | REF               |      |
                                          +--------v-------------------v--+   |
                                          | postamp: degenerated PMOS pair |   |
                                          +---------------+----------------+   |
                                                 POP, PON |                    |
                                 +-----------------------+-------+            |
                                 |                               |            |
                          output_buffer                   peak_detector       |
                                 |                               | VPK        |
                          OUTP, OUTN (2 pF each)          agc_integrator <-- VREF
                                                                 +------------+
  bias: rhigh and rppd beta multipliers with start-up, POR, 100 nA references to every block
```

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside
the device. `cells/channel.sp` wires them.

| Cell | Contents |
|---|---|
| tia_core | long low-threshold M1 with an NMOS cascode; PMOS load of 25 unit fingers, cascoded, whose gate is filtered by 19 MOhm of rhigh and 10 pF of MIM so the bias noise stays out of TIA_OUT; Rf of rhigh unit bars with four NMOS trim bypass switches; MT (2 um by 8 um); Cf. Drawn by layout/tia_core.py (18807 um2) |
| postamp | PMOS pair with rhigh degeneration and rhigh loads, gain 4; baseline filter of 32 MOhm rhigh and 17 pF with a fast-settle switch |
| peak_detector | current-mode error between POP - PON and the held peak, rectified into a 10 pF hold, both pairs linear past the post amplifier's saturated swing; 150 pA bleed from the rppd reference; clamp at about 1.3 VREF with four sink stacks; at each pulse a sink of 40 nA, timed to about 10 us from the same reference, takes about 40 mV off the hold and the charge path re-acquires the pulse's own peak; reset |
| agc_integrator | transconductor from VPK and VREF into 72 pF (about 3.8 ms at tt); attack path that mirrors a copy of the hold's charge current (at most 40 nA) from VDD into VAGC while the hold is above about 1.25 VREF; VAGC held between a bottom and a top set by replicas of MT |
| bias | weak-inversion beta multipliers with rhigh (constant gm) and rppd (AGC timing), each with a start-up valid in DC; about 2 ms power-on reset |
| output_buffer | two PMOS source followers, each in its own n-well tied to its source |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | photodiode cathode; light draws current out of IN |
| OUTP, OUTN | output | to the ADC's sampling capacitors, 2 pF each; OUTP - OUTN rises with light |
| VREF | input | AGC target for the pulse peak at POP - PON, 150 mV, driven through 10 kOhm |
| TRIM3 to TRIM0 | input | static gain trim code at CMOS levels, chosen at 27 C for 120 dBOhm |

## Results

The table below is the spec table of `signoff run signoff/griplight.toml` on commit fe76499
(SIGNOFF OPEN), at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives)
and fast_hot (ff, 1.32 V, 70 C, bcs passives), with ten fixed-seed mismatch samples at tt, or at
slow_cold where a row says so. Every bench that holds tia_core simulates its extraction from
build/gds/tia_core.gds (capacitance only); the other blocks are their schematics with estimated wire
loads. signoff's own table and values.csv label every row of this configuration "schematic"; the
netlist column below says what was simulated, as each run's cells.spice shows.

| Row | Limit | Worst | Where | Range over runs | tia_core | Status |
|---|---|---|---|---|---|---|
| zt_max, transimpedance at maximum gain, 1 kHz | 117 to 123 dBOhm | 118.93 | fast_hot | 118.93 to 120.41 | extracted | met |
| gain_range | at least 20 dB | 27.0 | fast_hot | 27.0 to 32.8 | extracted | met |
| bandwidth, both ends of the range | at least 40 kHz | 52.5 | slow_cold | 52.5 to 629 | extracted | met |
| phase_margin, five AGC settings | at least 45 deg | 86.8 | tt | 86.8 to 93.0 | extracted | met |
| input_noise at 10 kHz | at most 1 pA/rtHz | 0.193 | fast_hot | 0.146 to 0.193 | extracted | met |
| function_typical, out_pk_mv | 106 to 212 mV | 169.7 | tt | | extracted | met |
| function, out_pk_mv | 106 to 212 mV | 179.9 | slow_cold | 160.6 to 179.9 | extracted | met |
| function_mismatch | 106 to 212 mV | 195.3 | tt sample 3 | 158.8 to 195.3 | extracted | met |
| agc_ratio | -3 to 3 dB | 1.89 | fast_hot | 0.71 to 1.89 | extracted | met |
| agc_ratio_mismatch | -3 to 3 dB | 2.37 | tt sample 3 | 0.31 to 2.37 | extracted | met |
| agc_settle | at most 20 ms | 14.5 | fast_hot | 1.5 to 14.5 | extracted | met |
| power at 1.2 V | at most 12 uW | 7.00 | tt | | extracted | met |
| startup, reference current | at least 10 nA | 66.0 | slow_cold | 66.0 to 170.6 | not held | met |
| model_agreement | at most 1 dB | | | | | not built (pending) |
| distortion (stretch) | at most -40 dBc | | | | | not built |
| supply_rejection (stretch) | at least 40 dB | 43.3 | slow_cold | 43.3 to 45.5 | extracted | met |
| agc_mid_settle (project row) | at most 20 ms | 15.5 | fast_hot | 2.5 to 15.5 | extracted | met |
| agc_undershoot (project row) | at most 3 dB | 0.0001 | slow_cold | 0 to 0.0001 | extracted | met |
| agc_undershoot_mismatch (project row, slow_cold) | at most 3 dB | 0.45 | slow_cold sample 3 | 0 to 0.45 | extracted | met |
| agc_settle_mismatch (project row, slow_cold) | at most 20 ms | 22.5 | slow_cold samples 3 and 4 | 3.5 to 22.5 | extracted | missed (pending) |
| startup_time (project row) | at most 10 us | 5.37 | slow_cold | 0.65 to 5.37 | not held | met |
| bottom_loop_stability (project row) | at most 23 % overshoot | 0.18 | fast_hot | 0.006 to 0.18 | extracted | met |
| track_loop_stability (project row) | at most 23 % overshoot | 0.010 | fast_hot | 0 to 0.010 | extracted | met |
| clamp_loop_stability (project row) | at most 23 % overshoot | 0.13 | slow_cold | 0 to 0.13 | extracted | met |

The model bench came after that run. Its rows from `signoff sim signoff/griplight.toml model`
on commit 3aa6c57, one corner at a time, are below. doc/model.md gives the rest of its figures.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| model_agreement, worst Zt error at five AGC settings | at most 1 dB | 0.353 | 0.484 | 0.215 | met |
| model_bandwidth (project row), model at maximum gain | at least 40 kHz | 59.4 | 52.5 | 74.5 | met |
| distortion (stretch), model at 400 nA | at most -40 dBc | -26.5 | -24.6 | -27.6 | missed |

Both planted faults of the channel were caught in the same run: Cf entered as 25 pF in the
schematic and the drawn MIM fails bandwidth, and the start-up device's gate left on VSS fails
startup_time. `signoff run signoff/tia_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match,
extraction, the row core_zt_max on the core alone (119.9, 120.6 and 118.8 dBOhm at tt, slow_cold and
fast_hot), and the planted gap in MT's gate strap caught by LVS. The drawn core is 18807 um2.
`.ci/run` on a clean clone of commit 0111345, whose circuits, benches and configurations are those
of fe76499 and of this landing, reproduced every value of values.csv to the last digit and took
17 min 13 s of wall time on 8 cores. It ended SIGNOFF OPEN for the channel, on model_agreement and
agc_settle_mismatch, both in `signoff/pending`, and SIGNOFF PASS for tia_core.

## Model records on transistors

The Python model gives three records that are too long for CI: the AGC transfer from 10 nA to 1 uA
of pulse current, the TIA's linearity from 50 to 450 nA at the settled gain, and harmonic distortion
against amplitude. We check each at one point with a transistor bench outside CI, on the extracted
core like the sign-off. The TIA benches hold tia_core in its fixture with VAGC driven through 10 kOhm
from a bench source, after the trim search has run with the integrator holding VAGC at its bottom.

| Target | Bench | Stimulus | Figures |
|---|---|---|---|
| `make review-agc-point PEAK_CURRENT=1u` | review_agc_point | whole channel from power-up, 30 pulses of 50 us at 1 kHz on 50 nA ambient | out_pk_mv (mean of pulses 26 to 30), settle_ms (from power-up, 0.5 dB band), undershoot_db, vagc_v (mean over the last period), reset_release_ms |
| `make review-distortion VAGC=0.585 AMPLITUDE=200n` | review_distortion | light of 1 kHz from zero to twice the amplitude on the 50 nA ambient, 10 periods | fundamental_mv, thd_dbc (harmonics 2 to 5), hd2_dbc, hd3_dbc, baseline_drift_pct |
| `make review-linearity VAGC=0.585` | review_linearity | .dc of the photocurrent from 50 to 450 nA in 1 nA steps | linearity_pct, zt_low_kohm and zt_high_kohm (slope at 50 and 450 nA) |

The distortion figures come from an FFT over the last four whole periods, resampled at 1024 points
a period from a transient held at 0.5 us steps. linearity_pct is the worst deviation from the
least-squares line, in percent of the output span. Pulses that start under the power-on reset
(about 2 ms) are left out of the settling band and the undershoot, because the reset holds the output
near zero.

The default VAGC of 0.585 V is where the loop holds 400 nA pulses at tt. It is the mean of
v(xchan.vagc) over the period of pulse 60 in the nominal channel run at tt on commit d6dc762
(`signoff sim signoff/griplight.toml channel --corner tt --samples 0`, the run of `make channel`),
whose last point at 61 ms reads 0.583 V.

The runs below were made at tt on commit 888d20c.

| Run | out_pk_mv | settle_ms | undershoot_db | vagc_v |
|---|---|---|---|---|
| `make review-agc-point` (1 uA) | 171.8 | 21.5 | 0.003 | 0.647 |
| `make review-agc-point PEAK_CURRENT=10n` | 39.4 | 2.5 | 0.058 | 0.359 |

| Run | fundamental_mv | thd_dbc | hd2_dbc | hd3_dbc |
|---|---|---|---|---|
| `make review-distortion` (200 nA, 50 to 450 nA) | 21.71 | -25.0 | -25.1 | -45.3 |
| `make review-distortion AMPLITUDE=100n` (50 to 250 nA) | 9.69 | -32.7 | -32.7 | -60.4 |

`make review-linearity` gave linearity_pct of 4.18 %, with a small-signal Zt of 88.6 kOhm at 50 nA
and 139.6 kOhm at 450 nA.

- At 1 uA the output stays between 600 and 680 mV for pulses 3 to 16 while VAGC climbs, and the run
  settles only at pulse 22 (21.5 ms from power-up). The specification's settling row covers 40 and
  400 nA only.
- At 10 nA the held peak stays near 35 mV, below VREF, so VAGC stays at its bottom (0.359 V) and the
  channel runs at maximum gain. Every figure still has a value. settle_ms then marks the first pulse
  after the power-on reset, which is released at 1.98 ms.
- At the gain settled for 400 nA, the TIA alone gives -25.0 dBc of distortion for light from 0 to
  400 nA. It is mostly second harmonic, as Zt rises from 88.6 to 139.6 kOhm over that span. This
  misses the specification's stretch row for distortion (at most -40 dBc at 400 nA peak, model) by
  15 dB.

## Running it

The machine needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 and the `signoff` command, which is the project's sign-off tool. These two commands do all
the set-up (the Python packages of `requirements.txt`, and the drawn core) and then run:

```
make channel    # the 60-pulse channel bench at tt, printing its figures and drawing doc/channel_tt.png
make test       # the tests of the measurement and plot packages
```

`make channel` runs the nominal channel alone (no mismatch samples) into build/signoff/channel-tt,
then draws OUTP - OUTN, VPK and VAGC over the run into doc/channel_tt.png. The datasheet's other
plots come from the model bench's tables, one run folder for each corner:

```
python3 -m griplight.plots zt tt=DIR slow_cold=DIR fast_hot=DIR --out doc/zt.png --command "..."
python3 -m griplight.plots noise tt=DIR slow_cold=DIR fast_hot=DIR --out doc/noise.png --command "..."
python3 -m griplight.plots agc_transfer tt=DIR --out doc/agc_transfer.png --command "..."
```

Each DIR holds zt_compare.csv, noise_spectrum.csv or agc_transfer.csv, or the table itself is given.
`--command` is the command that made the run, and it is printed under the plot with the commit
(marked dirty when a tracked file other than a plot in doc/ has changed) and with
the netlist of each cell, as the run folder's cells.spice gives it. A missing file or column, a
value that is not a finite number or an empty table stops the script with a one-line reason and
no plot.

`make bench BENCH=model CORNER=tt` runs the model bench, which fits the channel model to block
runs of that corner and compares it with tia_core at five AGC settings. `make records` runs the
model's long records (AGC transfer, linearity and distortion) from one model run at tt into
build/records, and `make records-plot` draws doc/agc_transfer.png from the first. doc/model.md
gives their results and their check against the transistors. `make layout` draws tia_core
from the kit's PCells with KLayout into build/gds/tia_core.gds, which
both configurations read, and `make layout-picture` redraws doc/tia_core_layout.png from it.
`make bench BENCH=tia_ac CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs
the whole sign-off of the channel (`signoff run signoff/griplight.toml`). `.ci/run` also runs
`signoff run signoff/tia_core.toml`, which judges the drawn core's DRC, LVS, extraction and one row
on the core alone. The `review-*` targets run the checks outside CI that doc/design_review.rst
records. Only a run whose last line is SIGNOFF PASS is signed off. While anything stands in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the findings of the plan's review, with the run that covers each.
- doc/failures.md: the design failures met, with cause and fix.
- doc/channel_tt.png: the 60-pulse channel run at tt, drawn by `make channel`.
- doc/model.md: the channel model, the block runs it is fitted to, its comparison with the
  transistors, and its long records.
- doc/agc_transfer.png: the model's AGC transfer at tt, drawn by `make records-plot`.
- signoff/pending: what is not built or not met yet, with the reason.
