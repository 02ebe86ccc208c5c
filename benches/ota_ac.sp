* ota_ac one OTA at the follower operating point
.include ip/ibf_ota.spice
.include ip/ibf_bias.spice
.include ip/ibf_trim_dac.spice
.include ip/ibf_caps.spice

.param vcm=0.45 iref0=0.7n eeg=0

* supplies, reference, code 16 and the range (eeg = 1: EEG)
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
Veeg eegs 0 {vdd*eeg}
Reeg eegs eeg 1k
XDAC iref b4 b3 b2 b1 b0 pd ibias vdd 0 ibf_trim_dac
XBIAS ibias pd eeg vbp vbn vdd 0 ibf_bias

* OTA under test, input at vcm through 10 kOhm
Vcmsrc cmsrc 0 {vcm} ac 0
Rcm cmsrc inp 10k
XOTA inp inn out vbp vbn vdd 0 ibf_ota

* smallest integrator node: C3 and the output load
XLOAD out 0 ibf_cap3
Cload out 0 0.5p

* follower loop, closed at DC by L, opened for AC
Lloop out inn 1e18
Cinj inn inj 1
Vinj inj 0 0 ac 0

* output hold for the gain runs, through 1 F
Chold out hold 1
Vhold hold 0 0 ac 0

.control
* Run ECG, then EEG on the same draw
foreach range 0 1
  if $range = 0
    set tag = ""
  else
    set tag = "_eeg"
  end
  alterparam eeg=$range
  reset
  alter Chold c=1
  alter Vinj acmag=0

  * gm and its phase: input driven, output held; where it lags 45 deg stands for the mirror poles
  * Each ac finds its own operating point, a few seconds here, so gm is the sweep's 1 mHz point.
  alter Vhold acmag=0
  alter Vcmsrc acmag=1
  ac dec 40 1m 1meg
  let gm_ns = 1e9*abs(i(Vhold)[0])
  echo "gm{$tag}_ns = $&gm_ns"
  set gm_keep = "$&gm_ns"
  let gm_phase = cph(i(Vhold))
  let gm_lag_deg = 180/pi*(gm_phase[0] - gm_phase)
  meas ac gm_pole{$tag}_hz when gm_lag_deg=45
  alter Vcmsrc acmag=0

  * g_out: inputs grounded, output driven
  alter Vhold acmag=1
  ac lin 1 1m 1m
  let gout_ps = 1e12*abs(i(Vhold))
  let gain_db = 20*log10($gm_keep*1e3/gout_ps)
  echo "gout{$tag}_ps = $&gout_ps"
  echo "gain{$tag}_db = $&gain_db"

  * loop gain of the follower with the hold removed
  alter Vhold acmag=0
  alter Chold c=1e-21
  alter Vinj acmag=1
  ac dec 40 1 100k
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf{$tag}_hz when loop_db=0
  let ugf_keep = ugf{$tag}_hz
  meas ac phase_ugf{$tag} find loop_deg at=ugf_keep
  meas ac phase_fc{$tag} find loop_deg at=150
  let pm_deg = 180 + phase_ugf{$tag}
  let phase_error_fc_deg = -90 - phase_fc{$tag}
  echo "pm{$tag}_deg = $&pm_deg"
  echo "phase_error_fc{$tag}_deg = $&phase_error_fc_deg"
  if $range = 0
    set gm_ecg = "$gm_keep"
  end
end

* Ratio of the ranges' gm: the 3:1 of the bias master with its mismatch
let gm_ratio = $gm_ecg/$gm_keep
echo "gm_ratio = $&gm_ratio"
.endc
.end
