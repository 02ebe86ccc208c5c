* ibf_trim_cmp start-up trim comparator

* Preamplifier stage: PMOS pair on diode loads shunted by a cross-coupled pair
* Gain gm(pair) / (gm(diode) - gm(cross)): with the cross pair at 0.8 of the diode about 5, and
* it can't latch: a 25 % mismatch would be needed. The loads bound each stage's swing to about
* 0.4 V, so no stage saturates against a rail, and none remembers the last decision.
.subckt ibf_trim_cmp_pre inp inn outp outn vbp trimb vdd vss wp=1 lp=1

* tail from vbp, switched at its drain
* 1/4 carries about 9 nA at code 16, 27 C: with 10 fF a node, each stage's gm/C is near 10/us
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW cs trimb t vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, n-well on the common source; 1/1 at the inputs (1 fF), 0.42/2 further on (dense
* enough that the pair keeps 4 UT across it at fs 1.3 V 70 C)
XPA outn inp cs cs sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB outp inn cs cs sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* loads: diode 0.525/2, cross-coupled 0.42/2
XDP outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=2 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
XXP outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=2 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
XXN outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ibf_trim_cmp_pre

* Start-up trim comparator: out = vdd while inp > inn and trim = 1, else 0
* Four preamplifier stages (gain about 5 each) ramp the last pair's input 600 times faster than
* inp - inn; the last pair and a current comparison then switch within a few us. Its offset
* cancels in the measurement; no stage has positive feedback, so there is no hysteresis.
.subckt ibf_trim_cmp inp inn vbp trim out vdd vss

* trim inverter
XTIP trimb trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN trimb trim vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, four stages; every node off (pulled to vss by its diodes) while trim = 0
* first pair 1/1: a few fF on each input
XP1 inp inn a1p a1n vbp trimb vdd vss ibf_trim_cmp_pre wp=1 lp=1
XP2 a1p a1n a2p a2n vbp trimb vdd vss ibf_trim_cmp_pre wp=0.42 lp=2
XP3 a2p a2n a3p a3n vbp trimb vdd vss ibf_trim_cmp_pre wp=0.42 lp=2
XP4 a3p a3n a4p a4n vbp trimb vdd vss ibf_trim_cmp_pre wp=0.42 lp=2

* last stage: PMOS pair on an NMOS mirror; its tail, M6 and I6 at twice a preamplifier's
* current, which the comparison needs at fs 1.3 V 70 C (delay 11 us at the preamplifier's)
XT5 t5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW5 cs5 trimb t5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA5 d5 a4p cs5 cs5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5 o5 a4n cs5 cs5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5A d5 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5B o5 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD5 o5 trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current comparison: M6 copies the mirror's half of the tail, I6 the same half from vbp,
* so o6 trips where the pair balances, not at an inverter's threshold
XM6 o6 o5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6 t6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW6 o6 trimb t6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6 o6 trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output: out = not o6 and trim
XNRPA nr1 o6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRPB out trimb nr1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRNA out o6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRNB out trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ibf_trim_cmp
