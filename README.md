# illbeatfilter

illbeatfilter is a trimmable 150 Hz third-order Butterworth gm-C low-pass filter for SKY130. It sits
between the ECG preamplifier and the ADC of a wearable patch, where it rejects interference and
serves as the anti-alias stage. At typical it rejects a 300 Hz tone by 19.25 dB against 10 Hz and
draws 18.8 nW from 1.2 V (four extracted OTAs, from the sign-off run below). A second range, set by
the pin eeg, moves the cutoff to 50 Hz for EEG at a third of the current (6.7 nW), with the
same trim code.

Every integrator is a gate-driven current-mirror OTA with self-cascode mirrors. Current sinks at
a ratio m = 0.5 of the input-device current shunt the load diodes, so each output branch runs at
(1 - m) of that current: the output resistance and the DC gain rise by 1/(1 - m), 6 dB, while
gm stays that of the input pair. The technique is the one of T. Kulej, M. Kumngern and F. Khateb,
"Nano-Power OTA-Based Low-Pass Filter for Ultra-Low-Energy Biomedical Signal Processing" (Sensors,
2026), section 2.1. With 74 to 77 dB of OTA gain over the corners the lossless integrators keep
the Butterworth shape, which a cutoff trim could not restore.

```
          A: gm(vin - V1)          C: gm(V1 - V3)          D: gm(V2 - V3)
 vin --> [A] --> V1 ------------> [C] --> V2 ------------> [D] --> V3 = vout -- 0.5 pF
          ^ -     | C1 = C        ^ -     | C2 = 2C       ^ -     | C3 = C
          +-------+               +-------+---------------+-------+
                  |                       |
                  +--<-- [B] --<----------+   B: -gm V2 into V1 (+ at vcm, - at V2)

 iref -> ibf_trim_dac (dac[4:0], pd) -- I(code) -> ibf_bias (pd, range) -- vbp -> tails of A to D
                                                                   \-- vbn -> shunt sinks of A to D

 start-up trim (trim_en = 1): V1 clamped to u_hi or u_lo, V3 to u_mid, V2 free
   ibf_trim_levels (u_hi, u_mid, u_lo around vcm)     ibf_trim_cmp (V2 against V1) -- cmp -->+
   ibf_trim_clamps (drive_hi, trim_en, pd)                                                  |
        ^ trim_en, drive_hi                                                                 v
   ibf_trim_rail on vdd: request latch, header -> vddl, code latch, fault bit,      ibf_trim_ctrl on vddl
   auto mux (latch or b[4:0]) -> dac[4:0], range = eeg and not trim_en,       <---  (clk, t[13:0];
   isolation of every l_ input, done, fault, lrst_n                         l_ outputs  count[13:0])
```

The node equations give H(s) = 0.5 / (s^3 + 2 s^2 + 2 s + 1) with s normalised to gm/C: a DC gain
of exactly 0.5 (-6.02 dB) set by gm(A)/(gm(A) + gm(B)), and fc = gm/(2 pi C). C is 27 pF and gm
is 24 nS at It = 2.1 nA. The bias block holds one shunt branch for all four OTAs: a PMOS source
equal to a tail feeds four NMOS diodes, whose gate line vbn drives one shunt sink per side in
each OTA, so m = 0.5 by count. With eeg high, two more composites join the bias master and every
OTA current falls by about 3.2 at the same code, which moves the cutoff to 50 Hz.

The chip can also trim itself at start-up, at the temperature and supply it runs at. In trim mode
the clamps hold V3 at u_mid and drive V1 from u_hi or u_lo, so that OTA C and the V2 node form a
relaxation oscillator with 1/t_up + 1/t_dn = gm/C2, whatever the levels and offsets. The
controller ibf_trim_ctrl (synthesisable SystemVerilog, one clock gated by a
sky130_fd_sc_hd__dlclkp) counts the two half periods against the patch's 32.768 kHz clock and
searches the code whose 4·a·b/(a + b) meets the die's target count T, stored by the production
trim at 27 C (doc/production_trim.rst). The kit's standard cells leak about 300 times more at
100 C than at 25 C, so the controller sits on its own rail vddl, which a header PMOS cuts outside
a search. The always-on cells on vdd (ibf_trim_rail, long-L devices) hold the code, the fault
bit, the range gate and the choice between the searched code and b[4:0] while the rail is down.
A search starts after rst_n or on a rising cal, never on a pd release, and always measures in
ECG; its code serves both ranges.

## Results

Every figure below comes from `signoff run signoff/illbeatfilter.toml` in `.ci/run` on a clean clone
(commit 30ded4f; the commits after it change only documents and pending). The four OTAs are simulated from the extracted layout of ibf_ota (capacitance only);
the trim DAC, the bias block, the capacitor arrays, the start-up trim's blocks and the filter's
wiring stay schematics with junction areas and estimated wire loads. signoff's own table labels
such a run "on the schematic", since not every block is drawn; the status column below says "with
extracted OTAs" instead. The corners are tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, caps high) and
ff_hot (1.3 V, 70 C, caps low); mismatch rows take 20 fixed seeds at each corner. Every row is
met, the specification's and the project's own (marked "project row": the EEG range, the power
budgets and the start-up trim's blocks and controller), the Verilog-A model's among them, and
every planted fault is caught (4 of 4). The run ends SIGNOFF PASS. It took 77 minutes on 8 otherwise idle cores,
over CI's 30 minutes (signoff/pending); the run of 9f38b5b took 39 minutes in an earlier session,
where ngspice read a deck faster, and read the same figures. The start-up row now includes a release of pd after a completed
search with auto = 1 (13.6 ms at tt, 18.7 ms at ss_cold, 8.4 ms at ff_hot).

The start-up search itself, on the whole transistor filter with the controller in d_cosim, is a
record outside CI (`make records-autotrim`, doc/records.rst, extracted OTAs and every other block
a schematic), since one corner costs 64 to 75
CPU-minutes; signoff/pending says so. With T stored by the test mode at 27 C, the search at each
corner's own temperature and supply ends at 149.8 Hz (tt), 151.2 Hz (ss_cold, 0 C) and 151.8 Hz
(ff_hot, 70 C), inside 150 Hz ± 2 %, in 158 to 173 ms and without fault, where the production code
alone drifts by up to 5 % over temperature. The EEG cutoff over 20 seeds at each corner is also
a record outside CI (`make records-eeg`): 49.6 to 51.0 Hz against 48 to 52 Hz. The drawn OTA
passes its own configuration, `signoff/ibf_ota.toml`, with SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck and in Magic, an LVS match of 45 devices and 7 ports, and 74.4 dB of gain at
ss_cold against 60 dB.

| row | limit | worst | where | status |
|---|---|---|---|---|
| Main function at typical: after production trim, a 300 Hz interferer is rejected against a 10 Hz tone (transient) | at least 14 dB | 19.25 dB | tt | met with extracted OTAs |
| Main function at every corner: after production trim at 27 C, 300 Hz interferer rejection against 10 Hz (transient) | at least 14 dB | 18.087 dB | ff_hot | met with extracted OTAs |
| Cutoff after production trim, at 27 C, every process and supply corner | at least 144, at most 156 Hz | 150.67 Hz | ff_hot temp=27 | met with extracted OTAs |
| Cutoff after production trim, at 27 C, every mismatch sample at every process and supply corner | at least 144, at most 156 Hz | 151.18 Hz | tt temp=27 sample 5 | met with extracted OTAs |
| Passband peaking above the DC gain, every corner (with extracted OTAs once the OTA is drawn) | at most 1 dB | 0.13186 dB | ff_hot | met with extracted OTAs |
| DC gain, every corner (with extracted OTAs once the OTA is drawn) | at least -6.5, at most -5.5 dB | -6.0239 dB | ss_cold | met with extracted OTAs |
| OTA DC gain into its integrator load, every corner (extracted OTA once drawn) | at least 60 dB | 74.417 dB | ss_cold | met with extracted OTAs |
| OTA DC gain into its integrator load, every mismatch sample at every corner (extracted OTA once drawn) | at least 60 dB | 73.62 dB | ss_cold sample 16 | met with extracted OTAs |
| THD for a 10 Hz input of 30 mV amplitude, every corner | at most 1 % | 0.039787 % | ff_hot | met with extracted OTAs |
| Output noise integrated from 0.5 to 150 Hz, transistor .noise | at most 100 uVrms | 22.393 uVrms | tt | met with extracted OTAs |
| Supply power at 1.2 V and 27 C, bench reference current excluded, from a transient | at most 45 nW | 18.843 nW | tt | met with extracted OTAs |
| Verilog-A model cutoff against the transistors at the trimmed code, every corner (magnitude) | at most 3 % | 0.64444 % | ff_hot | met with extracted OTAs |
| Stability: OTA phase margin as a unity-gain follower with its smallest integrator load, every corner | at least 60 deg | 87.624 deg | ff_hot | met with extracted OTAs |
| Start-up: from the release of power-down until the output stays within 1 mV of its settled level, every corner | at most 50 ms | 26.305 ms | ss_cold | met with extracted OTAs |
| Dynamic range: rms input amplitude at 1% THD over the integrated rms output noise referred to the input (model) | at least 55 dB | 64.421 dB | ff_hot | met on the model fitted with extracted OTAs (stretch) |
| Trimmed cutoff across 0 to 70 C against its 27 C value (magnitude) | at most 10 % | 4.9672 % | ss_cold | met with extracted OTAs (stretch) |
| Cutoff error before trim (mid code), at 27 C, every corner (reported) | no limit | -9.3617 to 14.316 % | ss_cold to ff_hot | measured with extracted OTAs (stretch) |
| Cutoff error before trim, mean and 3 sigma over mismatch at 27 C (reported) | no limit | -5.7795 to 9.6474 % | tt, mean -/+ 3 sigma of 20 samples | measured with extracted OTAs (stretch) |
| Output offset from the common-mode level, untrimmed, every corner (reported) | no limit | 0.038732 to 0.19274 mV | over the corners | measured with extracted OTAs (stretch) |
| Output offset, untrimmed: mean and 3 sigma over mismatch at typical (reported) | no limit | -8.1871 to 9.3764 mV | tt, mean -/+ 3 sigma of 20 samples | measured with extracted OTAs (stretch) |

![Trimmed response at the corners, transistors and model](doc/plots/response_corners.png)

At 27 C the untrimmed cutoff (code 16) is 152.1 Hz at tt, 136.0 Hz at ss_cold and 171.5 Hz at
ff_hot, and the trim brings each to 149 to 151 Hz with codes 15, 23 and 8 (trim bench, extracted
OTAs). The plot shows the trimmed responses at each corner's own temperature, transistors and the
Verilog-A model fitted there, from the model bench runs of `make records` (doc/records.rst).

![The drawn OTA, from build/layout/ibf_ota.gds](doc/plots/ibf_ota_layout.png)

The OTA is drawn by layout/ibf_ota.py (87 x 57 um): the input pair as four 5/10 fingers in
common centroid with dummies, in its own n-well on the tail; each mirror pair (M5/M6, M7/M9,
M8/M10, M11/M12) as a row whose series segments run A B B A, so that a gradient along the row
cancels; the three tail composites as single strips. Its shunt bias comes from ibf_bias on vbn.

## Quick start

You need, beforehand, the tools of the design machines: the SKY130 kit under `$PDK_ROOT`
(`$PDK_ROOT/sky130A`), `signoff` (the sign-off command), ngspice 45, Icarus Verilog (the controller's benches and its d_cosim model), OpenVAF (which compiles the
Verilog-A model), Magic, netgen and KLayout (which `signoff` drives for extraction, LVS and DRC),
GNU make, and Python 3.11 with pip. Each of
the two commands below installs the Python packages it imports (numpy, matplotlib, pytest, gdstk,
from `requirements.txt`) before it runs, so they work in a clean clone with an empty HOME or in a
fresh virtual environment. From the project's root:

| command | what it does |
|---|---|
| `make filter` | draws the OTA, then runs the whole filter at typical with four extracted OTAs (AC response, production trim, the 10 Hz + 300 Hz function test) and prints its figures |
| `make test` | runs the unit tests of the measurement code |

`make build` rebuilds the generated netlists (the bias block, the DAC, the capacitor arrays and
the always-on cells), the OTA's layout (build/layout/ibf_ota.gds), the compiled Verilog-A model
(build/model/ibf_filter.osdi), the controller's d_cosim wrapper compiled by Icarus
(build/logic/ibf_trim_ctrl_wrap.vvp) and the gm/ID tables, and `make signoff`
runs the whole sign-off of the filter. The datasheet is doc/datasheet.rst, and the guide for a
production tester is doc/production_trim.rst. Runs that are made once,
outside CI, and recorded in doc/review_runs.rst: `make review` repeats the runs of the design
review (about 50 minutes with five simulations side by side), `make crossings` runs each block's
shortest bench at the crossings of the corners in both ranges (about 25 minutes), `make
layout-review` compares the OTA's schematic with its extraction and reports the DC-gain spread
over mismatch, and `make shunt-spread` records (1 - m) and the OTA gain over 60 seeds at tt and
ff_hot. Every one of these runs simulates anew; none reads an earlier run back.
`make records` runs the model bench at the three corners and the long records on the model (all
32 codes, an ECG-like record with a 300 Hz interferer, THD against amplitude, the noise density,
the model against temperature and fitted at tt against the corners), about 25 minutes; `make
records-eeg` trims 20 mismatch samples at each corner and reads their EEG cutoff on transistors
(the project row eeg_fc_mc, about 30 minutes on six cores, too long for CI); `make records-trim`
trims 300 mismatch samples at ss_cold and at ff_hot on transistors (about two and a half hours
on four cores); `make records-autotrim` runs the start-up search on the whole transistor filter
with the controller in d_cosim at the three corners (the autotrim rows, some hours on three
cores, far too long for CI). They write doc/records.rst and the plots in doc/plots/.

Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. CI (`.ci/run`) installs the Python
packages, builds, runs the tests, runs `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vin | in | vcm +- 100 mV (THD 0.63 % at 10 Hz: THD record of `make records`, extracted OTAs at tt) | signal from the preamplifier |
| vout | out | vcm +- 50 mV, half of vin | filtered signal, V3; drives up to 0.5 pF |
| vcm | in | 0.45 V | signal common mode |
| iref | in | sinks 0.7 nA at 27 C | PTAT reference, Iref0 T / 300.15 K; not counted in supply power |
| b4 to b0 | in | 0 or vdd | trim code, static |
| pd | in | 0 or vdd | 1 = power-down: vdd currents cut, V1 to V3 held at vcm |
| eeg | in | 0 or vdd | range: 0 = ECG (150 Hz), 1 = EEG (50 Hz), with the same trim code |
| rst_n | in | 0 or vdd | 0 resets the always-on cells and the controller; its release starts a search |
| cal | in | 0 or vdd | a rising edge starts a search (held off while pd = 1); held high in test mode |
| auto | in | 0 or vdd | 1 = the searched code drives the DAC, 0 = b4 to b0 (production trim, test mode) |
| done, fault | out | 0 or vdd | search ended (1 while no search runs); the last search was out of range or saw a stuck comparator, and the previous code was kept |
| clk | in | 32.768 kHz, 0 or vdd | the patch's clock, into the controller only |
| t13 to t0 | in | 0 or vdd | target count T of the die, quarter clock cycles, from the production trim |
| count13 to count0 | out | 0 or vddl | 4·a·b/(a + b) of the last measurement, read in test mode (the rail is up while cal is held) |
| vdd, vss | supply | 1.1 to 1.3 V, 0 | one supply, 0 to 70 C |

clk, t13 to t0 and count13 to count0 are pins of ibf_trim_ctrl, which runs on vddl. Between
ibf_filter and ibf_trim_ctrl run vddl, lrst_n, cmp and the controller's outputs l_code4 to
l_code0, l_trim_en, l_drive_hi, l_done and l_fault; you connect them one to one.

## Trimming

The DAC sets the OTA tail currents to I(code) = Iref (46.5 + code) / 62, from 0.75 Iref at code 0
to 1.25 Iref at code 31. You trim each die once at 27 C: `ibf.trim.search` measures the cutoff
from the gain ratio of two tones (10 Hz and 150 Hz) at the codes it asks for, starting with codes
0 and 31, reports a die out of range rather than clamping, and bisects to the nearest code. The
output offset is not trimmed. You trim in ECG only: the same code gives 50 Hz in EEG.

Hold auto and rst_n at 0 while you trim, so that b4 to b0 drive the DAC. Right after the tone trim,
read the die's target count T with the controller's test mode (hold cal high at the trimmed code
and read count13 to count0, doc/production_trim.rst) and store it. In the product you drive T on
t13 to t0 and set auto to 1. Every release of rst_n, and every rising cal, then starts a search:
about 0.16 s at tt in the controller's SystemVerilog bench around a behavioural oscillator (5140
clock cycles, CI run), during which the controller's rail is up. A search that finds the die out of
range or the comparator stuck raises fault and keeps the previous code. A release of pd starts no
search and keeps the code, so the filter settles as fast as after a production trim.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one block a file: ibf_ota, ibf_filter and the start-up trim's levels, comparator and clamps by hand; ibf_bias, ibf_trim_dac, ibf_caps and the always-on cells ibf_trim_rail typed out by the generators beside them |
| rtl/ | the start-up trim's controller ibf_trim_ctrl (SystemVerilog), and in rtl/tb its self-checking bench, its reset test and the behavioural oscillator and rail they use |
| layout/ | the OTA's layout script (gdstk) and the script that draws its picture from the GDS |
| model/ | the Verilog-A model of the filter (OpenVAF) |
| benches/ | plain ngspice decks of the sign-off benches, the controller's d_cosim wrapper, and the stand-ins for the controller's rail load and for the controller at rest |
| ibf/ | measurement code (waveform reader, cutoff, peaking, THD, noise, trim search), the command benches (the start-up search in autotrim, the always-on cells in railbench, the controller's benches in logicbench), the model fit and its bench, the long records, the gm/ID sweep and the operating-point listing |
| signoff/ | the sign-off configurations (the filter, and the drawn OTA on its own), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| records/ | the configuration of the long records, run by `make records` |
| scripts/ | the review, crossing, layout-review, shunt-spread and record runs, the datasheet's specification table |
| doc/ | design review, review runs, notes on design failures, plots |
| tests/ | unit tests; tests/cases holds the inputs the project writes itself, tests/faults the planted faults |

Python 3.11 with numpy, matplotlib and pytest runs the measurement code, and gdstk draws the
layout; `requirements.txt` lists them.
