model_core: open-loop response, noise and feedback I-V of tia_core for the model fit

* KLU gives wrong .noise results
.options sparse

.include tia_fixture.inc

* TIA CORE
xtia vdd 0 in out fb vagc trim3 trim2 trim1 trim0 ibt ibc tia_core

* LOOP BREAK
* loop_open keeps the DC loop through lbreak and holds FB and IN at AC ground through 1 F, so each
* port can be driven on its own. feedback_forced opens the DC loop too and holds IN and FB at bench
* levels for the .dc sweeps of the feedback network.
.param loop_open=0 feedback_forced=0
rclose out fb {1m + (loop_open + feedback_forced)*1e18}
lbreak out lmid 1e12
rdc lmid fb {1m + feedback_forced*1e18}
cfb fb fb_drive {1e-18 + loop_open}
vfb_drive fb_drive 0 dc 0 ac 0
cin in in_drive {1e-18 + loop_open}
vin_drive in_drive 0 dc 0 ac 0
iout 0 out dc 0 ac 0
vfb_force fb_force 0 dc 0.3
rfb_force fb_force fb {1m + (1 - feedback_forced)*1e18}
vin_force in_force 0 dc 0.25
rin_force in_force in {1m + (1 - feedback_forced)*1e18}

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
set filetype = ascii
alterparam drive_agc = 1
alterparam loop_open = 1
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
echo "vagc_bottom_v = $vagc_bottom"
echo "vagc_top_v = $vagc_top"

* OPEN-LOOP RESPONSE AT BOTH ENDS
* Three runs a level: IN driven, FB driven, a current into TIA_OUT.
alter @ipd[acmag]=0
set side = bottom
set open_file = core_open_bottom.txt
foreach vagc_level $vagc_bottom $vagc_top
  alter vagc dc=$vagc_level
  op
  let level_in = v(in)
  let level_out = v(out)
  set level_in_$side = $&level_in
  echo "open_$side = $&level_in $&level_out"

  alter @vin_drive[acmag]=1
  alter @vfb_drive[acmag]=0
  alter @iout[acmag]=0
  ac dec 20 10 100meg
  set in_plot = $curplot
  alter @vin_drive[acmag]=0
  alter @vfb_drive[acmag]=1
  ac dec 20 10 100meg
  set fb_plot = $curplot
  alter @vfb_drive[acmag]=0
  alter @iout[acmag]=1
  ac dec 20 10 100meg
  alter @iout[acmag]=0

  let z_out = v(out)
  let gain = {$in_plot}.v(out)
  let post = {$in_plot}.v(pop) - {$in_plot}.v(pon)
  let y_in = -{$in_plot}.i(vin_drive)
  let y_f = {$fb_plot}.i(vin_drive)
  let y_fb = -{$fb_plot}.i(vfb_drive)
  wrdata $open_file gain post y_in y_f y_fb z_out
  set side = top
  set open_file = core_open_top.txt
end

* AMPLIFIER NOISE, IN AND FB AT AC GROUND
alter vagc dc=$vagc_bottom
noise v(out) vin_drive dec 10 10 1meg 1
setplot previous
write core_noise.raw

* FEEDBACK I-V
* Level 0 has VAGC at 0, so MT is off and the sweep reads Rf alone. Levels 1 to 8 span the range.
alterparam loop_open = 0
alterparam feedback_forced = 1
reset
option temp=$corner_temp
alter vin_force dc=$level_in_bottom
let sweep_low = $level_in_bottom - 0.05
let sweep_high = $level_in_bottom + 0.15
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high
let level_step = ($vagc_top - $vagc_bottom)/7
set level_step = $&level_step
set level = 0
repeat 9
  if $level = 0
    let level_v = 0
  else
    let level_v = $vagc_bottom + ($level - 1)*$level_step
  end
  set level_volts = $&level_v
  alter vagc dc=$level_volts
  dc vfb_force $sweep_low $sweep_high 2m
  set sweep_plot_$level = $curplot
  echo "feedback_level_$level = $level_volts"
  let next = $level + 1
  set level = $&next
end
setplot $sweep_plot_0
let i0 = -i(vfb_force)
let i1 = -{$sweep_plot_1}.i(vfb_force)
let i2 = -{$sweep_plot_2}.i(vfb_force)
let i3 = -{$sweep_plot_3}.i(vfb_force)
let i4 = -{$sweep_plot_4}.i(vfb_force)
let i5 = -{$sweep_plot_5}.i(vfb_force)
let i6 = -{$sweep_plot_6}.i(vfb_force)
let i7 = -{$sweep_plot_7}.i(vfb_force)
let i8 = -{$sweep_plot_8}.i(vfb_force)
wrdata core_feedback.txt i0 i1 i2 i3 i4 i5 i6 i7 i8
echo "feedback_in_v = $level_in_bottom"
echo "end of model_core"
.endc

.end
