# illbeatfilter

illbeatfilter is a trimmable 150 Hz third-order Butterworth gm-C low-pass filter for SKY130. It sits
between the ECG preamplifier and the ADC of a wearable patch, where it rejects interference (a
300 Hz tone falls by 19 dB against 10 Hz) and serves as the anti-alias stage, and it draws 27 nW
from 1.2 V.

Every integrator is a gate-driven current-mirror OTA with self-cascode mirrors. Current sinks at
a ratio m = 0.5 of the input-device current shunt the load diodes, so each output branch runs at
(1 - m) of that current: the output resistance and the DC gain rise by 1/(1 - m), 6 dB, while
gm stays that of the input pair. The technique is the one of T. Kulej, M. Kumngern and F. Khateb,
"Nano-Power OTA-Based Low-Pass Filter for Ultra-Low-Energy Biomedical Signal Processing" (Sensors,
2026), section 2.1. With 75 dB of OTA gain the lossless integrators keep the Butterworth shape,
which a cutoff trim could not restore.

```
          A: gm(vin - V1)          C: gm(V1 - V3)          D: gm(V2 - V3)
 vin --> [A] --> V1 ------------> [C] --> V2 ------------> [D] --> V3 = vout -- 0.5 pF
          ^ -     | C1 = C        ^ -     | C2 = 2C       ^ -     | C3 = C
          +-------+               +-------+---------------+-------+
                  |                       |
                  +--<-- [B] --<----------+   B: -gm V2 into V1 (+ at vcm, - at V2)

 iref -> ibf_trim_dac (b[4:0], pd) -- I(code) -> ibf_bias (pd) -- vbp -> tails and shunt sinks of A to D
```

The node equations give H(s) = 0.5 / (s^3 + 2 s^2 + 2 s + 1) with s normalised to gm/C: a DC gain
of exactly 0.5 (-6.02 dB) set by gm(A)/(gm(A) + gm(B)), and fc = gm/(2 pi C). C is 27 pF and gm
is 24 nS at It = 2.1 nA.

## Results

RESULTS_TABLE

## Quick start

On a fresh machine with the tools below, from the project's root:

| command | what it does |
|---|---|
| `make filter` | runs the whole filter at typical (AC response, production trim, the 10 Hz + 300 Hz function test) and prints its figures |
| `make test` | runs the unit tests of the measurement code |

`make build` rebuilds the generated netlists and the gm/ID tables, `make signoff` runs the whole
sign-off, and `make review` repeats the runs of the design review once (about an hour).

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
CI (`.ci/run`) installs the Python packages, builds, runs the tests, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vin | in | vcm +- 100 mV | signal from the preamplifier |
| vout | out | vcm +- 30 mV | filtered signal, V3; drives up to 0.5 pF |
| vcm | in | 0.45 V | signal common mode |
| iref | in | sinks 0.7 nA at 27 C | PTAT reference, Iref0 T / 300.15 K; not counted in supply power |
| b4 to b0 | in | 0 or vdd | trim code, static |
| pd | in | 0 or vdd | 1 = power-down: vdd currents cut, V1 to V3 held at vcm |
| vdd, vss | supply | 1.1 to 1.3 V, 0 | one supply, 0 to 70 C |

## Trimming

The DAC sets the OTA tail currents to I(code) = Iref (46.5 + code) / 62, from 0.75 Iref at code 0
to 1.25 Iref at code 31. You trim each die once at 27 C: `ibf.trim.search` measures the cutoff
from the gain ratio of two tones (10 Hz and 150 Hz) at the codes it asks for, starting with codes
0 and 31, reports a die out of range rather than clamping, and bisects to the nearest code. The
output offset is not trimmed.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one block a file: ibf_ota, ibf_bias and ibf_filter by hand; ibf_trim_dac and ibf_caps typed out by the generators beside them |
| benches/ | plain ngspice decks of the sign-off benches |
| ibf/ | measurement code (waveform reader, cutoff, peaking, THD, noise, trim search), the command benches, the gm/ID sweep and the operating-point listing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, review runs, notes on design failures, plots |
| tests/ | unit tests; tests/cases holds the inputs the project writes itself |

Python 3.11 with numpy, matplotlib and pytest runs the measurement code; `requirements.txt` lists
them.
