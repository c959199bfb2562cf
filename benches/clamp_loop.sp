clamp_loop: step response of the peak detector's clamp while it holds the hold down

.include peak_fixture.inc

.control
set failed = 0
save v(vpk) v(vref) v(pop) v(pon) v(vdd) v(ibk) v(iba)

* The clamp is read in two states, each answering a 1.5 mV step of VREF. In state 1 an overload
* pulse sits about 20 % above the clamp, so the charge path and the clamp share VPK. In state 2 the
* input is quiet and isink pushes 5 nA into VPK, well inside the clamp's sink, so the clamp alone
* holds VPK.
alterparam vref_step = 1.5m
foreach state 1 2
  if $state = 1
    alterparam out_level = 0.48
    alterparam sink = 0
  else
    alterparam out_level = 0.42
    alterparam sink = -5n
  end
  reset
  op
  if (v(vdd) - v(ibk) lt 0.2) | (v(vdd) - v(iba) lt 0.2)
    echo "error: no current in IBK or IBA, the bias is not running"
    set failed = 1
  end
  let clamp_ratio = v(vpk)/v(vref)
  if (clamp_ratio lt 1.1) | (clamp_ratio gt 1.8)
    echo "error: VPK is not held near the clamp level in state $state"
    set failed = 1
  end
  tran 20n 600u 0 50n

* RESPONSE
  foreach name initial final early late peak
    let $name = -1e30
  end
  meas tran initial avg v(vpk) from=80u to=100u > /dev/null
  meas tran final avg v(vpk) from=500u to=600u > /dev/null
  meas tran early avg v(vpk) from=500u to=550u > /dev/null
  meas tran late avg v(vpk) from=550u to=600u > /dev/null
  meas tran peak max v(vpk) from=100u to=600u > /dev/null
  foreach name initial final early late peak
    let check = $name
    if check < -1e29
      echo "error: measure $name failed"
      set failed = 1
    end
  end

* With the clamp open VPK moves by about 1 % of the step, so a move under 0.1 mV fails.
  let rise = final - initial
  if rise lt 0.1m
    echo "error: VPK moved by less than 0.1 mV in state $state"
    set failed = 1
  end
  if abs(late - early) gt 0.02*abs(rise)
    echo "error: VPK has not settled in state $state"
    set failed = 1
  end
  if $failed = 0
    let overshoot_pct = 100*(peak - final)/rise
    let step_mv = 1e3*rise
    echo "overshoot_pct = $&overshoot_pct"
    echo "step_mv = $&step_mv"
  end
end
.endc

.end
