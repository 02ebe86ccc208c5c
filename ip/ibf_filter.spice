* ibf_filter third-order leapfrog low-pass

* Node equations from vcm: C1 V1' = gm (Vin - V1) - gm V2, 2C V2' = gm (V1 - V3), C V3' = gm (V2 - V3).
* eeg = 1 divides every OTA current by three at the same code: 50 Hz in place of 150 Hz.
* In trim mode V1 is driven from u_hi or u_lo and V3 held at u_mid, so that OTA C and the V2 node
* run as a relaxation oscillator that the start-up trim's controller times against clk.
* The controller sits on its own rail vddl outside this netlist: its outputs come in as l_code4 to
* l_fault, its reset goes out as lrst_n and the comparator as cmp.
* The deck includes the leaf blocks and ibf_caps beside this file.
.subckt ibf_filter vin vout vcm iref b4 b3 b2 b1 b0 pd eeg auto cal rst_n done fault
+ vddl lrst_n cmp l_code4 l_code3 l_code2 l_code1 l_code0 l_trim_en l_drive_hi l_done l_fault vdd vss

* always-on cells of the start-up trim: request, rail, isolation, code latch, mux, range gate
XRAIL rst_n cal auto eeg pd b4 b3 b2 b1 b0 l_code4 l_code3 l_code2 l_code1 l_code0 l_trim_en
+ l_drive_hi l_done l_fault dac4 dac3 dac2 dac1 dac0 range trim_en drive_hi done fault vddl lrst_n
+ vdd vss ibf_trim_rail

* trim and bias
XDAC iref dac4 dac3 dac2 dac1 dac0 pd ibias vdd vss ibf_trim_dac
XBIAS ibias pd range vbp vbn vdd vss ibf_bias

* integrators A to D
XA vin v1 v1 vbp vbn vdd vss ibf_ota
XB vcm v2 v1 vbp vbn vdd vss ibf_ota
XC v1 vout v2 vbp vbn vdd vss ibf_ota
XD v2 vout vout vbp vbn vdd vss ibf_ota

* node capacitors 1:2:1, top plates on the signal
XC1 v1 vss ibf_cap1
XC2 v2 vss ibf_cap2
XC3 vout vss ibf_cap3

* clamps: V1 to V3 at vcm in pd; V1 at u_hi or u_lo and V3 at u_mid in trim mode
XCL v1 v2 vout vcm u_hi u_mid u_lo pd trim_en drive_hi vdd vss ibf_trim_clamps

* trim levels and comparator, on only in trim mode
XLEV vcm vbp trim_en u_hi u_mid u_lo vdd vss ibf_trim_levels
XCMP v2 v1 vbp trim_en cmp vdd vss ibf_trim_cmp

* estimated wire loads
Cw_v1 v1 vss 50f
Cw_v2 v2 vss 50f
Cw_v3 vout vss 50f
Cw_vcm vcm vss 50f
Cw_ibias ibias vss 20f

.ends ibf_filter
