* trim_cmp comparator delay on a 6 uV/us ramp, current and input capacitance
.include ip/ibf_bias.spice
.include ip/ibf_trim_cmp.spice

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

* comparator on its own supply pin; trim rises at 0.2 ms through 1 kOhm
Vddc vdd vddc 0
Vtr trims 0 pwl(0 0 0.2m 0 0.201m {vdd})
Rtr trims trim 1k

* inn (V1) at vcm; inp (V2) 5 mV below, up at 6 uV/us from 0.4 ms, 5 mV above, down from 2.267 ms
* crossings at 1.2333 ms (rising) and 3.1 ms (falling)
Vinn inn 0 {vcm}
Vinp inp 0 pwl(0 {vcm-5m} 0.4m {vcm-5m} 2.0667m {vcm+5m} 2.2667m {vcm+5m} 3.9333m {vcm-5m})
XC inp inn vbp trim out vddc 0 ibf_trim_cmp

* second copy, always on, for the input capacitance at 1 kHz
Vddc2 vdd vddc2 0
Vin2 in2 0 dc {vcm} ac 1
Vinn2 inn2 0 {vcm}
XC2 in2 inn2 vbp vdd out2 vddc2 0 ibf_trim_cmp

.control
set num_threads=1
tran 0.2u 4.2m 0 0.5u

* time each output edge from its crossing
meas tran tout_up when v(out)=0.6 rise=1 td=1m
meas tran tout_dn when v(out)=0.6 fall=1 td=2.5m
let delay_up_us = (tout_up - 1.2333333e-3)*1e6
let delay_dn_us = (tout_dn - 3.1e-3)*1e6
let delay_us = delay_up_us
if delay_dn_us > delay_us
  let delay_us = delay_dn_us
end
let delay_mean_us = (delay_up_us + delay_dn_us)/2
let offset_uv = 6*(delay_up_us - delay_dn_us)/2

* check that out stays at 0 while trim = 0 and at 1 at the top of the ramp
meas tran out_idle max v(out) from=0 to=0.19m
meas tran out_high find v(out) at=2.2m
let out_idle_mv = 1000*out_idle
let out_high_v = out_high

* take the supply current in trim mode and idle, from the transient
meas tran ion avg i(Vddc) from=0.9m to=1.0m
meas tran ioff avg i(Vddc) from=0.05m to=0.19m
let i_trim_na = ion*1e9
let i_idle_pa = ioff*1e12

echo "delay_up_us = $&delay_up_us"
echo "delay_dn_us = $&delay_dn_us"
echo "delay_us = $&delay_us"
echo "delay_mean_us = $&delay_mean_us"
echo "offset_uv = $&offset_uv"
echo "out_idle_mv = $&out_idle_mv"
echo "out_high_v = $&out_high_v"
echo "i_trim_na = $&i_trim_na"
echo "i_idle_pa = $&i_idle_pa"
* input capacitance of inp at 1 kHz, trim = 1
ac lin 1 1k 1k
let cin_ff = 1e15*abs(imag(i(Vin2)))/(2*pi*1e3)

echo "cin_ff = $&cin_ff"
.endc
.end
