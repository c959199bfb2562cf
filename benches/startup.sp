startup of the bias block from a fast and a slow supply ramp
.include cells/bias.sp

.param tramp=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vpin vdd vdd_bias 0
xbias vdd_bias 0 por ibt ibc ibp ibk iba ibb bias

* LOADS LIKE THE BLOCKS' OWN DIODES
vt load_t ibt 0
vc load_c ibc 0
vp load_p ibp 0
vk load_k ibk 0
va load_a iba 0
vb load_b ibb 0
xlt load_t load_t vdd vdd sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlc load_c load_c vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlp load_p load_p vdd vdd sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlk load_k load_k vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xla load_a load_a vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlb load_b load_b vdd vdd sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlpor por 0 0 0 sg13_lv_nmos w=5u l=1u as=1.5p ad=1.5p ps=12u pd=12u

.control
save v(vdd) v(por) i(vt) i(vk) i(vpin)

* Measures write to /dev/null, so the log holds only the figures. Errors of a failed measure still reach stderr.
* Every figure is printed only after its measure has overwritten a sentinel, so a failed measure leaves the name missing.
* The reference currents are also withheld unless the first stored point (uic stores none at t = 0) is unpowered.
* start_us counts from the start of the 1 us ramp to the reference at 90 % of its final value. It is not
* printed for the slow ramp, where the bias starts part-way up the ramp.
* por_ms counts from the later of the two starts to the falling edge of POR. POR is compared with half of
* the present VDD from 20 % of the supply on, since on the slow ramp it is released before VDD reaches half
* its final value. It is withheld unless POR is still high when the later reference reaches 90 %.

foreach ramp 1u 10m
  alterparam tramp = $ramp
  reset
  let stop = $ramp + 4.5m
  let settled = stop - 0.5m
  tran 1u $&stop 0 5u uic

* UNPOWERED START
  let start_ok = 1
  if abs(v(vdd)[0]) > 20m
    let start_ok = 0
  end
  if abs(i(vt)[0]) > 10n
    let start_ok = 0
  end
  if abs(i(vk)[0]) > 10n
    let start_ok = 0
  end

* FINAL VALUES
  let mean_a = -1
  let mean_b = -1
  let mean_supply = -1
  let vdd_final = -1
  meas tran mean_a avg i(vt) from=$&settled to=$&stop > /dev/null
  meas tran mean_b avg i(vk) from=$&settled to=$&stop > /dev/null
  meas tran mean_supply avg i(vpin) from=$&settled to=$&stop > /dev/null
  meas tran vdd_final avg v(vdd) from=$&settled to=$&stop > /dev/null

* CROSSINGS
  let level_20 = 0.2 * vdd_final
  let por_margin = v(por) - 0.5 * v(vdd)
  let level_a = 0.9 * mean_a
  let level_b = 0.9 * mean_b
  let time_a = -1
  let time_b = -1
  let time_20 = -1
  meas tran time_20 when v(vdd)=$&level_20 rise=1 > /dev/null
  meas tran time_a when i(vt)=$&level_a rise=1 > /dev/null
  meas tran time_b when i(vk)=$&level_b rise=1 > /dev/null

* FIGURES
  if mean_a > 0 & start_ok > 0
    let value = mean_a * 1e9
    echo "iref_na = $&value"
  end
  if mean_b > 0 & start_ok > 0
    let value = mean_b * 1e9
    echo "iref_na = $&value"
  end
  if mean_supply > 0
    let value = mean_supply * 1e6
    echo "bias_ua = $&value"
  end
  if stop lt 5.5e-3
    if mean_a > 0 & time_a > 0
      let value = time_a * 1e6
      echo "start_us = $&value"
    end
    if mean_b > 0 & time_b > 0
      let value = time_b * 1e6
      echo "start_us = $&value"
    end
  end
  if mean_a > 0 & mean_b > 0 & time_a > 0 & time_b > 0
    let time_bias = time_a
    if time_b > time_a
      let time_bias = time_b
    end
    let por_high = -1
    let time_por = -1
    meas tran por_high find por_margin at=$&time_bias > /dev/null
    meas tran time_por when por_margin=0 fall=1 td=$&time_20 > /dev/null
    if por_high > 0 & time_por > time_bias
      let value = (time_por - time_bias) * 1e3
      echo "por_ms = $&value"
    end
  end
end
.endc
.end
