* ibf_ota gate-driven current-mirror OTA

* M1 gate is the inverting input: its current reaches the output through M7, M9, M11 and M12.
* Every composite is a self-cascode: a long narrow bottom stack (the matching, the current density)
* under a wide short top device (S top / S bottom near 100, so the inner node sits at 4.6 UT).
* Operating point at tt, code 16, ECG: It = 2.1 nA, m = 0.5, every NMOS composite at 0.53 nA.
.subckt ibf_ota inp inn out vbp vbn vdd vss

* tail, It: slave of the ibf_bias master, three composites of the master's W/L in parallel
* 3 x 160 um2 bottoms hold the tail-to-master error near 1.1 % (1 sigma, estimate)
* S = 2/80 per composite keeps VSG >= 5 UT at ff_hot in EEG, where It is a third
XM13aB1 t13a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13aB2 t13a2 vbp t13a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13aB3 t13a3 vbp t13a2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13aB4 t13a4 vbp t13a3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13aC tail vbp t13a4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM13bB1 t13b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13bB2 t13b2 vbp t13b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13bB3 t13b3 vbp t13b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13bB4 t13b4 vbp t13b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13bC tail vbp t13b4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM13cB1 t13c1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13cB2 t13c2 vbp t13c1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13cB3 t13c3 vbp t13c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13cB4 t13c4 vbp t13c3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13cC tail vbp t13c4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, n-well on the common source (no body effect)
* W/L = 1 keeps both in weak inversion; L = 10 keeps VSG >= 0 at ff_hot; 100 um2 for offset and 1/f
* each split into two 5/10 fingers, drawn common-centroid (M1a M2a M2b M1b)
XM1a d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M5, M6 shunt sinks on vbn from the shared shunt diodes of ibf_bias: It/4 each, so m = 0.5 by count
* Every NMOS composite in this block is one unit: bottom 2 x (1/20), 40 um2, top 2.5/1.
* S = 1/40 lifts VGS to 0.28 V at ff_hot, which keeps M1 and M5 saturated there.
XM5B1 n51 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B2 n52 vbn n51 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5C d1 vbn n52 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6B1 n61 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B2 n62 vbn n61 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6C d2 vbn n62 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M7, M8 load diodes at (1 - m) It/2
* 40 um2 holds the mirror error near 3.5 %; with M9 and the drawn wiring the transconductance
* lags 45 deg near 3.5 kHz (ota_ac gm_pole_hz, extracted OTA)
XM7B1 n71 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7B2 n72 d1 n71 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7C d1 d1 n72 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM8B1 n81 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8B2 n82 d2 n81 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8C d2 d2 n82 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M9, M10 output mirrors, equal to M7, M8
XM9B1 n91 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9B2 n92 d1 n91 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9C fold d1 n92 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM10B1 n101 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10B2 n102 d2 n101 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10C out d2 n102 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M11, M12 PMOS output mirror at (1 - m) It/2
* bottom 3 x (0.65/20): W/L 1/92 keeps VSG >= 5 UT at ff_hot in EEG; 39 um2 (6.5 % error) is
* what the fold pole allows: at 45 um2 the extracted phase error at fc passed 2.2 deg at ss_cold
XM11B1 p111 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11B2 p112 fold p111 vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11B3 p113 fold p112 vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11C fold fold p113 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM12B1 p121 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM12B2 p122 fold p121 vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM12B3 p123 fold p122 vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM12C out fold p123 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends ibf_ota
