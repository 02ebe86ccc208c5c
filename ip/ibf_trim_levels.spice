* ibf_trim_levels start-up trim levels

* Level buffer: flipped voltage follower around the level devices M1 (outside, on x and u)
* M1 carries Ib less what Ep takes, so u = vg - VGS(M1) at a current set by ratios. The three
* buffers are equal but for M1's count and a few percent of Ib, so every error that x's position
* brings (Ib's output conductance, M1's DIBL, Ep) is common to the three levels and cancels in
* Vh and Vl. A source follower in weak inversion with its body at vss moves by UT, not n UT, per
* e-fold of width or current: the levels are PTAT whatever n does.
* Operating point of the middle buffer at tt, code 16: Ib 7.6 nA, Is 4.7 nA, M2n 12.6 nA,
* Mf 5 nA, Ep 0.4 nA; x at 0.85 V.
.subckt ibf_trim_level_buf u x vr ve nbias vbp trimb pon vdd vss wib=9

* Ib from vbp, switched at its drain
* L = 20 on vbp, the tails' density; the switch is 0.42/4: as 0.42/20 in triode it hung 35 fF
* on x and the loop rang
XIB nb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wib} l=20 ad={0.29*wib} as={0.29*wib} pd={2*wib+0.58} ps={2*wib+0.58}
XSWB x trimb nb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Is from vbp into u: M2n runs at Ib + Is, which doubles its gm and the loop gain
XIS ns vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSWS u trimb ns vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shift: x sits two dense VGS above vss, which keeps M1 saturated with vcm up to 0.55 V at
* ff_hot and Ib saturated at 1.1 V at ss_cold
XMF vdd x y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF y nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink M2n, the strong direction: 0.84/4, the density of Mf
XM2N u y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* anti-windup: Mk feeds x once x falls to within a few tens of mV of u, so that M1 stays near
* saturation while a step slews; Mkr sets its gate one VGS above u from 0.6 nA. Mk draws its
* current through D, so in the high buffer M1's excess current itself drives the boost.
XIK nk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWK gk trimb nk vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR gk gk u vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=10 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK d gk x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPDK gk trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* damping: Ep takes about 0.4 nA from x; its gm, near 7 nS, is the conductance that damps the
* loop (x and u both integrate); its gate sits on the replica line ve, off the fast node y
XEPA ep ve x vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEPB vss ve ep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source M2p: Mc conducts once y falls below its rest, D mirrors it 1:10, up to 10 If
* D and M2p at L = 2: shorter, the lvt PMOS leaks so much at ff_hot that the mirror fails.
* pon holds the switch open in the middle and low buffers, which need no strong source.
XMC d vr y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWP sp pon vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P u d sp vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=2 ad=1.218 as=1.218 pd=9.98 ps=9.98

* idle pull-downs, 0.42/2: off at VGS = 0 while trim = 1
XPDX x trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDY y trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDU u trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output capacitor, 2 pF: bounds the loop's natural frequency while the clamp is open
XCO u vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends ibf_trim_level_buf

* Level device unit, 4/4
* The buffers take 4, 2 and 1 units: one width, so the kit's narrow-width shift is the same in
* all three. 4/4 keeps 2.4 nA per square at most, in weak inversion.

.subckt ibf_trim_level_unit x vg u vss
XM1 x vg u vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ibf_trim_level_unit

* Start-up trim levels
* u_mid follows vcm through the servo; u_hi and u_lo sit UT ln(1.93), 17 mV at 27 C, above and
* below. Everything runs from vbp through switches open while trim = 0: a few pA at tt then.
* vcm drives gates only.
.subckt ibf_trim_levels vcm vbp trim u_hi u_mid u_lo vdd vss

* trim inverter, long L
XINVP trimb trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVN trimb trim vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS bias line: 1.6 nA into a 0.42/4 diode; the 0.8 pF holds it against kicks from y
XPN nn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN nbias trimb nn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN nbias trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* class-AB rest: vr = VGS(M2n) + VGS(Mc) from replicas at 1.6 nA; Mc rests at about 0.2 nA
XPR nr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR vr trimb nr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC vr vr yr vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRN yr yr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR vr trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* damping rest: ve = x - VSG(Ep), x = VGS(Mf) + VGS(M2n) from replicas at 1 nA
* 4 pF on ve: x swings 0.3 V on a step, and Ep's gate must not carry it to the other buffers
XPE ne vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWE xr trimb ne vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRF xr xr yq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRM yq yq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRE ve ve xr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE ve nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDE ve trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE ve vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* servo: vg sets u_mid to vcm
* NMOS pair, self-cascoded for gain, 8/8 for offset (about 1.8 mV sigma with the 2/20 mirror, from
* the kit's coefficients), 1 nA tail;
* 6 pF on vg: the loop is some 50 times slower than the buffers, and it settles within 12 ms
* of trim rising at ss_cold
XST st nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA sa1 vcm st vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSAT sa vcm sa1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB sb1 u_mid st vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSBT vg u_mid sb1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSMA sa sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSMB vg sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDG vg trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* level buffers
* hi: 4 units, mid: 2, lo: 1; Ib of 1.084 and 0.918 times mid's trims UT ln 2 = 17.9 mV to 17 mV
XBH u_hi xh vr ve nbias vbp trimb trimb vdd vss ibf_trim_level_buf wib=9.76
XBM u_mid xm vss ve nbias vbp trimb vdd vdd vss ibf_trim_level_buf wib=9.0
XBL u_lo xl vss ve nbias vbp trimb vdd vdd vss ibf_trim_level_buf wib=8.26
XUH1 xh vg u_hi vss ibf_trim_level_unit
XUH2 xh vg u_hi vss ibf_trim_level_unit
XUH3 xh vg u_hi vss ibf_trim_level_unit
XUH4 xh vg u_hi vss ibf_trim_level_unit
XUM1 xm vg u_mid vss ibf_trim_level_unit
XUM2 xm vg u_mid vss ibf_trim_level_unit
XUL1 xl vg u_lo vss ibf_trim_level_unit

.ends ibf_trim_levels
