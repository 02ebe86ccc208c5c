* Stand-in load of the start-up trim's logic on vddl
* The logic (about 150 dfrtp_1 and 500 small gates of sky130_fd_sc_hd) leaks, from the Liberty,
* 150 x 0.0117 + 500 x 0.0021 = 2.81 nW at tt_025C_1v80, 1.56 nA at 1.8 V.
* The kit's standard-threshold PMOS at L = 0.15 carries nearly all of a cell's leakage in the
* models, so the load is six off PMOS sized to that figure and two off NMOS for the NMOS share.
* The models rise only about 40 times from 25 to 100 C, where the Liberty rises 310 times
* (868 nW, 482 nA at tt_100C_1v80): at 70 C and above this load leaks less than the Liberty says.
* The rail capacitance, about 5 pF, is one MIM capacitor.
.subckt ibf_logic_load vddl vss

* off PMOS, gate on vddl: 4 x (1/0.15) and 2 x (0.8/0.15), 1.50 nA at tt 25 C 1.8 V
XP1 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP6 vss vddl vddl vddl sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* off NMOS, gate on vss: 2 x (5/0.15), 10 pA at tt 25 C 1.8 V
XN1 vddl vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 vddl vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* rail capacitance, 50 x 50 um MIM, about 5 pF
XC1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends ibf_logic_load
