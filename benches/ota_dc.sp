* ota_dc OTA transfer over the differential input
.include ip/ibf_ota.spice
.include ip/ibf_bias.spice
.include ip/ibf_trim_dac.spice

.param vcm=0.45 iref0=0.7n

* supplies, reference and code 16
Vdd vdd 0 {vdd}
Bref 0 iref i = iref0*(temper + 273.15)/300.15
Vb4 b4s 0 {vdd}
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Vpd pds 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Rpd pds pd 1k
Veeg eegs 0 0
Reeg eegs eeg 1k
XDAC iref b4 b3 b2 b1 b0 pd ibias vdd 0 ibf_trim_dac
XBIAS ibias pd eeg vbp vbn vdd 0 ibf_bias

* OTA with inn and out held at vcm, inp swept
Vcm0 cm 0 {vcm}
Vdiff inp cm 0
Vhold out 0 {vcm}
XOTA inp cm out vbp vbn vdd 0 ibf_ota

.control
set wr_singlescale
set wr_vecnames
dc Vdiff -80m 80m 2m
let iout = i(Vhold)
wrdata ota_dc.txt iout
.endc
.end
