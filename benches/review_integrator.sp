agc_integrator review: ends of VAGC against MT, transconductance, slopes and current
.param vref=0.15
.include cells/agc_integrator.sp
.include cells/bias.sp
.include cells/tia_core.sp
.include cells/postamp.sp

* SUPPLIES
* The cell has its own supply so its current can be read apart from the bench references.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddh vddh 0 {vdd}
vddb vddb 0 {vdd}

* BIAS
* The bias supply is steady from the operating point, because a run through the power-on trip near
* 2 ms stalls the solver at this run's coarse steps. The run checks that IBA flows.
* The held copy takes IBK, which comes from the same rppd multiplier as IBA through a like sink.
xbias vddb 0 por_bias ibt ibc ibp ibk_run iba_run ibb bias
xwpor por_bias 0 cparasitic c=30f
vibb vddb ibb 0
viba iba iba_run 0
viba2 iba2 ibk_run 0

* INPUT NODE OF THE TIA
* tia_core at the typical trim code, with the photodiode and its post amplifier, on the bias supply.
cpd in 0 10p
ipd in 0 50n
xtia vddb 0 in tout tout vagc trim3 0 trim1 0 ibt ibc tia_core
xpost vddb 0 tout ref pop pon 0 ibp postamp
rtrim3 vddb trim3 1k
rtrim1 vddb trim1 1k

* COPY OF MT
* Gate on VAGC, source buffered from IN, 10 mV across.
emts mts 0 in 0 1
emtd mtd 0 in 0 1
vmtd mtd2 mtd 10m
xmt mtd2 vagc mts 0 sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* INPUTS
* POR presets VAGC to the bottom before each slope run. VREF steps to 0.3 V once, to show
* that the attack threshold is an offset above VREF.
vrefs vrefs 0 pwl(0 {vref} 15m {vref} 15.01m 0.3 18m 0.3 18.01m {vref})
rref vrefs vref 10k
* The climb to the top holds VPK at the clamp from 19 to 99 ms, because at ff_wcs the integrator was
* still slewing at the end of a 35 ms window. The error of -30 mV reads the linear down slope, and
* VPK at zero the down path at full error.
.param top_end=99m
vpks vpks 0 pwl(0 0 1m 0 1.01m {0.8*vref} 4m {0.8*vref} 4.01m {vref} 7m {vref}
+ 7.01m {1.2*vref} 10m {1.2*vref} 10.01m 0 11m 0 11.01m {1.3*vref} 14m {1.3*vref}
+ 14.01m 0 15m 0 15.01m 0.345 18m 0.345 18.01m 0 19m 0 19.01m {1.3*vref} {top_end} {1.3*vref}
+ {top_end + 0.01m} {1.2*vref} {top_end + 4m} {1.2*vref} {top_end + 4.01m} {vref - 0.03} {top_end + 7m} {vref - 0.03}
+ {top_end + 7.01m} 0)
rpk vpks vpk 10k
vpor pors 0 pwl(0 {vdd} 1m {vdd} 1.01m 0 10m 0 10.01m {vdd} 11m {vdd} 11.01m 0
+ 14m 0 14.01m {vdd} 15m {vdd} 15.01m 0 18m 0 18.01m {vdd} 19m {vdd} 19.01m 0)
rpor pors por 10k

xagc vdd 0 vpk vref por vagc iba iatk agc_integrator

* HELD COPY
* VAGC held mid-range for the transconductance sweep and the capacitance.
vpk2 vpk2 0 {vref}
vhold vagc2 0 0.5 ac 1
xagc2 vddh 0 vpk2 vref 0 vagc2 iba2 iatk2 agc_integrator

.control
set num_threads=1
set failed = 0
tran 10u 123m

* RUN
let rmt = 0.01/(-i(vmtd))
let supply = -i(vdd)
foreach name vpor vbot rbot inv inrv isup iba s12a s12b s13a s13b s45a s45b vtop rtop vtopn sdna sdnb srla srlb vbots vrail vtopa
  let $name = -1e30
end
meas tran vpor find v(vagc) at=1m
meas tran vbot avg v(vagc) from=3.5m to=4m
meas tran rbot avg rmt from=3.5m to=4m
meas tran inv avg v(in) from=3.5m to=4m
meas tran inrv avg v(xagc.in_replica) from=3.5m to=4m
meas tran isup avg supply from=5m to=7m
meas tran iba avg i(viba) from=5m to=7m
meas tran s12a find v(vagc) at=7.5m
meas tran s12b find v(vagc) at=9.5m
meas tran s13a find v(vagc) at=11.5m
meas tran s13b find v(vagc) at=13.5m
meas tran s45a find v(vagc) at=15.5m
meas tran s45b find v(vagc) at=17.5m
meas tran vtop avg v(vagc) from=98m to=99m
meas tran rtop avg rmt from=98m to=99m
meas tran vtopn avg v(vagc) from=102m to=103m
meas tran sdna find v(vagc) at=104m
meas tran sdnb find v(vagc) at=106m
meas tran srla find v(vagc) at=106.2m
meas tran srlb find v(vagc) at=107.2m
meas tran vbots avg v(vagc) from=122m to=123m
meas tran vrail avg v(xagc.top) from=98m to=99m
meas tran vtopa avg v(vagc) from=96m to=97m
foreach name vpor vbot rbot inv inrv isup iba s12a s12b s13a s13b s45a s45b vtop rtop vtopn sdna sdnb srla srlb vbots vrail vtopa
  let check = $name
  if check < -1e29
    echo "ERROR: measure $name failed"
    set failed = 1
  end
end
* At ff, 70 C the integrator slews under 13 mV/ms, so the top is read only once VAGC has stopped.
if abs(vtop - vtopa) > 2m
  echo "ERROR: VAGC is still moving at the top"
  set failed = 1
end
let vagc_preset_v = vpor
let vagc_bottom_v = vbot
let vagc_top_v = vtop
let vagc_top_120_v = vtopn
let vagc_bottom_slewed_v = vbots
let top_rail_margin_mv = (vrail - vtop)*1e3
let rmt_bottom_mohm = rbot/1e6
let rmt_top_kohm = rtop/1e3
let in_replica_offset_mv = (inrv - inv)*1e3
let supply_na = (isup - iba)*1e9
let iba_na = iba*1e9
if iba_na lt 10
  echo "ERROR: no current in IBA, the bias is not running"
  set failed = 1
end
let slope_120_mv_ms = (s12b - s12a)*1e3/2
let slope_130_mv_ms = (s13b - s13a)*1e3/2
let slope_vref300_mv_ms = (s45b - s45a)*1e3/2
let slope_down_mv_ms = (sdnb - sdna)*1e3/2
let slope_full_down_mv_ms = (srlb - srla)*1e3

if $failed = 0
  echo "vagc_bottom_v = $&vagc_bottom_v"
  echo "vagc_top_v = $&vagc_top_v"
  echo "vagc_top_120_v = $&vagc_top_120_v"
  echo "vagc_preset_v = $&vagc_preset_v"
  echo "vagc_bottom_slewed_v = $&vagc_bottom_slewed_v"
  echo "top_rail_margin_mv = $&top_rail_margin_mv"
  echo "rmt_bottom_mohm = $&rmt_bottom_mohm"
  echo "rmt_top_kohm = $&rmt_top_kohm"
  echo "in_replica_offset_mv = $&in_replica_offset_mv"
  echo "slope_120_mv_ms = $&slope_120_mv_ms"
  echo "slope_130_mv_ms = $&slope_130_mv_ms"
  echo "slope_vref300_mv_ms = $&slope_vref300_mv_ms"
  echo "slope_down_mv_ms = $&slope_down_mv_ms"
  echo "slope_full_down_mv_ms = $&slope_full_down_mv_ms"
  echo "supply_na = $&supply_na"
  echo "iba_na = $&iba_na"
end

* HELD SWEEP
dc vpk2 0.05 0.23 1m
let iout = i(vhold)
let gm = deriv(iout)
foreach name gmz izero ineg ipos ioff
  let $name = -1e30
end
meas dc gmz find gm at=0.15
meas dc izero find iout at=0.15
meas dc ineg find iout at=0.1
meas dc ipos find iout at=0.18
meas dc ioff when iout=0
foreach name gmz izero ineg ipos ioff
  let check = $name
  if check < -1e29
    echo "ERROR: measure $name failed"
    set failed = 1
  end
end
let gm_ns = gmz*1e9
let linear_m50 = (ineg - izero)/(gmz*-0.05)
let linear_p30 = (ipos - izero)/(gmz*0.03)
let offset_mv = (ioff - 0.15)*1e3
if $failed = 0
  echo "gm_ns = $&gm_ns"
  echo "linear_m50 = $&linear_m50"
  echo "linear_p30 = $&linear_p30"
  echo "offset_mv = $&offset_mv"
end

* CAPACITANCE
ac lin 1 100 100
let cint_pf = -imag(i(vhold))/(2*pi*100)*1e12
let tau_ms = cint_pf/dc1.gm_ns
if $failed = 0
  echo "cint_pf = $&cint_pf"
  echo "tau_ms = $&tau_ms"
end

.endc
.end
