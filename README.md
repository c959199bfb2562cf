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

The table below is the spec table of `signoff run signoff/griplight.toml` as `.ci/run` ran it on
a clean clone of this landing on 22 December 2026 (verdict SIGNOFF OPEN, 456 s of wall time on 8
cores). Every figure comes from the schematic netlists of `cells/` (no block is drawn yet), at the
corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C,
bcs passives), with 10 fixed-seed mismatch samples at tt where a row asks for them. zt_max,
bandwidth and input noise are required on the extracted core, which does not exist yet, so that
item stands in `signoff/pending`.

| Row | Limit | Worst | Where | Range over runs | Netlist | Status |
|---|---|---|---|---|---|---|
| zt_max, transimpedance at maximum gain, 1 kHz | 117 to 123 dBOhm | 119.0 | fast_hot | 119.0 to 120.7 | schematic | met |
| gain_range | at least 20 dB | 27.6 | fast_hot | 27.6 to 33.6 | schematic | met |
| bandwidth, both ends of the range | at least 40 kHz | 50.4 | slow_cold | 50.4 to 573 | schematic | met |
| phase_margin, five AGC settings | at least 45 deg | 87.7 | tt | 87.7 to 95.7 | schematic | met |
| input_noise at 10 kHz | at most 1 pA/rtHz | 0.465 | fast_hot | 0.436 to 0.465 | schematic | met |
| function_typical, out_pk_mv | 106 to 212 mV | 166.3 | tt | | schematic | met |
| function, out_pk_mv | 106 to 212 mV | 177.8 | slow_cold | 148.9 to 177.8 | schematic | met |
| function_mismatch | 106 to 212 mV | 176.4 | tt sample 4 | 155.5 to 176.4 | schematic | met |
| agc_ratio | -3 to 3 dB | 1.25 | fast_hot | 0.54 to 1.25 | schematic | met |
| agc_ratio_mismatch | -3 to 3 dB | 1.32 | tt sample 5 | 0.24 to 1.32 | schematic | met |
| agc_settle | at most 20 ms | 15.5 | slow_cold | 1.5 to 15.5 | schematic | met |
| power at 1.2 V | at most 12 uW | 6.73 | tt | | schematic | met |
| startup, reference current | at least 10 nA | 66.0 | slow_cold | 66.0 to 170.6 | schematic | met |
| model_agreement | at most 1 dB | | | | | not built (pending) |
| distortion (stretch) | at most -40 dBc | | | | | not built |
| supply_rejection (stretch) | at least 40 dB | 42.9 | slow_cold | 42.9 to 45.5 | schematic | met |
| agc_mid_settle (project row) | at most 20 ms | 16.5 | slow_cold | 2.5 to 16.5 | schematic | met |
| startup_time (project row) | at most 10 us | 5.37 | slow_cold | 0.65 to 5.37 | schematic | met |

Both planted faults (Cf entered as 25 pF, failing bandwidth; the start-up device's gate left on
VSS, failing startup_time) were caught in the same run. One 60-pulse channel run at tt, its trim
search included, took 145 s of CPU time in a single-threaded ngspice run of the same deck.

## Running it

The machine needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 and the `signoff` command, which is the project's sign-off tool. These two commands do all
the set-up (the Python packages of `requirements.txt`, and the drawn core) and then run:

```
make channel    # the 60-pulse channel bench at tt, printing its figures
make test       # the tests of the measurement package
```

`make layout` draws tia_core from the kit's PCells with KLayout into build/gds/tia_core.gds, which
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
- signoff/pending: what is not built or not met yet, with the reason.
