Design choices
==============

This page gives the reasons for the few numbers that set the filter. The figures are from
schematic runs: the sign-off run for the rows, ``make review`` (doc/review_runs.rst) for the
variants, and single ``signoff sim`` runs of ota_dc and filter_ac at each corner where noted.

Capacitance and current
-----------------------

The node capacitors are 27 pF, 54 pF and 27 pF (21, 42 and 20 MIM cells of 25 um by 25 um,
plus the OTA gates, the wires and the 0.5 pF load), and each OTA tail carries It = 2.1 nA at
code 16, three times the DAC output. The plan started at 10 pF and 0.7 nA. At that size the
small mirrors M7 to M12 would mismatch by 7 to 13 %, which spreads the untrimmed cutoff past the
trim range. Since the mirror poles scale with It over the mirror area and the cutoff with It
over C, raising C, It and the mirror area together keeps the poles where they were and cuts the
mismatch by the square root of the area. At 27 pF the filter draws 26.6 nW at typical against
45 nW, and the untrimmed cutoff spreads by 2.3 to 2.9 % (1 sigma) over mismatch.

The ratio m
-----------

m = 0.5, set by instance count: each shunt sink M5 (M6) is one NMOS composite against the two of
the diode M3 (M4) that M14 feeds, so m does not move with code, temperature or supply.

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
(headroom_min_mv: 270 mV at tt, 253 mV at ss_cold, 187 mV at ff_hot).

Composites
----------

Every mirror and source is a self-cascode: a long narrow bottom stack, which sets the current
density and the matching, under a top device a hundred times wider in W/L, which holds the
inner node near 4.6 UT. The gm/ID tables (``make gmid``, doc/plots/gmid.png) set the bottom
W/L so that every composite diode stays at or above 0.15 V at ff_hot, where an lvt device at
sub-nA density sits near VGS = 0.1 V: 1/40 for the NMOS units and the PMOS output mirror,
5/80 for the PMOS tail, M14 and bias composites, 1/238 for the 11 pA DAC units.
