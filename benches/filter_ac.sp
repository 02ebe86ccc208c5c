* filter_ac whole filter at code 16 in both ranges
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

* signal
Vsig sig 0 {vcm} ac 1
Vpd pds 0 0

.control
set wr_singlescale
set wr_vecnames

* Run ECG, then EEG (eeg = 1); the post reads filter_ac.txt and filter_ac_eeg.txt
foreach range 0 1
  if $range = 0
    set tag = ""
  else
    set tag = "_eeg"
  end
  alterparam eeg=$range
  reset
  op
  let offset_mv = 1000*(v(vout) - v(vcm))
  echo "offset{$tag}_mv = $&offset_mv"

  * headroom of the composites in OTA D and the bias, against 5 UT
  let vsg_master_mv = 1000*(v(vdd) - v(xdut.vbp))
  let vsg_fold_mv = 1000*(v(vdd) - v(xdut.xd.fold))
  let vgs_load_mv = 1000*v(xdut.xd.d1)
  let vgs_shunt_mv = 1000*v(xdut.vbn)
  let vgs_ref_mv = 1000*v(iref)
  let vsd_tail_mv = 1000*(v(vdd) - v(xdut.xd.tail))
  let vsd_pair_mv = 1000*(v(xdut.xd.tail) - v(xdut.xd.d1))
  let vds_out_mv = 1000*min(v(vout), v(vdd) - v(vout))
  let headroom = vector(8)
  let headroom[0] = vsg_master_mv
  let headroom[1] = vsg_fold_mv
  let headroom[2] = vgs_load_mv
  let headroom[3] = vgs_shunt_mv
  let headroom[4] = vgs_ref_mv
  let headroom[5] = vsd_tail_mv
  let headroom[6] = vsd_pair_mv
  let headroom[7] = vds_out_mv
  let headroom_min_mv = vecmin(headroom)
  echo "vsg_master{$tag}_mv = $&vsg_master_mv"
  echo "vsg_fold{$tag}_mv = $&vsg_fold_mv"
  echo "vgs_load{$tag}_mv = $&vgs_load_mv"
  echo "vgs_shunt{$tag}_mv = $&vgs_shunt_mv"
  echo "vgs_ref{$tag}_mv = $&vgs_ref_mv"
  echo "vsd_tail{$tag}_mv = $&vsd_tail_mv"
  echo "vsd_pair{$tag}_mv = $&vsd_pair_mv"
  echo "vds_out{$tag}_mv = $&vds_out_mv"
  echo "headroom_min{$tag}_mv = $&headroom_min_mv"
  ac dec 100 0.5 2k
  let gain = abs(v(vout))
  wrdata filter_ac{$tag}.txt gain
end
.endc
.end
