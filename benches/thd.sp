* thd 10 Hz tone at code 16
.include ip/ibf_ota.spice
.include ip/ibf_bias.spice
.include ip/ibf_trim_dac.spice
.include ip/ibf_trim_rail.spice
.include ip/ibf_trim_levels.spice
.include ip/ibf_trim_cmp.spice
.include ip/ibf_trim_clamps.spice
.include ip/ibf_caps.spice
.include ip/ibf_filter.spice
.include benches/ibf_logic_load.spice
.include benches/ibf_logic_idle.spice

.param vcm=0.45 iref0=0.7n

* supply, reference and vcm
Vdd vdd 0 {vdd}
Bref 0 iref i = iref0*(temper + 273.15)/300.15
Vcmsrc cmsrc 0 {vcm}
Rcm cmsrc vcm 10k
Rsig sig vin 10k

* trim code 16 and pd through 1 kOhm
Vb4 b4s 0 {vdd}
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Rpd pds pd 1k
Veeg eegs 0 0
Reeg eegs eeg 1k

* start-up trim at rest: rst_n held low, the pin code on the DAC, the controller unpowered
Vrst rsts 0 0
Vcal cals 0 0
Vauto autos 0 0
Rrst rsts rst_n 1k
Rcal cals cal 1k
Rauto autos auto 1k
XLOGIC vddl lc4 lc3 lc2 lc1 lc0 lte ldh ldn lft 0 ibf_logic_idle

XDUT vin vout vcm iref b4 b3 b2 b1 b0 pd eeg auto cal rst_n done fault vddl lrst_n cmp
+ lc4 lc3 lc2 lc1 lc0 lte ldh ldn lft vdd 0 ibf_filter
Cload vout 0 0.5p

* signal, 30 mV
Vsig sig 0 sin({vcm} 30m 10)
Vpd pds 0 0

.control
set wr_singlescale
set wr_vecnames
tran 20u 250m 0 20u
wrdata thd.txt v(vout)
.endc
.end
