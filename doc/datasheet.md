# griplight-tia datasheet

griplight-tia is a microwatt optical receiver channel for a wearable photoplethysmography chip on
IHP SG13G2. It takes the pulsed current of a photodiode and drives a differential voltage onto the
ADC's sampling capacitors. A shunt-feedback TIA gives 120 dBOhm at maximum gain. Its feedback is an
rhigh resistor in parallel with a long triode NMOS (MT), whose gate the AGC drives, so the gain
moves over more than 20 dB without switching and one feedback capacitor keeps the loop stable. A
post amplifier adds 12 dB and removes the ambient level, the AGC holds the settled pulse peak at
VREF, and two source followers drive the ADC.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | photodiode cathode; light draws current out of IN |
| OUTP, OUTN | output | to the ADC's sampling capacitors, 2 pF each; OUTP - OUTN rises with light |
| VREF | input | AGC target for the pulse peak at the post amplifier's output, 150 mV through 10 kOhm |
| TRIM3 to TRIM0 | input | static gain trim code at CMOS levels, chosen at 27 C for 120 dBOhm; the benches drive each input through 1 kOhm, a high one from VDD in psrr_trim_vdd and from a quiet source at VDD's level in every other row |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Photodiode | 10 pF, 50 nA of ambient current |
| Light pulses | 50 us wide at 1 kHz, 40 to 400 nA peak regulated |
| Load | 2 pF on each output |
| Gain trim | set once at 27 C by the trim search of the benches |

Power-up takes about 2 ms of power-on reset, after which the AGC settles within the first few
pulses. The corners of the sign-off are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs
passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives).

## Results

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

The run ended SIGNOFF PASS (the clean-clone CI run of commit 04c7b23), and in the same CI run
`signoff run` ended SIGNOFF PASS on signoff/tia_core.toml, signoff/postamp.toml and
signoff/output_buffer.toml, each on its drawn block's DRC, LVS, extraction and own row. The stretch row distortion is missed
and gates nothing (Known limits). Supply rejection, the other stretch row, is met at every corner,
with the TRIM inputs on quiet sources (supply_rejection, psrr_extracted) and with each high TRIM input
driven from VDD through 1 kOhm (psrr_trim_vdd). The three planted
faults of the channel (Cf of 25 pF, caught by bandwidth and by model_bandwidth, and the start-up
device's gate on VSS, caught by startup_time) were caught in the same run.

## Curves

Every plot names the run that made it under its axes, with the commit and the netlist of each
cell. `make datasheet` draws them all from the run of `make signoff`, and `make records-plot` draws
the AGC transfer from the model's long record. The figures in the text below come from the
sign-off run of the results table unless a paragraph names another run.

### Transimpedance

![Zt against frequency at five AGC settings and three corners, transistors and model](zt.png)

Zt is the TIA's transimpedance from IN to TIA_OUT with the 10 pF photodiode, at the five AGC
settings of the loop bench (the ends of VAGC and three levels in equal steps of Zt between them).
At maximum gain it is 119.8, 120.4 and 118.9 dBOhm at 1 kHz at tt, slow_cold and fast_hot, with a
-3 dB bandwidth of 62.3, 52.6 and 75.0 kHz. The gain range is 27.0 to 32.8 dB, and the loop's phase
margin stays at 86.0 degrees or more at every setting. The model (dashed) is within 0.51 dB of the
transistors over each setting's band, worst at the top of VAGC.

### Channel transient

![The 60-pulse channel run at tt: OUTP - OUTN, VPK and VAGC](channel_tt.png)

The channel runs from power-up through 30 pulses of 40 nA and then 30 of 400 nA. The power-on
reset holds the hold and VAGC for about 2 ms, and the 40 nA pulses are held near 150 mV with VAGC
close to its bottom. At the step the first four 400 nA pulses overload the post amplifier. The clamp
holds VPK near 1.3 VREF while the attack moves VAGC up in one step each pulse, and the output is
back in its settling band 7.5 ms after the step, with no dip under its settled level. The settled
amplitude at 400 nA is 163.6 mV, 0.78 dB above that at 40 nA, and the channel draws 7.41 uW.

### Input noise

![Input-referred current noise at maximum gain, transistors and model](noise.png)

The input-referred noise at maximum gain is 0.161, 0.145 and 0.191 pA/rtHz at 10 kHz at tt,
slow_cold and fast_hot, against a limit of 1 pA/rtHz. Near 10 kHz Rf's unit bars give most of it (the
design review's R12 gives the shares, from `make review-noise` on the schematic). Flicker noise rises below that, and M1's
voltage noise across the input capacitance rises above it. The model follows the .noise sweep
within 1.2 dB from 10 Hz to 1 MHz.

### AGC transfer

![Settled amplitude and settle time against pulse current, from the model](agc_transfer.png)

The model's loop map runs 30 pulses from power-up at each of 21 pulse currents (`make records`, on
commit 8c7057e at tt). The loop regulates from 39.8 nA to 1 uA, holding the settled amplitude at
POP - PON between 156.1 and 159.6 mV (0.19 dB), and settles within 13.5 ms. Below 39.8 nA VAGC
stays at its bottom and the amplitude falls with the light. The transistor channel at 1 uA settles
in 10.5 ms at 166.7 mV (`make review-agc-point PEAK_CURRENT=1u` on commit c56e686, whose circuits are
those of 8c7057e).

### Drawn blocks

![tia_core as drawn by layout/tia_core.py](tia_core_layout.png)

tia_core is drawn by layout/tia_core.py from the kit's PCells and covers 19734 um2. M1 and its
cascode sit inside a substrate guard ring. The PMOS load is 25 unit fingers of 1 um by 4 um in three
rows, with the reference diode and the cascode feed either side of the centre unit of the middle row
and dummies at both ends of each row. One n-well on VDD holds the load and the gate filter, at least
3 um beyond every PMOS, and the filter MIMs' top plate is ringed with TopMetal1 on VDD. Rf is 32 unit
bars of 0.5 um by 14.8 um side by side, with the switched segments at FB's end and each trim switch
beside its segment. MT sits beside Rf and Cf
is one MIM.

![postamp as drawn by layout/postamp.py](postamp_layout.png)

postamp covers 17974 um2. The input pair is 10 um by 2 um units, interdigitated ABBAABBA with a dummy
at each end in one n-well tied to the tail, beside the tail mirror's 13 units (a dummy, five tail
units, the diode, five tail units and a dummy). The degeneration and load resistors are 1 um rhigh
bars in one row, the loads interleaved, and the baseline filter is 104 bars under four 53 um MIMs.

![output_buffer as drawn by layout/output_buffer.py](output_buffer_layout.png)

output_buffer covers 1387 um2. Both current sources and their diode are 2 um by 8 um units about one
centroid in an n-well on VDD, and each follower has its own n-well tied to its source.

Each drawn block has its own configuration (signoff/tia_core.toml, signoff/postamp.toml,
signoff/output_buffer.toml) that holds its DRC, LVS, extraction and one row on the block alone, and
the channel's benches simulate the extractions.

## Model

The channel's Python model (griplight/model.py, described in the channel model notes) is fitted at
each corner to block simulations made in the same sign-off run, and compared with a transistor .ac
of tia_core that the fit does not use. Its worst Zt error over each setting's band is below.

| Setting | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1, maximum gain | 0.02 dB | 0.01 dB | 0.09 dB |
| 2 | 0.06 dB | 0.08 dB | 0.06 dB |
| 3 | 0.07 dB | 0.07 dB | 0.09 dB |
| 4 | 0.07 dB | 0.06 dB | 0.08 dB |
| 5, minimum gain | 0.35 dB | 0.51 dB | 0.20 dB |

- The model's bandwidth at maximum gain is 62.6, 52.7 and 75.9 kHz, against 62.2, 52.5 and 74.9 kHz
  on transistors.
- Its input noise at 10 kHz is 0.162, 0.146 and 0.194 pA/rtHz, against 0.161, 0.145 and
  0.191 pA/rtHz from .noise.
- Its harmonic distortion at 400 nA peak (light from 0 to 400 nA on the 50 nA ambient) is -25.8,
  -23.9 and -26.9 dBc at the VAGC its loop map settles to for 400 nA pulses. A transistor run at
  tt gives -26.7 dBc at the same VAGC (`make review-distortion VAGC=0.591` on commit 8c7057e).
- The planted Cf of 25 pF in place of 2.5 pF, in the schematic and the drawn MIM, takes the
  model's bandwidth to 5.2 kHz at slow_cold and the transistors' to 5.2 kHz.

## Known limits

- The harmonic distortion misses the specification's stretch limit of -40 dBc by 13 to 16 dB. At
  the gain that 400 nA pulses settle to, MT carries most of the feedback current and swings about
  37 mV, more than the thermal voltage, so its second harmonic dominates. Three attempts on MT's
  square term reached -30.6 dBc at best (design failure notes, Model).
- The power-on reset does not re-arm after a dip of the supply, so after a brown-out the channel
  resumes without the hold reset, VAGC preset or fast settle.
- After a tenfold fall in light only the integrator's nA tails raise the gain again, so the output
  stays far below its regulated level for many periods. At fast_hot it is still rising 30 ms after
  the fall, which fails the specification's 20 ms settling (design review, R16).
- The settled amplitude at 400 nA spreads with mismatch, from 136.4 to 175.4 mV over the ten
  samples at tt of the run in the results table.
- At ff, 70 C and 1.32 V with wcs passives the channel settles in 13.5 ms after power-up, the
  longest of any run of the channel bench (`signoff sim review/review.toml channel --corner ff_wcs
  --samples 0` on commit c56e686, whose circuits are those of 8c7057e).
