* thd 10 Hz tone at code 16
.include ip/ibf_ota.spice
.include ip/ibf_bias.spice
.include ip/ibf_trim_dac.spice
.include ip/ibf_caps.spice
.include ip/ibf_filter.spice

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

XDUT vin vout vcm iref b4 b3 b2 b1 b0 pd eeg vdd 0 ibf_filter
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
