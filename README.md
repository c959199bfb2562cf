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
| tia_core | long low-threshold M1 with an NMOS cascode and a PMOS load; Rf of rhigh with four NMOS trim bypass switches; MT (2 um by 8 um); Cf |
| postamp | PMOS pair with rhigh degeneration and rhigh loads, gain 4; baseline filter of 32 MOhm rhigh and 17 pF with a fast-settle switch |
| peak_detector | current-mode error between POP - PON and the held peak, rectified into a 10 pF hold; 150 pA bleed from the rppd reference; clamp at about 1.3 VREF; reset |
| agc_integrator | transconductor from VPK and VREF into 58 pF (2.3 ms at tt), attack path near the clamp; VAGC held between a bottom and a top set by replicas of MT |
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

RESULTS_TABLE

## Running it

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff`
command, which is the project's sign-off tool. These two commands do all the set-up (the Python
packages of `requirements.txt`) and then run:

```
make channel    # the 60-pulse channel bench at tt, printing its figures
make test       # the tests of the measurement package
```

`make bench BENCH=tia_ac CORNER=slow_cold` runs one bench at one corner, `make signoff` runs the
whole sign-off (`signoff run signoff/griplight.toml`), and the `review-*` targets run the checks
outside CI that doc/design_review.rst records. Only a run whose last line is SIGNOFF PASS is signed
off. While anything stands in `signoff/pending` the verdict is SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the findings of the plan's review, with the run that covers each.
- doc/failures.md: the design failures met, with cause and fix.
- signoff/pending: what is not built or not met yet, with the reason.
