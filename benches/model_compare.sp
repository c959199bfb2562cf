model_compare: closed-loop transimpedance and input noise of tia_core for the model comparison

* KLU gives wrong .noise results
.options sparse

.include tia_fixture.inc

* TIA CORE, LOOP CLOSED
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core

* GAIN CONTROL VOLTAGE
* The integrator holds VAGC at its bottom during the trim search, then the bench source drives it.
.param drive_agc=0
vagc vagc_source 0 0.5
ragc vagc_source vagc {drive_agc*10k + (1 - drive_agc)*1e12}
rhold vagc_hold vagc {drive_agc*1e12 + (1 - drive_agc)*1}
xagc vdd 0 vpk vref porl vagc_hold iba iatk agc_integrator
xwagc vagc_hold 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
set compare_ok = 1
alterparam drive_agc = 1
reset
option temp=$corner_temp
op

if v(vdd) - v(ibt) lt 0.2
  echo "error: no current in IBT, the bias is not running"
  quit 1
end

* ENDS OF THE RANGE
let hold = v(vagc_hold)
set vagc_bottom = $&hold
alter vpk dc=0.5
op
let hold = v(vagc_hold)
set vagc_top = $&hold
alter vpk dc=0
alter vagc dc=$vagc_bottom
ac lin 1 1k 1k
let level = vdb(out)
set zt_bottom_db = $&level
alter vagc dc=$vagc_top
ac lin 1 1k 1k
let level = vdb(out)
set zt_top_db = $&level
echo "vagc_bottom_v = $vagc_bottom"
echo "vagc_top_v = $vagc_top"

* SETTINGS IN FOUR EQUAL STEPS OF ZT
* The same search as tia_loop, so the five settings are those of the phase margin row.
let step_db = ($zt_bottom_db - $zt_top_db)/4
set step_db = $&step_db
set level_1 = 0
set level_2 = 0
set level_3 = 0
set previous_v = $vagc_bottom
set previous_db = $zt_bottom_db
let sweep_step = ($vagc_top - $vagc_bottom)/40
set sweep_step = $&sweep_step
set point = 1
repeat 40
  let sweep_v = $vagc_bottom + $point*$sweep_step
  set sweep_v = $&sweep_v
  alter vagc dc=$sweep_v
  ac lin 1 1k 1k
  let level = vdb(out)
  foreach k 1 2 3
    let target = $zt_bottom_db - $k*$step_db
    if ($previous_db ge target) & (level lt target)
      let crossing = $previous_v + (target - $previous_db)*($sweep_v - $previous_v)/(level - $previous_db)
      set level_$k = $&crossing
    end
  end
  set previous_v = $sweep_v
  set previous_db = $&level
  let next = $point + 1
  set point = $&next
end
if ($level_1 le 0) | ($level_2 le 0) | ($level_3 le 0)
  echo "error: VAGC levels for equal steps of Zt not found"
  quit 1
end

* TRANSIMPEDANCE AT THE FIVE SETTINGS
set setting = 1
foreach vagc_level $vagc_bottom $level_1 $level_2 $level_3 $vagc_top
  alter vagc dc=$vagc_level
  op
  let level_in = v(in)
  let level_out = v(out)
  echo "setting_$setting = $vagc_level $&level_in $&level_out"
  ac dec 20 10 10meg
  set zt_plot_$setting = $curplot
  let next = $setting + 1
  set setting = $&next
end

* INPUT NOISE AT MAXIMUM GAIN
alter vagc dc=$vagc_bottom
noise v(out) ipd dec 10 10 1meg
setplot previous
let noise_a_rthz = inoise_spectrum
wrdata compare_noise.txt noise_a_rthz

* RESULTS
setplot $zt_plot_1
let zt1 = v(out)
let zt2 = {$zt_plot_2}.v(out)
let zt3 = {$zt_plot_3}.v(out)
let zt4 = {$zt_plot_4}.v(out)
let zt5 = {$zt_plot_5}.v(out)
wrdata compare_zt.txt zt1 zt2 zt3 zt4 zt5
echo "end of model_compare"
.endc

.end
