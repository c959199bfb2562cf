model_agc: constants of peak_detector and agc_integrator for the AGC loop map

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 por ibt ibc ibp ibk iba ibb bias
xwpor por 0 cparasitic c=30f
vibt vdd ibt 0
vibc vdd ibc 0
vibb vdd ibb 0
vpor por_source 0 0
rpor por_source porl 1k

* POST AMPLIFIER, FOR THE COMMON MODE OF POP AND PON
* Its input sits at TIA_OUT's level at maximum gain, and its outputs only set the level of the sources below.
vtia tia 0 0.3
xpost vdd 0 tia ref post_p post_n porl ibp postamp

* DETECTOR INPUTS
* PON mirrors POP about vcm, and both come through the post amplifier's output resistance.
vcm vcm 0 0.6
vpop pop_source 0 dc 0 pulse(0 0 10u 1u 1u 48u 1)
bpop pop_drive 0 v=v(vcm) + v(pop_source)/2
bpon pon_drive 0 v=v(vcm) - v(pop_source)/2
rpop pop_drive pop 100k
rpon pon_drive pon 100k
vref vref_source 0 150m
rref vref_source vref 10k

* PEAK DETECTOR AND INTEGRATOR
* VPK is held by the bench source, so its current is the hold's net charge current.
xpd vdd 0 pop pon vref vpk porl ibk iatk peak_detector
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator
vvpk vpk 0 dc 0.15 ac 0
xwiatk iatk 0 cparasitic c=10f

* GAIN CONTROL VOLTAGE
* agc_forced holds VAGC at a bench level, so the source reads the integrator's output current.
.param agc_forced=0
vagc vagc_source 0 dc 0.5 ac 0
ragc vagc_source vagc {1m + (1 - agc_forced)*1e18}

.control
set wr_singlescale
set wr_vecnames
op

if i(vibt) lt 10n
  echo "error: no current in IBT, the bias is not running"
  quit 1
end

* COMMON MODE OF THE DETECTOR INPUTS
let common = (v(post_p) + v(post_n))/2
set common = $&common
alter vcm dc=$common
echo "post_common_v = $common"

* ENDS OF VAGC
alter vvpk dc=0
op
let rail = v(vagc)
set vagc_bottom = $&rail
alter vvpk dc=0.5
op
let rail = v(vagc)
set vagc_top = $&rail
echo "vagc_bottom_v = $vagc_bottom"
echo "vagc_top_v = $vagc_top"
let middle = ($vagc_bottom + $vagc_top)/2
set vagc_middle = $&middle

* HOLD AND INTEGRATOR CURRENTS AGAINST VPK
* Sweep 1 has no pulse, so only the bleed and the clamp act. Sweep 2 has a 0.45 V error, so the
* charge path runs at its limit and the attack copy flows.
alterparam agc_forced = 1
reset
alter vcm dc=$common
alter vagc dc=$vagc_middle
alter vpop dc=0
dc vvpk 0 0.4 2m
set idle_plot = $curplot
alter vpop dc=0.45
dc vvpk 0 0.4 2m
set charge_plot = $curplot
setplot $idle_plot
let hold_idle = i(vvpk)
let agc_idle = i(vagc)
let hold_charge = {$charge_plot}.i(vvpk)
let agc_charge = {$charge_plot}.i(vagc)
wrdata agc_vpk.txt hold_idle agc_idle hold_charge agc_charge

* CHARGE CURRENT AGAINST THE ERROR
alter vvpk dc=0.15
dc vpop 0 0.3 2m
let hold_error = i(vvpk)
wrdata agc_error.txt hold_error

* HOLD AND INTEGRATOR CAPACITANCE
alter vpop dc=0
alter @vvpk[acmag]=1
ac lin 1 10k 10k
let hold_c = -imag(i(vvpk))/(2*pi*10k)
set hold_c = $&hold_c
alter @vvpk[acmag]=0
alter @vagc[acmag]=1
ac lin 1 10k 10k
let agc_c = -imag(i(vagc))/(2*pi*10k)
set agc_c = $&agc_c
alter @vagc[acmag]=0
echo "hold_c_f = $hold_c"
echo "agc_c_f = $agc_c"

* RE-ACQUISITION CHARGE
* A 120 mV pulse below the held level opens the timed sink and leaves the charge path off.
alter vvpk dc=0.2
alter vpop dc=0
alter @vpop[pulse] = [ 0 0.12 10u 1u 1u 48u 1 ]
tran 0.1u 150u 0 0.1u
let hold_pulse = i(vvpk)
wrdata agc_pulse.txt hold_pulse
echo "end of model_agc"
.endc

.end
