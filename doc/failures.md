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
