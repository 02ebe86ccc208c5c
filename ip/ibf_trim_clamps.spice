* ibf_trim_clamps pd clamps and trim-mode drive of V1 and V3

* T switch: two transmission gates in series, the middle held at vcm while open
* Open, the V-side gate sees vcm on one side and its node on the other: both devices sit at
* VGS = -vcm or below, so it neither leaks nor conducts whatever the level behind it does.
* NMOS 8/1 (L = 1 sits 40 mV lower in threshold than 0.5 at ss_cold), PMOS 8/0.5 (the reverse):
* at ss 1.1 V 0 C with vcm = 0.55 V both sit near threshold, and the width carries it.
.subckt ibf_trim_tswitch a b en enb vcm vdd vss
XAN a en m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAP a enb m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN m en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP m enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* middle to vcm while open; 0.42/1 only holds it against leakage
XM m enb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ibf_trim_tswitch

* Inverter of 0.42/8 devices
* L = 8: an off pfet_01v8_lvt leaks 28 pA at ff_hot, and a gate still switches in under 1 us
.subckt ibf_trim_inv out in vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ibf_trim_inv

* Two-input NAND of 0.42/8 devices
.subckt ibf_trim_nand2 out a b vdd vss
XPA out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA out a n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB n1 b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ibf_trim_nand2

* Three-input NAND of 0.42/8 devices
.subckt ibf_trim_nand3 out a b c vdd vss
XPA out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC out c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA out a n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB n1 b n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC n2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ibf_trim_nand3

* Clamps of V1 to V3
* pd = 1: V1, V2, V3 to vcm, whatever trim does. trim = 1, pd = 0: V1 to u_hi (drive_hi = 1) or
* u_lo (drive_hi = 0), V3 to u_mid, V2 free. Otherwise every switch open.
.subckt ibf_trim_clamps v1 v2 v3 vcm u_hi u_mid u_lo pd trim drive_hi vdd vss

* act = trim and not pd
XIPD pdb pd vdd vss ibf_trim_inv
XNACT actb trim pdb vdd vss ibf_trim_nand2
XIACT act actb vdd vss ibf_trim_inv

* V1 enables, break before make
* hi waits for klo (the lo gate fully open: its NMOS gate low for one inverter already), and
* lo for khi, so that u_hi and u_lo never meet on V1.
XIDR db drive_hi vdd vss ibf_trim_inv
XNHI hib act drive_hi klo vdd vss ibf_trim_nand3
XIHI hi hib vdd vss ibf_trim_inv
XKHI khi hi vdd vss ibf_trim_inv
XNLO lob act db khi vdd vss ibf_trim_nand3
XILO lo lob vdd vss ibf_trim_inv
XKLO klo lo vdd vss ibf_trim_inv

* trim drive
XSH v1 u_hi hi hib vcm vdd vss ibf_trim_tswitch
XSL v1 u_lo lo lob vcm vdd vss ibf_trim_tswitch
XSM v3 u_mid act actb vcm vdd vss ibf_trim_tswitch

* pd clamps
* 0.42/8: on at 0.55 V VGS or more in pd; open at VGS = -vcm, far below the 4.7 pS of an OTA
XCL1 v1 pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL2 v2 pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL3 v3 pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ibf_trim_clamps
