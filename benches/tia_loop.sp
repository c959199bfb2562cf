tia_loop: return ratio of the tia_core loop at five AGC settings

.include tia_fixture.inc

* TIA CORE, LOOP BROKEN BETWEEN TIA_OUT AND FB
* vbreak injects in series and ibreak in shunt.
xtia vdd 0 in out fb vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
vbreak fb out dc 0 ac 0
ibreak 0 out dc 0 ac 0

* GAIN CONTROL VOLTAGE
* During the trim search the integrator holds VAGC at its bottom, as in the channel. Afterwards the
* bench source drives VAGC and the integrator is only read.
.param drive_agc=0
vagc vagc_source 0 0.5
ragc vagc_source vagc {drive_agc*10k + (1 - drive_agc)*1e12}
rhold vagc_hold vagc {drive_agc*1e12 + (1 - drive_agc)*1}

* AGC INTEGRATOR, READ AT EACH END OF ITS RANGE
xagc vdd 0 vpk vref porl vagc_hold iba iatk agc_integrator
xwagc vagc_hold 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
set search_ok = 1
alterparam drive_agc = 1
reset
option temp=$corner_temp
op

set bias_ok = 0
if v(vdd) - v(ibt) gt 0.2
  set bias_ok = 1
end
if $bias_ok = 0
  echo "no current in IBT, the bias is not running"
  set search_ok = 0
end

* ENDS OF THE RANGE
let hold = v(vagc_hold)
set vagc_bottom = $&hold
alter vpk dc=0.5
op
let hold = v(vagc_hold)
set vagc_top = $&hold
alter vagc dc=$vagc_bottom
ac lin 1 1k 1k
let level = vdb(out)
set zt_bottom_db = $&level
alter vagc dc=$vagc_top
ac lin 1 1k 1k
let level = vdb(out)
set zt_top_db = $&level

* SETTINGS IN FOUR EQUAL STEPS OF ZT
* Zt at 1 kHz falls monotonically with VAGC, so each level is interpolated between sweep points.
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
set levels_ok = 0
if ($level_1 gt 0) & ($level_2 gt 0) & ($level_3 gt 0)
  set levels_ok = 1
end
if $levels_ok = 0
  echo "VAGC levels for equal steps of Zt not found"
  set search_ok = 0
end

* RETURN RATIO, TWO INJECTIONS AT EACH SETTING
* Tv from the series source, Ti from the shunt source, combined as (Tv*Ti - 1)/(Tv + Ti + 2).
alter @ipd[acmag]=0
set setting = 1
foreach vagc_level $vagc_bottom $level_1 $level_2 $level_3 $vagc_top
  alter vagc dc=$vagc_level
  alter @vbreak[acmag]=1
  alter @ibreak[acmag]=0
  ac dec 40 1 100meg
  set voltage_plot = $curplot
  alter @vbreak[acmag]=0
  alter @ibreak[acmag]=1
  ac dec 40 1 100meg
  let t_voltage = -{$voltage_plot}.v(out)/{$voltage_plot}.v(fb)
  let t_current = -1/i(vbreak) - 1
  let t = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
  set loop_plot_$setting = $curplot
  echo "vagc_setting_v = $vagc_level"
  let next = $setting + 1
  set setting = $&next
end

* RESULTS
let t1 = {$loop_plot_1}.t
let t2 = {$loop_plot_2}.t
let t3 = {$loop_plot_3}.t
let t4 = {$loop_plot_4}.t
let t5 = {$loop_plot_5}.t
if $search_ok = 1
  wrdata tia_loop.txt t1 t2 t3 t4 t5
else
  echo "trim search or VAGC settings failed, no figures written"
end
.endc

.end
