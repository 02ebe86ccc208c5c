illbeatfilter datasheet
=======================

illbeatfilter is a 150 Hz third-order Butterworth low-pass filter for SKY130 that you trim once
per die. It sits between the ECG preamplifier and the ADC of a wearable patch, where it rejects
mains harmonics and other interference above the ECG band and serves as the anti-alias stage. It
is a gm-C leapfrog of four OTAs on 27 pF, 54 pF and 27 pF MIM arrays, draws about 27 nW from
1.2 V, and a 5-bit code moves its cutoff over about ±25 % so that you can bring every die to
150 Hz.

Each OTA is a gate-driven current-mirror OTA with self-cascode mirrors whose load diodes are
shunted by current sinks at a ratio m = 0.5 (T. Kulej, M. Kumngern and F. Khateb, "Nano-Power
OTA-Based Low-Pass Filter for Ultra-Low-Energy Biomedical Signal Processing", section 2.1). The
shunt raises the OTA's DC gain by 1/(1 - m) at the same gm, to 74 to 77 dB over the corners, so
the lossless integrators keep the Butterworth shape that a cutoff trim could not restore.

Where the figures come from
---------------------------

Every figure on this page names its source:

- *sign-off*: ``signoff run signoff/illbeatfilter.toml`` in CI, transistors with the four OTAs
  from their extracted layout (capacitance only) and the DAC, bias block and capacitor arrays
  as schematics; corners tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, caps high), ff_hot (1.3 V,
  70 C, caps low), 20 fixed mismatch seeds where a row asks for them.
- *records*: ``make records`` and ``make records-trim`` (scripts/records.py), run once outside
  CI and written to *Long records*; transistor points there also use the extracted OTA.
- *model*: the Verilog-A model (model/ibf_filter.va), fitted at the corner named.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 28 50

   * - pin
     - direction
     - level
     - use
   * - vin
     - in
     - vcm ± 60 mV for THD under 0.3 % (model, tt); see THD against amplitude
     - signal from the preamplifier; a gate, which the benches drive through 10 kOhm
   * - vout
     - out
     - vcm ± half of vin
     - filtered signal, the third integrator node; drive at most 0.5 pF and at least 10 GOhm
   * - vcm
     - in
     - 0.45 V
     - signal common mode; gates and the power-down clamps only
   * - iref
     - in
     - sinks 0.7 nA at 27 C
     - PTAT reference, Iref0 T / 300.15 K; the cutoff scales with it; not counted in the power
   * - b4 to b0
     - in
     - 0 or vdd
     - trim code, b4 the MSB, static
   * - pd
     - in
     - 0 or vdd
     - vdd = power-down: the supply current is cut and V1 to V3 are held at vcm
   * - vdd, vss
     - supply
     - 1.1 to 1.3 V, 0 V
     - one supply; 0 to 70 C

Operation
---------

The node equations, from vcm, are

    C V1' = gm (vin - V1) - gm V2,   2C V2' = gm (V1 - V3),   C V3' = gm (V2 - V3)

which give H(s) = 0.5 / (s^3 + 2 s^2 + 2 s + 1) with s normalised to gm/C: a DC gain of
exactly 0.5 (-6.02 dB), set by two equal OTAs, and fc = gm / (2 pi C). gm follows the tail
current It = 3 I(code), and I(code) = Iref (46.5 + code) / 62. At 10 Hz the OTAs A and B see
about half of vin, and their transfer is linear up to the kink near 45 to 54 mV where a load
branch empties; this sets the input range.

The signal rides on vcm = 0.45 V at every corner. The output is a high-impedance integrator node
(about 1/gm = 42 MOhm): buffer it before a sampling ADC, and count your buffer's input capacitance
in the 0.5 pF the filter was trimmed with, since it adds to C3.

Power-down
~~~~~~~~~~

With pd at vdd the bias master and the DAC are cut off, vbp is pulled to vdd, and three small
NMOS clamps hold V1, V2 and vout at vcm. After you release pd the output settles within 1 mV in
29.1 ms at worst (ss_cold, *sign-off* row startup); most of it is the slew of vbp, which carries
about 23 pF of tail gates, on the bias current (vbp within 1 % in 26 ms, design review R4.4).

Trimming
--------

Trim each die once, at 27 C and 1.2 V, with two tones: the production-trim guide (*Production
trim*) gives the tones, levels, settling, the codes measured and the test time, about 9 s a die.
The search (``ibf.trim.search``) measures codes 0 and 31 first, reports a die out of range
plainly, bisects on measured cutoffs and compares the neighbouring codes; it never computes a
code from the nominal step. One code moves the cutoff by 1.5 to 2 %.

Behavioural model
-----------------

model/ibf_filter.va is a Verilog-A model of the whole filter for your system simulations.
``make model`` compiles it with OpenVAF into build/model/ibf_filter.osdi; load it in ngspice with
``osdi build/model/ibf_filter.osdi`` in your spinit or ``pre_osdi`` in a control block.

It holds three integrators, each OTA a transconductor gm(code, T) with finite output
conductance, one pole for its excess phase that moves with I(code), its input capacitances
(between the inputs and to ground) and output capacitance, the tanh transfer whose slope halves
at |tanh| = 1 - m, and input-referred white and 1/f noise. gm, g_out and the pole follow a small
linear temperature slope fitted from two temperatures; the node capacitors are those of the
corner's netlist. Its pins are vin, vout and vcm, and the code is an instance parameter::

    .model ibfm ibf_filter gm16=2.4274626e-08 c0=46.507748 tc_gm=0.00091664047 ...
    N1 vin vout vcm ibfm code=15

Fit the parameters for your corner with the model bench (``signoff sim
signoff/illbeatfilter.toml model --corner CORNER``): it prints the .model line it fitted and
compares the model with the transistors at the trimmed code. A model fitted at tt and used at
another corner misses there by the whole capacitor corner (see Model accuracy).

Curves
------
