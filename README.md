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
| tia_core | long low-threshold M1 with an NMOS cascode; PMOS load of 25 unit fingers, cascoded, whose gate is filtered by 19 MOhm of rhigh and 10 pF of MIM so the bias noise stays out of TIA_OUT; Rf of rhigh unit bars, its four trimmed segments at FB's end, each with an NMOS bypass switch; MT (2 um by 8 um); Cf. Drawn by layout/tia_core.py (19734 um2), with the load and its gate filter in one n-well on VDD |
| postamp | PMOS pair with rhigh degeneration and rhigh loads, gain 4; baseline filter of 32 MOhm rhigh and 17 pF (four MIMs) with a fast-settle switch. Drawn by layout/postamp.py (17974 um2) |
| peak_detector | current-mode error between POP - PON and the held peak, rectified into a 10 pF hold, both pairs linear past the post amplifier's saturated swing; 150 pA bleed from the rppd reference; clamp at about 1.3 VREF with four sink stacks; at each pulse a sink of 40 nA, timed to about 10 us from the same reference, takes about 40 mV off the hold and the charge path re-acquires the pulse's own peak; reset |
| agc_integrator | transconductor from VPK and VREF into 72 pF (about 3.8 ms at tt); attack path that mirrors a copy of the hold's charge current (at most 40 nA) from VDD into VAGC while the hold is above about 1.25 VREF; VAGC held between a bottom and a top set by replicas of MT |
| bias | weak-inversion beta multipliers with rhigh (constant gm) and rppd (AGC timing), each with a start-up valid in DC; about 2 ms power-on reset |
| output_buffer | two PMOS source followers, each in its own n-well tied to its source. Drawn by layout/output_buffer.py (1387 um2) |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | photodiode cathode; light draws current out of IN |
| OUTP, OUTN | output | to the ADC's sampling capacitors, 2 pF each; OUTP - OUTN rises with light |
| VREF | input | AGC target for the pulse peak at POP - PON, 150 mV, driven through 10 kOhm |
| TRIM3 to TRIM0 | input | static gain trim code at CMOS levels, chosen at 27 C for 120 dBOhm; the benches drive each input through 1 kOhm, a high one from VDD in psrr_trim_vdd and from a quiet source at VDD's level in every other row |

## Results

The table below is written by `python3 -m griplight.datasheet` from the spec table of the whole
sign-off run named in it, at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs
passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives), with ten fixed-seed mismatch samples at
tt, or at slow_cold where a row says so. Every bench that holds a drawn block (tia_core, postamp,
output_buffer) simulates its extraction from build/gds/BLOCK.gds (capacitance only), and the other
blocks are their schematics with estimated wire loads. signoff's own table labels every row of this
configuration "schematic"; the netlist column says what was simulated, read from each bench's deck
and cells.

<!-- results table: written by python3 -m griplight.datasheet -->
Figures of `signoff run signoff/griplight.toml` on commit 04c7b23. Each cell is the worst value at that corner, and the mismatch column the worst of the fixed-seed samples.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Mismatch, worst sample | Netlist |
|---|---|---|---|---|---|---|---|
| zt_max | 117 to 123 | dBohm | 119.8 | 120.4 | 118.9 |  | extracted postamp, tia_core |
| gain_range | at least 20 | dB | 30.19 | 32.83 | 27.03 |  | extracted postamp, tia_core |
| bandwidth | at least 40 | kHz | 62.27 | 52.62 | 75.01 |  | extracted postamp, tia_core |
| phase_margin | at least 45 | deg | 86.09 | 86.13 | 87.11 |  | extracted postamp, tia_core |
| input_noise | at most 1 | pA/rtHz | 0.1605 | 0.1454 | 0.1909 |  | extracted postamp, tia_core |
| function_typical | 106 to 212 | mV | 163.6 |  |  |  | extracted tia_core, postamp, output_buffer |
| function | 106 to 212 | mV | 163.6 | 176 | 140.6 |  | extracted tia_core, postamp, output_buffer |
| function_mismatch | 106 to 212 | mV |  |  |  | 136.4 (tt sample 7) | extracted tia_core, postamp, output_buffer |
| agc_ratio | -3 to 3 | dB | 0.7765 | 0.6992 | 1.022 |  | extracted tia_core, postamp, output_buffer |
| agc_ratio_mismatch | -3 to 3 | dB |  |  |  | 1.189 (tt sample 6) | extracted tia_core, postamp, output_buffer |
| agc_settle | at most 20 | ms | 7.5 | 7.5 | 8.5 |  | extracted tia_core, postamp, output_buffer |
| power | at most 12 | uW | 7.407 |  |  |  | extracted tia_core, postamp, output_buffer |
| startup | at least 10 | nA | 97.45 | 65.95 | 125.3 |  | schematic |
| model_agreement | at most 1 | dB | 0.3543 | 0.5053 | 0.2043 |  | model, fitted to the extracted core |
| distortion (stretch) | at most -40 | dBc | -25.8 | -23.87 | -26.93 |  | model, fitted to the extracted core |
| supply_rejection (stretch) | at least 40 | dB | 52.03 | 51.82 | 51.4 |  | extracted tia_core, postamp, output_buffer |
| agc_mid_settle | at most 20 | ms | 8.5 | 11.5 | 12.5 |  | extracted tia_core, postamp, output_buffer |
| psrr_extracted | at least 50 | dB | 52.03 | 51.82 | 51.4 |  | extracted tia_core, postamp, output_buffer |
| psrr_trim_vdd | at least 40 | dB | 53.83 | 52.78 | 53.85 |  | extracted tia_core, postamp, output_buffer |
| agc_undershoot | at most 3 | dB | 3.971e-05 | 0.0001169 | 0.0004441 |  | extracted tia_core, postamp, output_buffer |
| agc_undershoot_mismatch | at most 3 | dB |  |  |  | 0.9034 (slow_cold sample 10) | extracted tia_core, postamp, output_buffer |
| agc_settle_mismatch | at most 20 | ms |  |  |  | 17.5 (slow_cold sample 7) | extracted tia_core, postamp, output_buffer |
| startup_time | at most 10 | us | 1.456 | 5.374 | 0.8443 |  | schematic |
| bottom_loop_stability | at most 23 | % | 0.1655 | 0.07597 | 0.1859 |  | extracted tia_core, postamp |
| track_loop_stability | at most 23 | % | 0 | 0 | 0 |  | extracted postamp |
| clamp_loop_stability | at most 23 | % | 0.01148 | 0 | 0.02504 |  | extracted postamp |
| model_bandwidth | at least 40 | kHz | 62.63 | 52.65 | 75.89 |  | model, fitted to the extracted core |
<!-- end of results table -->

The run ended SIGNOFF PASS. It was the clean-clone CI run of commit 04c7b23; the later commits
change only documents and the docstring of tests/test_layout.py. The stretch row distortion is
printed as missed (-25.8, -23.9 and -26.9 dBc from the model, against at most -40 dBc) and gates
nothing; signoff/pending gives its reason and the
three attempts made on it. The stretch row supply_rejection and the project rows psrr_extracted and
psrr_trim_vdd are met at every corner, the last with each high TRIM input driven from VDD through
1 kOhm. All three planted faults of the channel were caught in the same run:

| Fault | Caught by |
|---|---|
| cf_25p, Cf of 25 pF in the schematic and the drawn MIM | bandwidth, 5.23 kHz at slow_cold |
| cf_25p_model, the same patch | model_bandwidth, 5.22 kHz at slow_cold |
| startup_off, the start-up device's gate on VSS | startup_time, 243.7 us at slow_cold |

In the same CI run `signoff run` ended SIGNOFF PASS on signoff/tia_core.toml (19734 um2, core_zt_max
118.8 to 120.6 dBOhm, and the planted gap in MT's gate strap caught by LVS), signoff/postamp.toml (17974 um2,
postamp_gain 11.8 to 12.2 dB) and signoff/output_buffer.toml (1387 um2, buffer_gain 0.996 to 0.997),
each with zero DRC errors, an LVS match and extraction. `.ci/run` on the clean clone of commit
04c7b23 took about 61 min of wall time on 8 cores, with an empty HOME; the channel runs take about
2.5 times as long as with the post amplifier as its schematic, because of its extracted filter.

The model's agreement, its noise against .noise, its distortion and its long records are in the
datasheet and in doc/model.md.

## Running it

The machine needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 and the `signoff` command, which is the project's sign-off tool. Only a run whose last
line is SIGNOFF PASS is signed off. These two commands do all the set-up (the Python packages of
`requirements.txt`, and the drawn blocks) and then run:

```
make channel    # the nominal 60-pulse channel run at tt, its figures and build/plots/channel_tt.png
make test       # the tests of the measurement, model and plot packages, and of the drawn blocks' wide-line spacing
```

`make channel` runs the nominal channel alone (no mismatch samples) into build/signoff/channel-tt
and draws OUTP - OUTN, VPK and VAGC over the run, naming the run on the plot.

| Target | What it runs |
|---|---|
| `make bench BENCH=tia_ac CORNER=slow_cold` | one bench at one corner |
| `make signoff` | the whole sign-off of the channel, `signoff run signoff/griplight.toml` |
| `make layout` | every drawn block (tia_core, postamp, output_buffer) from the kit's PCells by KLayout into build/gds/BLOCK.gds |
| `make layout-BLOCK` | one drawn block, as a planted fault's build does |
| `make layout-picture` | doc/BLOCK_layout.png of every drawn block |
| `make records` | the model's long records (AGC transfer, linearity, distortion) from one model run at tt into build/records |
| `make datasheet` | the datasheet's plots and results table, from the run of `make signoff` |
| `make review-*` | the checks outside CI that doc/design_review.rst and doc/model.md record |

`.ci/run` installs what it uses, runs the tests, draws every block and runs `signoff run` whole on
every configuration in signoff/: griplight.toml for the channel, and tia_core.toml, postamp.toml and
output_buffer.toml, each of which judges one drawn block's DRC, LVS, extraction and one row on that
block alone. The short configurations run beside the channel's, each with its own log, and every
verdict is checked once all have ended. While anything stands in `signoff/pending` the verdict is
SIGNOFF OPEN.

The sign-off's DRC runs the kit's KLayout deck, which measures the wide-line space rules (M1.e,
M1.f, Mn.e and Mn.f of SG13G2 Layout Rules, sections 5.16 and 5.17) as a separation between the
metal and its own wide part. Run here on two 20 um Metal5 plates 0.55 um apart, apart and joined by
a bridge, it reported no M5.f. tests/test_layout.py, which `make test` runs, measures those four
rules on every drawn block as spaces of the merged metal, notches included, and a space under any
of them fails the tests.

## Documents

- doc/datasheet.md: the datasheet, with its curves and the results of every row.
- doc/model.md: the channel model, the block runs it is fitted to, its comparison with the
  transistors, and its long records with their check against transistor runs.
- doc/design_review.rst: the findings of the plan's review, with the run that covers each.
- doc/failures.md: the design failures met, with cause and fix.
- signoff/pending: what is not built or not met yet, with the reason.
