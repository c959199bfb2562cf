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

* Every figure is printed only after its measure has overwritten a sentinel, so a failed measure leaves the name missing.
* The reference currents are also withheld unless the first stored point (uic stores none at t = 0) is unpowered.

* FAST RAMP
alterparam tramp = 1u
reset
tran 1u 4.5m 0 20u uic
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
let mean_a = -1
let mean_b = -1
let mean_supply = -1
let vdd_final = -1
let time_90 = -1
let time_por = -1
meas tran mean_a avg i(vt) from=4m to=4.5m
meas tran mean_b avg i(vk) from=4m to=4.5m
meas tran mean_supply avg i(vpin) from=4m to=4.5m
meas tran vdd_final avg v(vdd) from=4m to=4.5m
let level_90 = 0.9 * vdd_final
let level_half = 0.5 * vdd_final
meas tran time_90 when v(vdd)=$&level_90 rise=1
meas tran time_por when v(por)=$&level_half fall=1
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
if time_90 > 0
  if time_por > time_90
    let value = (time_por - time_90) * 1e3
    echo "por_ms = $&value"
  end
end

* SLOW RAMP
alterparam tramp = 10m
reset
tran 1u 14m 0 20u uic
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
let mean_a = -1
let mean_b = -1
let mean_supply = -1
let vdd_final = -1
let time_90 = -1
let time_por = -1
meas tran mean_a avg i(vt) from=13.5m to=14m
meas tran mean_b avg i(vk) from=13.5m to=14m
meas tran mean_supply avg i(vpin) from=13.5m to=14m
meas tran vdd_final avg v(vdd) from=13.5m to=14m
let level_90 = 0.9 * vdd_final
let level_half = 0.5 * vdd_final
meas tran time_90 when v(vdd)=$&level_90 rise=1
meas tran time_por when v(por)=$&level_half fall=1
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
if time_90 > 0
  if time_por > time_90
    let value = (time_por - time_90) * 1e3
    echo "por_ms = $&value"
  end
end
.endc
.end
