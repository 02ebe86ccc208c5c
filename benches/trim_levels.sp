* trim_levels levels, clamps and V1 settling in trim mode
.include ip/ibf_bias.spice
.include ip/ibf_trim_levels.spice
.include ip/ibf_trim_clamps.spice

* solve the operating point by spice3 gmin stepping: with the project's options alone (source
* stepping) it fails at ss_cold
.option gminsteps=10
.param vcm=0.45 iref0=0.7n code=16

* supply, and vbp from the bias block's master composite carrying I(code) of the PTAT reference
* (the operating point of the whole DAC and bias fails by source stepping at ss_cold; the master
* alone gives vbp within 1 mV of it at tt, ss_cold and ff_hot)
Vdd vdd 0 {vdd}
Bref vbp 0 i = iref0*(temper + 273.15)/300.15*(46.5 + code)/62
XMB vbp vbp vdd vdd ibf_bias_master

* vcm through 10 kOhm; the levels and the clamps on their own supply pins
Vcmsrc cmsrc 0 {vcm}
Rcm cmsrc vcm 10k
Vddl vdd vddl 0
Vddc vdd vddc 0

* trim rises at 3 ms; drive_hi toggles every 1 ms from 16 ms; both through 1 kOhm, 1 us edges
Vtr trims 0 pwl(0 0 3m 0 3.001m {vdd})
Rtr trims trim 1k
Vdh dhs 0 pwl(0 {vdd} 16m {vdd} 16.001m 0 17m 0 17.001m {vdd} 18m {vdd} 18.001m 0 19m 0 19.001m {vdd}
+ 21m {vdd} 21.001m 0 22m 0 22.001m {vdd} 23m {vdd} 23.001m 0 24m 0 24.001m {vdd})
Rdh dhs drive_hi 1k
Vpdc pdcs 0 0
Rpdc pdcs pdc 1k

XLEV vcm vbp trim u_hi u_mid u_lo vddl 0 ibf_trim_levels
XCL v1 v2 v3 vcm u_hi u_mid u_lo pdc trim drive_hi vddc 0 ibf_trim_clamps

* bench load: the node capacitors and the OTA currents, +1.5 nA into V1 and +0.5 nA into V3
* until 20 ms, then -1.5 nA and -0.5 nA
Cv1 v1 0 27p
Cv2 v2 0 54p
Cv3 v3 0 27.5p
Iv1 0 v1 pwl(0 0 15m 0 15.01m 1.5n 20m 1.5n 20.01m -1.5n)
Iv3 0 v3 pwl(0 0 15m 0 15.01m 0.5n 20m 0.5n 20.01m -0.5n)
Rv2 v2 vcm 1G

.control
set num_threads=1
tran 0.5u 25m 0 2u

* read the levels at rest, no bench current
meas tran uh find v(u_hi) at=14.9m
meas tran um find v(u_mid) at=14.9m
meas tran ul find v(u_lo) at=14.9m
meas tran vc find v(vcm) at=14.9m
let vh_mv = 1000*(uh - um)
let vl_mv = 1000*(um - ul)
let mid_offset_mv = 1000*(um - vc)

* take the supply current of the levels in trim mode and idle, from the transient
meas tran il_on avg i(Vddl) from=12m to=15m
meas tran il_off avg i(Vddl) from=2.3m to=2.95m
meas tran ic_off avg i(Vddc) from=2.3m to=2.95m
let i_trim_na = il_on*1e9
let i_idle_pa = il_off*1e12
let i_clamps_idle_pa = ic_off*1e12

* settle each toggle to (Vh + Vl)/1000 of its level at 0.95 ms
let thr = (vh_mv + vl_mv)*1e-6
let settle_up_us = 0
let settle_dn_us = 0
let settle_drive_us = 0
let drive = v(v1) - v(v3)
foreach tk 16 17 18 19 21 22 23 24
  let t0 = $tk*1e-3
  let ta = t0 + 0.95e-3
  let tb = t0 + 0.5e-3
  meas tran vend find v(v1) at=$&ta
  let err = abs(v(v1) - vend)
  let win = (time gt t0)*(time lt t0 + 0.95e-3)
  let late = win*(err gt thr)*(time - t0)
  let s_us = vecmax(late)*1e6
  meas tran v3end find v(v3) at=$&ta
  let dend = vend - v3end
  let derr = abs(drive - dend)
  let dlate = win*(derr gt thr)*(time - t0)
  let d_us = vecmax(dlate)*1e6
  if d_us > settle_drive_us
    let settle_drive_us = d_us
  end
  meas tran dhnow find v(drive_hi) at=$&tb
  if dhnow > 0.6
    if s_us > settle_up_us
      let settle_up_us = s_us
    end
  else
    if s_us > settle_dn_us
      let settle_dn_us = s_us
    end
  end
end
let settle_us = settle_up_us
if settle_dn_us > settle_us
  let settle_us = settle_dn_us
end

* hold: V1 and V3 against the OTA currents swinging by 3 nA and 1 nA
meas tran v1hp find v(v1) at=19.95m
meas tran v1hm find v(v1) at=24.95m
meas tran v1lp find v(v1) at=18.95m
meas tran v1lm find v(v1) at=23.95m
meas tran v3p find v(v3) at=19.95m
meas tran v3m find v(v3) at=24.95m
meas tran v3lp find v(v3) at=18.95m
let hold_hi_uv = 1e6*abs(v1hp - v1hm)
let hold_lo_uv = 1e6*abs(v1lp - v1lm)
let hold_mid_uv = 1e6*abs(v3p - v3m)

* Vh and Vl as V1 and V3 see them, the OTA currents on
let vh_v1_mv = 1000*(v1hp - v3p)
let vl_v1_mv = 1000*(v3lp - v1lp)

echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "mid_offset_mv = $&mid_offset_mv"
echo "i_trim_na = $&i_trim_na"
echo "i_idle_pa = $&i_idle_pa"
echo "i_clamps_idle_pa = $&i_clamps_idle_pa"
echo "settle_up_us = $&settle_up_us"
echo "settle_dn_us = $&settle_dn_us"
echo "settle_us = $&settle_us"
echo "settle_drive_us = $&settle_drive_us"
echo "hold_hi_uv = $&hold_hi_uv"
echo "hold_lo_uv = $&hold_lo_uv"
echo "hold_mid_uv = $&hold_mid_uv"
echo "vh_v1_mv = $&vh_v1_mv"
echo "vl_v1_mv = $&vl_v1_mv"
.endc
.end
