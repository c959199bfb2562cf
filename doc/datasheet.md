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
| TRIM3 to TRIM0 | input | static gain trim code at CMOS levels, chosen at 27 C for 120 dBOhm |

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
<!-- end of results table -->
