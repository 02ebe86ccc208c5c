* noise output noise at code 16 in both ranges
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

* factor with Sparse 1.3: ngspice's KLU has no noise analysis
.option sparse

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

* signal
Vsig sig 0 {vcm} ac 1
Vpd pds 0 0

.control
set wr_singlescale
set wr_vecnames

* Run ECG, then EEG (eeg = 1); the post reads noise.txt and noise_eeg.txt
* Each sweep starts 2.5 decades below the range's band edge, so that the edge is a sweep point.
foreach range 0 1
  if $range = 0
    set tag = ""
    set fstart = 0.474342
    set fstop = 150
    set spectrum = noise1
    set total = noise2
  else
    set tag = "_eeg"
    set fstart = 0.158114
    set fstop = 50
    set spectrum = noise3
    set total = noise4
  end
  alterparam eeg=$range
  reset
  noise v(vout) Vsig dec 50 $fstart $fstop 1
  setplot $spectrum
  wrdata noise{$tag}.txt onoise_spectrum
  setplot $total
  print all > noise_contributions{$tag}.txt
  echo "onoise_total{$tag} = $&onoise_total"
end
.endc
.end
