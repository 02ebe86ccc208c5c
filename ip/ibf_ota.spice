* ibf_ota gate-driven current-mirror OTA

* M1 gate is the inverting input: its current reaches the output through M7, M9, M11 and M12.
* Every composite is a self-cascode: a long narrow bottom stack (the matching, the current density)
* under a wide short top device (S top / S bottom = 100, so the inner node sits at 4.6 UT).
* Operating point at tt, code 16: It = 2.1 nA, m = 0.5, every NMOS composite at 0.53 nA.
.subckt ibf_ota inp inn out vbp vdd vss

* tail, It: slave of the ibf_bias master, three master composites in parallel
* 3 x 400 um2 bottoms hold the tail-to-master error near 0.8 % (1 sigma, estimate)
* S = 5/80 per composite puts VSG at 0.19 V at ff_hot (>= 5 UT) and 0.49 V at ss_cold
XM13aB1 t13a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13aB2 t13a2 vbp t13a1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13aB3 t13a3 vbp t13a2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13aB4 t13a4 vbp t13a3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13aC tail vbp t13a4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM13bB1 t13b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13bB2 t13b2 vbp t13b1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13bB3 t13b3 vbp t13b2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13bB4 t13b4 vbp t13b3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13bC tail vbp t13b4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM13cB1 t13c1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13cB2 t13c2 vbp t13c1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13cB3 t13c3 vbp t13c2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13cB4 t13c4 vbp t13c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13cC tail vbp t13c4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, n-well on the common source (no body effect)
* W/L = 1 keeps both in weak inversion; L = 10 keeps VSG >= 0 at ff_hot; 100 um2 for offset and 1/f
* each split into two 5/10 fingers, drawn common-centroid (M1a M2a M2b M1b)
XM1a d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M14, It into the M3/M4 diodes: same composite as the tail, so m tracks over code and temperature
XM14aB1 t14a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14aB2 t14a2 vbp t14a1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14aB3 t14a3 vbp t14a2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14aB4 t14a4 vbp t14a3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14aC shunt vbp t14a4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM14bB1 t14b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14bB2 t14b2 vbp t14b1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14bB3 t14b3 vbp t14b2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14bB4 t14b4 vbp t14b3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14bC shunt vbp t14b4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM14cB1 t14c1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14cB2 t14c2 vbp t14c1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14cB3 t14c3 vbp t14c2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14cB4 t14c4 vbp t14c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14cC shunt vbp t14c4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* M3, M4 shunt-bias diodes, two NMOS composites each (It/2 per side)
* Every NMOS composite in this block is one unit: bottom 2 x (1/20), 40 um2, top 2.5/1.
* S = 1/40 lifts VGS to 0.28 V at ff_hot, which keeps M1 and M5 saturated there.
XM3aB1 n3a1 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3aB2 n3a2 shunt n3a1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3aC shunt shunt n3a2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM3bB1 n3b1 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3bB2 n3b2 shunt n3b1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3bC shunt shunt n3b2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4aB1 n4a1 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4aB2 n4a2 shunt n4a1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4aC shunt shunt n4a2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4bB1 n4b1 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4bB2 n4b2 shunt n4b1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4bC shunt shunt n4b2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M5, M6 shunt sinks: one unit against the two of M3 (M4), so m = 0.5 by count
XM5B1 n51 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B2 n52 shunt n51 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5C d1 shunt n52 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6B1 n61 shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B2 n62 shunt n61 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6C d2 shunt n62 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M7, M8 load diodes at (1 - m) It/2
* 40 um2 holds the mirror error near 3.5 %; with M9 and the drawn wiring the transconductance
* lags 45 deg at 3.6 to 3.8 kHz (ota_ac gm_pole_hz, extracted OTA, ss_cold to ff_hot)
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
* bottom 2 x (1/20): VSG 0.2 V at ff_hot; 40 um2 (6 % error) is what the fold pole allows
XM11B1 p111 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11B2 p112 fold p111 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11C fold fold p112 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM12B1 p121 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12B2 p122 fold p121 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12C out fold p122 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends ibf_ota
