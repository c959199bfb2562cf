bottom_loop: step response of the agc_integrator bottom-rail replica loop

.param step_time=100u edge=100n inject=0.5n vpk_level=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 por ibt ibc ibp ibk iba ibb bias
xwpor por 0 cparasitic c=30f
vibk vdd ibk 0
vibb vdd ibb 0

* PHOTODIODE
cpd in 0 10p
ipd in 0 dc 50n

* TIA CORE AND POST AMPLIFIER ON VAGC
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
xpost vdd 0 out ref pop pon porl ibp postamp
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* INTEGRATOR
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator
xwagc vagc 0 cparasitic c=20f
vpk vpk_source 0 {vpk_level}
rpk vpk_source vpk 10k
vref vref_source 0 150m
rref vref_source vref 10k
vpor por_source 0 0
rpor por_source porl 1k

* STEP INTO THE SENSE NODE
* A small current step into bottom_sense is a step of the replica's reference current, so bottom
* answers with the closed-loop response of the loop.
iinject 0 xagc.bottom_sense dc 0 pwl(0 0 {step_time} 0 {step_time + edge} {inject})

.control
set failed = 0
save v(xagc.bottom) v(xagc.bottom_sense) v(xagc.in_replica) v(vdd) v(iba) v(ibt)

* Run twice: VPK below VREF returns the down path's current into bottom, so the follower runs at its
* least current, and VPK above VREF leaves the follower the whole sink.
foreach level 0 0.3
  alterparam vpk_level = $level
  reset
  op
  if (v(vdd) - v(iba) lt 0.2) | (v(vdd) - v(ibt) lt 0.2)
    echo "error: no current in IBA or IBT, the bias is not running"
    set failed = 1
  end
  let follower_vgs = v(xagc.bottom_sense) - v(xagc.bottom)
  let replica_vgs = v(xagc.bottom) - v(xagc.in_replica)
  let sense_headroom = v(vdd) - v(xagc.bottom_sense)
  if (replica_vgs le 0) | (follower_vgs lt 0.02) | (sense_headroom lt 0.1)
    echo "error: the bottom loop is not in regulation"
    set failed = 1
  end
  tran 10n 220u 0 20n

* RESPONSE
  foreach name initial final early late peak
    let $name = -1e30
  end
  meas tran initial avg v(xagc.bottom) from=80u to=100u > /dev/null
  meas tran final avg v(xagc.bottom) from=180u to=220u > /dev/null
  meas tran early avg v(xagc.bottom) from=180u to=200u > /dev/null
  meas tran late avg v(xagc.bottom) from=200u to=220u > /dev/null
  meas tran peak max v(xagc.bottom) from=100u to=220u > /dev/null
  foreach name initial final early late peak
    let check = $name
    if check < -1e29
      echo "error: measure $name failed"
      set failed = 1
    end
  end

* A step under 0.2 mV or a response still moving by 2 % of it at the end is no reading of the loop.
  let rise = final - initial
  if rise lt 0.2m
    echo "error: bottom moved by less than 0.2 mV"
    set failed = 1
  end
  if abs(late - early) gt 0.02*abs(rise)
    echo "error: bottom has not settled"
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
