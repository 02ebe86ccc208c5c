* ibf_filter third-order leapfrog low-pass

* Node equations from vcm: C1 V1' = gm (Vin - V1) - gm V2, 2C V2' = gm (V1 - V3), C V3' = gm (V2 - V3).
* eeg = 1 divides every OTA current by three at the same code: 50 Hz in place of 150 Hz.
* The deck includes the leaf blocks (ibf_ota, ibf_trim_dac, ibf_bias) and ibf_caps beside this file.
.subckt ibf_filter vin vout vcm iref b4 b3 b2 b1 b0 pd eeg vdd vss

* trim and bias
XDAC iref b4 b3 b2 b1 b0 pd ibias vdd vss ibf_trim_dac
XBIAS ibias pd eeg vbp vbn vdd vss ibf_bias

* integrators A to D
XA vin v1 v1 vbp vbn vdd vss ibf_ota
XB vcm v2 v1 vbp vbn vdd vss ibf_ota
XC v1 vout v2 vbp vbn vdd vss ibf_ota
XD v2 vout vout vbp vbn vdd vss ibf_ota

* node capacitors 1:2:1, top plates on the signal
XC1 v1 vss ibf_cap1
XC2 v2 vss ibf_cap2
XC3 vout vss ibf_cap3

* pd clamps to vcm
* 0.42/8: on at 0.7 V VGS in pd; off at VGS = -vcm, far below the 4.7 pS of an OTA output
XCL1 v1 pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCL2 v2 pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCL3 vout pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cw_v1 v1 vss 50f
Cw_v2 v2 vss 50f
Cw_v3 vout vss 50f
Cw_vcm vcm vss 50f
Cw_ibias ibias vss 20f

.ends ibf_filter
