# griplight-tia

griplight-tia is a microwatt optical receiver channel for a wearable photoplethysmography chip on
IHP SG13G2. It turns the pulsed current of a photodiode into a differential voltage for the chip's
ADC. A shunt-feedback TIA sets 120 dBOhm at maximum gain, and its feedback is an rhigh resistor in
parallel with a long triode NMOS (MT) whose gate the AGC drives, so the gain moves without switching
while one feedback capacitor keeps the loop stable. A post amplifier adds 12 dB and removes the
ambient level, an AGC loop holds the settled pulse peak at VREF, and two source followers drive the
ADC's 2 pF sampling capacitors. The whole channel draws about 7 uW at 1.2 V.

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
| peak_detector | current-mode error between POP - PON and the held peak, rectified into a 10 pF hold; 150 pA bleed from the rppd reference; clamp at about 1.3 VREF; at each pulse a timed sink takes about 40 mV off the hold and the charge path re-acquires the pulse's own peak; reset |
| agc_integrator | transconductor from VPK and VREF into 72 pF (about 3.8 ms at tt), attack path fed by a copy of the hold's charge current while an overload pulse charges the hold above about 1.6 VREF; VAGC held between a bottom and a top set by replicas of MT |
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

## Running it

The machine needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 and the `signoff` command, which is the project's sign-off tool. These two commands do all
the set-up (the Python packages of `requirements.txt`, and the drawn core) and then run:

```
make channel    # the 60-pulse channel bench at tt, printing its figures
make test       # the tests of the measurement package
```

`make bench BENCH=model CORNER=tt` runs the model bench, which fits the channel model to block
runs of that corner and compares it with tia_core at five AGC settings. `make layout` draws tia_core from the kit's PCells with KLayout into build/gds/tia_core.gds, which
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
- doc/model.md: the channel model, the block runs it is fitted to, and its comparison with the
  transistors.
- signoff/pending: what is not built or not met yet, with the reason.
