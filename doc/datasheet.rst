illbeatfilter datasheet
=======================

illbeatfilter is a 150 Hz third-order Butterworth low-pass filter for SKY130 that you trim once
per die. It sits between the ECG preamplifier and the ADC of a wearable patch, where it rejects
mains harmonics and other interference above the ECG band and serves as the anti-alias stage. It
is a gm-C leapfrog of four OTAs on 27 pF, 54 pF and 27 pF MIM arrays, draws 18.8 nW from 1.2 V
(*sign-off* row power), and a 5-bit code moves its cutoff over about ±25 % so that you can bring every die to
150 Hz.

Each OTA is a gate-driven current-mirror OTA with self-cascode mirrors whose load diodes are
shunted by current sinks at a ratio m = 0.5 (T. Kulej, M. Kumngern and F. Khateb, "Nano-Power
OTA-Based Low-Pass Filter for Ultra-Low-Energy Biomedical Signal Processing", section 2.1). The
shunt raises the OTA's DC gain by 1/(1 - m) at the same gm, to 74.4 to 77.4 dB over the corners
(*sign-off* row ota_gain), so
the lossless integrators keep the Butterworth shape that a cutoff trim could not restore.

Where the figures come from
---------------------------

Every figure on this page names its source:

- *sign-off*: ``signoff run signoff/illbeatfilter.toml`` in CI, transistors with the four OTAs
  from their extracted layout (capacitance only) and the DAC, bias block and capacitor arrays
  as schematics; corners tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, caps high), ff_hot (1.3 V,
  70 C, caps low), 20 fixed mismatch seeds where a row asks for them.
- *records*: ``make records``, ``make records-eeg`` and ``make records-trim`` (scripts/records.py),
  run once outside CI and written to *Long records*; transistor points there also use the
  extracted OTA. They were made on the netlists just before the bias block's idle EEG legs were
  rearranged for ngspice's operating-point search, a change that leaves every operating point
  where it was (doc/notes, Bias: the idle EEG legs and ngspice's operating point); the 300-sample
  trims come from the design before the shared shunt bias.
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
     - vcm ± 100 mV: THD 0.63 % at 100 mV and 0.026 % at 30 mV (10 Hz, transistors at tt);
       see THD against amplitude
     - signal from the preamplifier; a gate, which the benches drive through 10 kOhm
   * - vout
     - out
     - vcm ± 50 mV, half of vin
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
   * - eeg
     - in
     - 0 or vdd
     - range: 0 = ECG (150 Hz), vdd = EEG (50 Hz) at the same trim code; change it at any time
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
current It, which is 3 I(code) in ECG, and I(code) = Iref (46.5 + code) / 62. One shunt branch in
the bias block sets the shunt sinks of all four OTAs at It/4 through their gate line vbn. At 10 Hz the OTAs A and B see
about half of vin, and their transfer is linear up to the kink near 45 to 54 mV where a load
branch empties; this sets the input range.

The signal rides on vcm = 0.45 V at every corner. The output is a high-impedance integrator node
(about 1/gm = 42 MOhm): buffer it before a sampling ADC, and count your buffer's input capacitance
in the 0.5 pF the filter was trimmed with, since it adds to C3.

The EEG range
~~~~~~~~~~~~~

With eeg at vdd two more composites join the bias master, every OTA current falls by about 3.2
at the same code, and the cutoff falls by 3.0, to 50 Hz for EEG sampled at 250 samples/s. You
trim in ECG only: the EEG cutoff of a die trimmed to 150 Hz reads 50.4 to 50.8 Hz at 27 C over the
corners (*sign-off* project row eeg_fc) and 49.6 to 51.0 Hz over 20 seeds at each corner (*records*, section EEG
cutoff over mismatch). Peaking, DC gain, OTA gain and noise keep their ECG values (see
Specification). The filter draws 6.7 nW at typical in EEG against 18.8 nW in ECG
(*sign-off* rows power_eeg and power). After eeg changes, the output reaches its response in the
new range within 1 mV in 8.4 ms at worst, with a 20 Hz, 30 mV tone at the input (*sign-off*
project row eeg_settle); most of it is the filter's own transient, since vbp moves by only
n UT ln 3.2.

Power-down
~~~~~~~~~~

With pd at vdd the bias master and the DAC are cut off, vbp is pulled to vdd, and three small
NMOS clamps hold V1, V2 and vout at vcm. After you release pd the output settles within 1 mV in
26.3 ms at worst (ss_cold, from power-on with V1 to V3 at vdd, *sign-off* row startup), and in
18.7 ms at ss_cold when pd is released after a completed start-up search with auto = 1; most of
it is the slew of vbp, which carries about 15 pF of PMOS gates in weak inversion, on the bias
current (vbp within 1 % in 22.7 ms, startup bench in the same run, design review R4.4). A release
of pd starts no search: the searched code stays in the always-on cells through pd.

Trimming
--------

Trim each die once, at 27 C and 1.2 V, with two tones: the production-trim guide (*Production
trim*) gives the tones, levels, settling, the codes measured and the test time, about 9 s a die.
The search (``ibf.trim.search``) measures codes 0 and 31 first, reports a die out of range
plainly, bisects on measured cutoffs and compares the neighbouring codes; it never computes a
code from the nominal step. One code moves the cutoff by 1.5 % (ss_cold) to 2.0 % (ff_hot) near
150 Hz (trim bench, *sign-off*).

Specification
-------------

Generated by scripts/datasheet_table.py from the CI run of commit 30ded4f on a clean clone (four extracted OTAs, every other block a schematic); do not edit by hand.
The four OTAs are the extracted layout (capacitance only); the DAC, the bias block, the
capacitor arrays and the start-up trim's blocks are schematics, which signoff's own table calls
"on the schematic". The margin is the distance of the figure nearest a limit inside it, in the
row's unit; a row without a limit shows the range of its figure over the corners, or its mean
and 3 sigma. Rows marked (project) are the project's own, beyond the specification: the EEG
range, the power budgets, and the start-up trim's blocks, always-on cells and controller.

========================== ============================== =================== ===== =================== ====== ======================================
row                        limit                          worst or range      unit  where               margin status                                
========================== ============================== =================== ===== =================== ====== ======================================
function_tt                at least 14 dB                 19.25               dB    tt                  5.25   met with extracted OTAs               
function                   at least 14 dB                 18.087              dB    ff_hot              4.087  met with extracted OTAs               
fc_trimmed                 at least 144, at most 156 Hz   150.67              Hz    ff_hot temp=27      5.33   met with extracted OTAs               
fc_trimmed_mc              at least 144, at most 156 Hz   151.18              Hz    tt temp=27 sample 5 4.82   met with extracted OTAs               
peaking                    at most 1 dB                   0.13186             dB    ff_hot              0.8681 met with extracted OTAs               
dc_gain                    at least -6.5, at most -5.5 dB -6.0239             dB    ss_cold             0.4761 met with extracted OTAs               
ota_gain                   at least 60 dB                 74.417              dB    ss_cold             14.42  met with extracted OTAs               
ota_gain_mc                at least 60 dB                 73.62               dB    ss_cold sample 16   13.62  met with extracted OTAs               
thd                        at most 1 %                    0.039787            %     ff_hot              0.9602 met with extracted OTAs               
noise                      at most 100 uVrms              22.393              uVrms tt                  77.61  met with extracted OTAs               
power                      at most 45 nW                  18.843              nW    tt                  26.16  met with extracted OTAs               
model_fc                   at most 3 %                    0.64444             %     ff_hot              2.356  met with extracted OTAs               
ota_pm                     at least 60 deg                87.624              deg   ff_hot              27.62  met with extracted OTAs               
startup                    at most 50 ms                  26.305              ms    ss_cold             23.7   met with extracted OTAs               
dynamic_range              at least 55 dB                 64.421              dB    ff_hot              9.421  met with extracted OTAs (stretch)     
fc_tempco                  at most 10 %                   4.9672              %     ss_cold             5.033  met with extracted OTAs (stretch)     
fc_error_untrimmed         none                           -9.3617 to 14.316   %     over the corners    -      measured with extracted OTAs (stretch)
fc_error_untrimmed_mc      none                           -5.7795 to 9.6474   %     mean -/+ 3 sigma    -      measured with extracted OTAs (stretch)
offset                     none                           0.038732 to 0.19274 mV    over the corners    -      measured with extracted OTAs (stretch)
offset_mc                  none                           -8.1871 to 9.3764   mV    mean -/+ 3 sigma    -      measured with extracted OTAs (stretch)
ota_gain_eeg (project)     at least 60 dB                 74.582              dB    ss_cold             14.58  met with extracted OTAs               
ota_gain_eeg_mc (project)  at least 60 dB                 73.778              dB    ss_cold sample 16   13.78  met with extracted OTAs               
eeg_fc (project)           at least 48, at most 52 Hz     50.763              Hz    ff_hot              1.237  met with extracted OTAs               
eeg_peaking (project)      at most 1 dB                   0.1068              dB    ff_hot              0.8932 met with extracted OTAs               
eeg_dc_gain (project)      at least -6.5, at most -5.5 dB -6.0236             dB    ss_cold             0.4764 met with extracted OTAs               
eeg_settle (project)       at most 100 ms                 8.4                 ms    tt                  91.6   met with extracted OTAs               
model_fc_eeg (project)     at most 3 %                    0.67465             %     ff_hot              2.325  met with extracted OTAs               
noise_eeg (project)        at most 100 uVrms              21.932              uVrms tt                  78.07  met with extracted OTAs               
power_ecg_budget (project) at most 21 nW                  18.843              nW    tt                  2.157  met with extracted OTAs               
power_eeg (project)        at most 9 nW                   6.6986              nW    tt                  2.301  met with extracted OTAs               
rail (project)             at most 0                      0                         tt                  0      met with extracted OTAs               
rail_idle_budget (project) at most 1250 pA                8.937               pA    tt                  1241   met with extracted OTAs               
trim_vh (project)          at least 15, at most 20 mV     15.543              mV    ss_cold             0.543  met with extracted OTAs               
trim_vl (project)          at least 15, at most 20 mV     15.713              mV    ss_cold             0.713  met with extracted OTAs               
trim_cmp_delay (project)   at most 10 us                  5.675               us    ss_cold             4.325  met with extracted OTAs               
trim_clamps_off (project)  at most 0.47 pS                0.0069389           pS    ff_hot              0.4631 met with extracted OTAs               
logic_bench (project)      at most 0                      0                         tt                  0      met                                   
logic_reset (project)      at most 0                      0                         tt                  0      met                                   
========================== ============================== =================== ===== =================== ====== ======================================


Behavioural model
-----------------

model/ibf_filter.va is a Verilog-A model of the whole filter for your system simulations.
``make model`` compiles it with OpenVAF into build/model/ibf_filter.osdi; load it in ngspice with
``osdi build/model/ibf_filter.osdi`` in your spinit or ``pre_osdi`` in a control block.

It holds three integrators, each OTA a transconductor gm(code, T) with finite output
conductance, one pole for its excess phase that moves with I(code), its input capacitances
(between the inputs and to ground) and output capacitance, the tanh transfer whose slope halves
at ``|tanh| = 1 - m``, and input-referred white and 1/f noise. gm, g_out and the pole follow a small
linear temperature slope fitted from two temperatures; the node capacitors are those of the
corner's netlist. Its pins are vin, vout and vcm; the code and the range (``eeg``, 0 for ECG and 1
for EEG) are instance parameters. In EEG every OTA current falls by ``ki_eeg`` (about 0.316, the
bias master's ratio), and gm, g_out, the pole and the noise follow it, each with a small factor of
its own (``kgm_eeg`` and the others, all fitted from the OTA run in EEG at the corner; gm/I, for
example, rises by 6 to 8 %). The parameters below are the model bench's fit at tt::

    .model ibfm ibf_filter gm16=2.4122371e-08 c0=46.510348 tc_gm=0.001100273 ... ki_eeg=0.31604134 kgm_eeg=1.0702564 ...
    N1 vin vout vcm ibfm code=15 eeg=0

In ngspice a card fitted before the EEG range, without ``ki_eeg`` and its factors, takes their
defaults (1/3.2 and 1): ECG is unchanged, but EEG is only rough, so fit it again (ibf.model refuses
such a card).

Fit the parameters for your corner with the model bench (``signoff sim
signoff/illbeatfilter.toml model --corner CORNER``): it prints the .model line it fitted and
compares the model with the transistors at the trimmed code. A model fitted at tt and used at
another corner misses there by the whole capacitor corner (see Model accuracy).

Curves
------

Each plot is drawn by scripts/records.py from the run named under it (``make records``, ``make
records-trim``), apart from the layout, which layout/plot_layout.py draws from the GDS.

Response at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/response_corners.png

Trimmed response at each corner's own temperature: transistors with the extracted OTA (solid)
and the model fitted at that corner (dashed), from the model bench at tt, ss_cold and ff_hot
(*records*, section Model bench at the corners). The codes are 15, 23 and 8, and the cutoffs
149.8, 143.6 and 157.4 Hz: the trim is made at 27 C, so at 0 C and 70 C the cutoff moves by the
filter's drift (at most 5.0 %, *sign-off* row fc_tempco).

Response to 100 kHz
~~~~~~~~~~~~~~~~~~~

.. image:: plots/response_wide.png

At tt, code 16, transistors with the extracted OTA and the model fitted at tt (*records*,
section Output noise density). The OTAs' excess phase makes the stopband fall faster than a
Butterworth's up to about 1 kHz (-53.9 dB re DC at 1 kHz); the OTA input capacitances that
couple the nodes set a notch near 13 kHz and a floor of -93.5 dB above 10 kHz (model: -90.3 dB).

Cutoff against code
~~~~~~~~~~~~~~~~~~~

.. image:: plots/fc_vs_code.png

At tt and 27 C: all 32 codes on the model fitted at tt, with transistor points (extracted OTA)
at codes 0, 16 and 31 (*records*, section Cutoff against code). The steps are 1.60 to 1.63 % of
the cutoff. The transistors span 115.1 to 186.5 Hz; the model, which scales gm with the DAC
current, reads 1.8 % low at code 0 and 1.0 % high at code 31.

Trimmed code over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/trim_histogram.png

The code the production trim chooses at 27 C over 300 mismatch samples at ss_cold and at
ff_hot, transistors with the extracted OTA (*records*, section Trimmed code over mismatch):
codes 17 to 27 at ss_cold and 3 to 11 at ff_hot, no sample at code 0 or 31, every sample
trimmed to 148.6 to 151.4 Hz. These runs were made on the design before the shared shunt bias
and the EEG range, and were not made again: the 20-seed EEG record of this design trims to codes
21 to 28 at ss_cold, 13 to 19 at tt and 6 to 12 at ff_hot (*records*, section EEG cutoff over
mismatch), one code above the old runs' at ss_cold and ff_hot.

THD against amplitude
~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/thd_vs_amplitude.png

A 10 Hz tone at code 16, tt, on the model fitted at tt and on transistors with the extracted OTA
(*records*, section THD against amplitude). On transistors THD is 0.026 % at 30 mV, 0.62 % at
100 mV and 4.26 % at 200 mV, and it exceeds 1 % at 119 mV. The model reaches 1 % at 111.7 mV
(model bench at tt, code 15). At the fs 1.3 V 70 C crossing, where the input pair has the least
headroom, 30 mV reads 0.43 % (*Design review runs*, section THD at the fs crossing).

Output noise density
~~~~~~~~~~~~~~~~~~~~

.. image:: plots/noise_density.png

At tt, code 16: transistor .noise with the extracted OTA and the model fitted at tt (*records*,
section Output noise density). Integrated from 0.5 to 150 Hz the output carries 22.38 uVrms
(model: 22.32 uVrms), 44.8 uVrms referred to the input. The model bench takes the dynamic range
on the model at the trimmed code: the rms input amplitude at 1 % THD over the model's output
noise referred to the input. It reads 64.9 dB at tt (1 % THD at 111.7 mV, code 15), 64.7 dB at
ss_cold (98.8 mV, code 23) and 64.4 dB at ff_hot (119.1 mV, code 8) in the model bench runs of
*records*, against the 55 dB of the stretch row dynamic_range (*sign-off*).

ECG-like record
~~~~~~~~~~~~~~~

.. image:: plots/ecg_record.png

Five beats of an ECG-like record at 75 beats a minute (Gaussian P, Q, R, S and T waves, R =
30 mV) with a 3 mV 300 Hz interferer, through the model fitted at tt and trimmed on the model
(code 15) (*records*, section ECG-like record). The interferer leaves the output at 163 uV,
19.3 dB below the passband gain; the output differs from the clean record through an ideal
150 Hz Butterworth of the same DC gain by 117 uVrms, 0.8 % of its R wave, nearly all of it the
interferer's residue. The R wave reads 15.13 mV against the ideal's 14.99 mV.

Layout of the OTA
~~~~~~~~~~~~~~~~~

.. image:: plots/ibf_ota_layout.png

The drawn OTA, 87 by 57 um, from build/layout/ibf_ota.gds (layout/ibf_ota.py): the input pair
as four 5/10 fingers in common centroid with dummies, in its own n-well on the tail; each mirror
pair as a row whose series segments run A B B A between its two units; the three tail composites
as single strips. Its shunt sinks take their gate line vbn from ibf_bias. It passes its own
sign-off (signoff/ibf_ota.toml): zero DRC errors in KLayout and Magic and an LVS match of 45
devices and 7 ports. The DAC, the bias block and the capacitor arrays are not drawn yet.

Model accuracy
--------------

From the model bench at each corner (*records*, section Model bench at the corners; the
*sign-off* row model_fc judges the same figure), the model fitted at the corner against the
transistors at the trimmed code, and from the model checks (*Design review runs*, sections Model
fitted at tt and at the corner, Model against temperature):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - cutoff error, fitted at the corner
     - 0.27 %
     - 0.56 %
     - 0.67 %
   * - 300 Hz gain error, fitted at the corner
     - -0.10 dB
     - +0.13 dB
     - -0.22 dB
   * - EEG cutoff error at the ECG code, fitted at the corner
     - 0.19 %
     - 0.55 %
     - 0.70 %
   * - EEG gain error at 100 Hz, fitted at the corner
     - -0.08 dB
     - +0.13 dB
     - -0.23 dB
   * - cutoff error, fitted at tt
     - 0.27 %
     - 14.0 %
     - 11.8 %
   * - output noise 0.5 to 150 Hz, model
     - 22.5 uVrms
     - 20.4 uVrms
     - 25.3 uVrms

One fit at tt (27 and 70 C) reads the trimmed cutoff within 1.25 % at 0 C, 0.27 % at 27 C and
0.28 % at 70 C. Fit the model at the corner you simulate: the capacitor corner alone moves the
cutoff by 11 %.

The model has no offset, no supply or common-mode dependence, no power-down and no start-up; it
holds the signal path of a trimmed, running filter.
