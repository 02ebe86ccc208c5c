* power supply current at code 16 in both ranges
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

.param vcm=0.45 iref0=0.7n eeg=0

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
Veeg eegs 0 {vdd*eeg}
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

* signal at rest; pd asserted at 30 ms with a 1 us edge
Vsig sig 0 {vcm}
Vpd pds 0 pwl(0 0 30m 0 30.001m {vdd})

.control
* Run ECG, then EEG (eeg = 1)
foreach range 0 1
  if $range = 0
    set tag = ""
  else
    set tag = "_eeg"
  end
  alterparam eeg=$range
  reset
  tran 50u 60m 0 50u
  meas tran ivdd{$tag} avg i(Vdd) from=10m to=30m
  let power_nw = -1e9*ivdd{$tag}*v(vdd)[0]
  echo "power{$tag}_nw = $&power_nw"

  * power-down current, reached by transient: a pd operating point of the extracted OTA fails
  meas tran ipd{$tag} avg i(Vdd) from=45m to=60m
  let pd_na = -1e9*ipd{$tag}
  echo "pd{$tag}_na = $&pd_na"
end

* Estimate the start-up trim controller's power during a search: not simulated, since d_cosim
* draws no supply. 146 flops at about 21 fJ a clock cycle at 1.2 V, at 32.768 kHz, and the
* Liberty leakage of its 936 cells at tt_025C_1v80 (3.16 nW) scaled by (1.2/1.8)^2; outside a
* search the header cuts its rail and the transistor figures above hold what leaks.
let logic_search_est_nw = 146*21e-15*32768*1e9 + 3.16*(1.2/1.8)^2
echo "logic_search_est_nw = $&logic_search_est_nw"
.endc
.end
