tia_noise: input-referred current noise of tia_core at maximum gain

* KLU gives wrong .noise results
.options sparse

.include tia_fixture.inc

* TIA CORE AND INTEGRATOR AT THE BOTTOM OF ITS RANGE
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator

* RHIGH NOISE CHECK
* A lone rhigh bar of the base segment's size, so the deck shows that the kit's rhigh is noisy in .noise.
xrcheck rcheck 0 0 rhigh w=0.5u l=251.6u b=0
icheck 0 rcheck dc 10n ac 1

.control
set search_ok = 1

set bias_ok = 0
if v(vdd) - v(ibt) gt 0.2
  set bias_ok = 1
end
if $bias_ok = 0
  echo "no current in IBT, the bias is not running"
  set search_ok = 0
end
let kelvin = v(temper_probe) + 273.15
let check_ohm = v(rcheck)/10n
let thermal_check = sqrt(4*boltz*kelvin/check_ohm)
set thermal_check = $&thermal_check

* INPUT NOISE AT 10 KHZ
* The summary point keeps each device's density, which the review's noise_sources post reads.
set noise_ok = 0
noise v(out) ipd lin 1 10k 10k 1
print all > noise_sources.txt
let in_pa_rthz = inoise_spectrum*1e12
if in_pa_rthz gt 0
  set in_pa_rthz = $&in_pa_rthz
  set noise_ok = 1
end

* RHIGH THERMAL NOISE
noise v(rcheck) icheck lin 1 10k 10k
let rhigh_noise_ratio = inoise_spectrum/$thermal_check
set thermal_ok = 0
if abs(rhigh_noise_ratio - 1) lt 0.05
  set rhigh_noise_ratio = $&rhigh_noise_ratio
  set thermal_ok = 1
end
if ($noise_ok = 0) | ($thermal_ok = 0)
  echo "noise analysis failed, or rhigh does not give 4kT/R within 5 %"
  set search_ok = 0
end

* RESULTS
if $search_ok = 1
  echo "rhigh_noise_ratio = $rhigh_noise_ratio"
  echo "in_pa_rthz = $in_pa_rthz"
else
  echo "trim search or noise check failed, no figures written"
end
.endc

.end
