review_distortion: harmonics of TIA_OUT for a 1 kHz sine of light at a fixed VAGC

.include tia_fixture.inc

* TIA CORE
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core

* SINE OF LIGHT
* Light swings from zero to twice the amplitude on top of the fixture's 50 nA ambient. Its DC value
* is zero, so the trim search sees the ambient alone, and the transient starts at the sine's mean.
.param amplitude=200n
ilight in 0 dc 0 sin({amplitude} {amplitude} 1k)

* GAIN CONTROL VOLTAGE
* During the trim search the integrator holds VAGC at its bottom, as in the channel. Afterwards the
* bench source drives VAGC and the integrator is left open.
.param vagc=0.585 drive_agc=0
vagc vagc_source 0 {vagc}
ragc vagc_source vagc {drive_agc*10k + (1 - drive_agc)*1e12}
rhold vagc_hold vagc {drive_agc*1e12 + (1 - drive_agc)*1}
xagc vdd 0 vpk vref porl vagc_hold iba iatk agc_integrator
xwagc vagc_hold 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam drive_agc = 1
reset
option temp=$corner_temp
op

* OPERATING POINT
set run_ok = 1
if v(vdd) - v(ibt) le 0.2
  echo "no current in IBT, the bias is not running"
  set run_ok = 0
end
let run_temp_c = v(temper_probe)
let temp_error = abs(run_temp_c - $corner_temp)
if temp_error gt 0.01
  echo "error: the run reads $&run_temp_c C, not the corner's $corner_temp C"
  quit 1
end
let vagc_v = v(vagc)
print vagc_v

* TEN PERIODS
* The step is held at 0.5 us, so the interpolation onto the FFT grid stays near -120 dBc.
save out
tran 0.5u 10m 0 0.5u

* RESULTS
if $run_ok = 1
  wrdata distortion.txt v(out)
else
  echo "bias not running, no waveform written"
end
.endc

.end
