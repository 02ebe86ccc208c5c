* ibf_bias self-cascode bias master

* iin sinks I(code) from the master; vbp drives the 12 tail and 12 shunt-bias composites of the
* four OTAs, each equal to the master, so every tail and M14 carries 3 x I(code).
.subckt ibf_bias iin pd vbp vdd vss

* pd inverter
* L = 2 keeps its leakage at ff_hot in the pA range
XINVP pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINVN pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vdd leg switch, open in pd
* 2 x (2/4) on at VSG = vdd drops < 0.1 mV at 0.9 nA (master error < 0.3 %)
XSWL1 sw1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWL2 msrc pd sw1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master diode
* bottom 4 x (5/20), 400 um2: its error moves all four OTAs together, so it is as large as a tail unit
XMB1 m1 vbp msrc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 m2 vbp m1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 m3 vbp m2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB4 m4 vbp m3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC vbp vbp m4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drain switch to the DAC, open in pd
* it sits outside the diode loop, so its drop moves only the DAC output's headroom
XSWD iin pd vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp pull-up in pd
* 4 x (0.42/20) in series: off leakage at ff_hot ~3 pA, 0.4 % of the master current
XSWU1 u1 pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWU2 u2 pdb u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWU3 u3 pdb u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWU4 vbp pdb u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire load of the vbp net across the four OTAs
Cw_vbp vbp vss 200f

.ends ibf_bias
