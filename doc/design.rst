Design choices
==============

This page gives the reasons for the few numbers that set the filter. The figures are from
schematic runs: the sign-off run for the rows, ``make review`` (doc/review_runs.rst) for the
variants, and single ``signoff sim`` runs of ota_dc and filter_ac at each corner where noted.
The design failures met on the way are in doc/notes/.

Capacitance and current
-----------------------

The node capacitors are 27 pF, 54 pF and 27 pF (21, 42 and 20 MIM cells of 25 um by 25 um,
plus the OTA gates, the wires and the 0.5 pF load), and each OTA tail carries It = 2.1 nA at
code 16, three times the DAC output. The plan started at 10 pF and 0.7 nA. At that size the
small mirrors M7 to M12 would mismatch by 7 to 13 %, which spreads the untrimmed cutoff past the
trim range. Since the mirror poles scale with It over the mirror area and the cutoff with It
over C, raising C, It and the mirror area together keeps the poles where they were and cuts the
mismatch by the square root of the area. At 27 pF the filter draws 18.8 nW at typical against
45 nW (power bench, schematic), and the untrimmed cutoff spreads by 2.3 to 2.9 % (1 sigma) over
mismatch.

The ratio m
-----------

m = 0.5, set by instance count: ibf_bias holds one shunt branch for the four OTAs, a source of
three tail composites on vbp into four NMOS diode composites, and each shunt sink M5 (M6) is one
such composite on their gate line vbn. Each sink therefore carries It/4, and m does not move with
code, temperature, supply or range. The first cut gave every OTA its own source and diodes, which
cost It an OTA, 8.4 nA of the 21.7 nA the filter drew. With one branch the filter draws 18.8 nW
instead of 26.6 nW at typical. The ratio now rests on matching across two blocks (each tail
against the shared source, the shared diodes against each sink); ``make shunt-spread`` records
(1 - m) over 60 seeds (doc/review_runs.rst).

- Gain: the shunt sinks halve the current of the output branches and raise the DC gain by
  6 dB. With the same OTA and its sinks moved off the load diodes, ota_ac reads 69.3 dB
  against 75.2 dB (review run).
- Kink: the slope of the transfer halves once one load branch empties, near
  2 n UT atanh(1 - m). ota_dc reads the kink at 48 mV at tt, 45 mV at ss_cold and 54 mV at
  ff_hot. OTAs A and B see about half of vin, so the 30 mV input of the THD row stays well
  inside it (THD 0.035 % at worst).
- Mismatch: the branch share I(M7)/I(M1) reads 0.494 to 0.524 over the 20 ff_hot samples,
  with a sigma of 0.0085; 1 - m = 0.5 is far from zero in every sample.
- Poles: the load-diode pole falls to (1 - m) gm7 / C7. With 40 um2 mirrors the integrator
  phase error at fc is 1.9 to 2.0 degrees, at the plan's budget, and peaking is 0.12 dB at most.

The common-mode level vcm
-------------------------

vcm = 0.45 V at every corner. At ff_hot the NMOS load diodes sit at 0.28 V and the PMOS pair
near VSG = 0.08 V, so the pair keeps VSD = 0.25 V, and it stays above 5 UT (0.15 V at 70 C)
only for vcm above about 0.35 V. At ss_cold the tail composite keeps VSD = 0.25 V at
vcm = 0.45 V, and it would reach 5 UT (0.12 V at 0 C) near vcm = 0.58 V. The filter_ac bench prints these headroom figures at every corner
(headroom_min_mv in ECG: 270 mV at tt, 263 mV at ss_cold, 197 mV at ff_hot; in EEG 160 mV at ff_hot,
sign-off run of CI).

Composites
----------

Every mirror and source is a self-cascode: a long narrow bottom stack, which sets the current
density and the matching, under a top device a hundred times wider in W/L, which holds the
inner node near 4.6 UT. The gm/ID tables (``make gmid``, doc/plots/gmid.png) set the bottom
W/L so that every composite diode stays at or above 5 UT (0.148 V) at ff_hot, where an lvt device
at sub-nA density sits near VGS = 0.1 V, in both ranges: 1/40 for the NMOS units, 1/92 for the
PMOS output mirror (three 0.65/20 bottoms), 1/40 for every composite on vbp (tails, shunt source
and master, bottoms of 2/20), 1/238 for the 11 pA DAC units. In EEG at ff_hot the master sits at
161 mV and the fold diode at 156 mV, the least of all (filter_ac, schematic).

The EEG range
-------------

The pin eeg joins two more composites, MB and MC, to the bias master MA, so every OTA current
falls by about 3.2 at the same code and the cutoff by 3.0, from 150 Hz to 50 Hz. The EEG range
takes the ECG production-trim code, so the ratio of the two ranges is a matching budget: sigma of
the 3:1 ratio at most 0.7 %. MA is therefore a tail composite's W/L at 9.5 times its area
(1520 um2, strings of 12, 13 and 13 bottoms of 2/20), for about 0.55 %, and MB and MC are the
same with strings of 11, 12 and 12.

- MB and MC carry 1.08 times MA's current, not 1.0: in the kit's models the input pair's gm/I
  rises by 7 % from ECG to EEG, so equal composites would cut the cutoff by 2.81 and leave a die
  trimmed to 150 Hz near 53 Hz. With the longer strings the cutoff ratio at code 16 and 27 C is
  2.971 at tt, 2.976 at ss and 2.967 at ff (filter_ac, schematic).
- The kit's long stacks carry 1 to 6 % more than their W/L against the tails' four-device
  stacks; the 13s take that back, and MA agrees with a tail composite within 2 % at every
  corner's operating point.
- Each leg has the same three PMOS switches in its vdd side (two on pd, the third on pd for MA
  and on eeg for MB and MC), so the legs match in EEG. MB's and MC's drain switches into vbp are
  PMOS, with a PMOS pull-down that holds the drain low in ECG, so that the open switch sits at
  VSG = -(vdd - vbp) and leaks under 1 pA into the master.
- The OTA gain, the mirror poles against fc and the noise keep their ECG values in EEG, since
  gm/I barely moves: ota_ac reads 74.6 to 77.6 dB in EEG, and the output noise from 0.5 to 50 Hz
  is 21.9 uVrms at tt (noise bench, schematic).
