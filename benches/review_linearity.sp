review_linearity: TIA_OUT against light from 50 to 450 nA at a fixed VAGC

.include tia_fixture.inc

* TIA CORE
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core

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

* LIGHT SWEEP
* ipd carries the 50 nA ambient, so the sweep covers light from 0 to 400 nA.
save out
dc ipd 50n 450n 1n

* RESULTS
if $run_ok = 1
  wrdata linearity.txt v(out)
else
  echo "bias not running, no sweep written"
end
.endc

.end
