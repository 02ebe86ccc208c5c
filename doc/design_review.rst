Design review
=============

The plan of the filter was reviewed before any circuit existed, by reading and hand calculation,
in three passes: ordinary operation (R1), limits, errors and mode changes (R2), and budgets (R3).
A second reading of the plan and the specification added the cases M1 and M2. Every finding
below changed the plan or the circuit; no limit of the specification was eased.

Severity: high means that a binding row fails or reads wrong; medium means that a budget or a
stretch row fails, or that a row fails only at a crossing.

The results name their run. Runs marked *review* are made by ``make review``
(scripts/review_runs.py), which writes them to doc/review_runs.rst; runs marked *sign-off* are
rows of ``signoff run`` in CI. The figures of the first pass are from schematics; the later passes
say which runs simulated the extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1.1
     - ota_ac read with a bench L/C loop: Rout = A0/gm puts the OTA pole near 0.1 Hz, so the loop
       reads 35 to 44 dB, and BSIM4's default gmin of 1 pS on the output drains pulls a 61.5 dB OTA
       to 59.9 dB.
     - high
     - gain_db = gm/g_out from two AC runs at 1 mHz at the follower's operating point, output held
       through 1 F for gm and driven for g_out; the L = 1e18 H loop serves pm_deg and ugf_hz only;
       gmin = 1e-15.
     - *review*: ota_ac on a stand-in (9.4 nS into 100 GOhm) reads 59.46 dB (expected 59.46);
       ota_ac reads 75.153 dB at gmin 1e-15 and 75.157 dB at 1e-18: pass.
   * - R1.2
     - Transient figures below ngspice's default tolerances: 0.15 mV of harmonics and a 0.19 mV
       interferer at vout against reltol V + vntol of about 0.4 mV.
     - high
     - One options line at the circuit's scale for every bench; transient decks with a fixed
       20 us step and tmax; THD and tones from FFTs over whole periods after the settling window.
     - *review*: with tolerances and step cut by 10, thd_pct moves from 0.02562 to 0.02562 and
       rejection_db from 18.97 to 18.97 (below 0.1 %); THD falls from 0.0256 % at 30 mV to
       0.00105 % at 3 mV: pass.
   * - R1.3
     - In power-down V1 to V3 float towards a rail, and after release V2 slews 0.8 V at
       (1 - m/2) It / 2C, about 46 ms against the 50 ms row.
     - medium
     - Three pd-gated nfet_01v8_lvt clamps (0.42/8) hold V1 to V3 at vcm in power-down; function
       and thd take their windows after settling.
     - *sign-off*: startup at every corner, from release after 10 ms in power-down and from
       power-on with V1 to V3 at 0 and at vdd: 28.8 ms at worst (ss_cold), met. *review*: with the
       clamps disabled the start from V1 to V3 at vdd takes 56.5 ms at tt, over the row.
   * - R2.1
     - The trim range is spent under PMOS mismatch: a shared 10 um2 master mismatches about 9 %,
       and uncentred poles lift fc by 8.6 %.
     - high
     - Bias master 400 um2 (the tail composite); DAC reference of 62 units; nominal centred so
       that tt trims to code 14 or 15.
     - *sign-off*: fc_trimmed_mc, 20 samples at each corner: 148.7 to 151.3 Hz, met; codes
       12 to 19 at tt, 19 to 27 at ss_cold, 5 to 11 at ff_hot. *records*: 300 samples at
       ss_cold and at ff_hot (extracted OTA) trim to codes 17 to 27 and 3 to 11, none at 0 or
       31, 148.6 to 151.4 Hz; the first ff_hot run failed 7 samples on a tone lifted by peaking
       at code 31, mended in the trim (design note: Trim: a tone lifted by peaking at code 31).
   * - R2.2
     - Gate-switched DAC branches leak at ff_hot (an off unit at VGS = 0 still carries 5 to 60 %
       of its 11 pA), so code 0 reads high and the steps shrink.
     - high
     - Current steering: every branch always conducts, and an NMOS pair sends it to iout or to a
       dump diode at iout's level.
     - dac bench at tt, ss_cold and ff_hot (run by hand; no row reads it, so the sign-off run
       skips it): DNL 0.002, 0.0005 and 0.038 LSB. *review*: dac at ff, 27 C, 1.3 V and at ff,
       70 C, 1.1 V. *sign-off*: function at ff_hot, 18.4 dB, met.
   * - R2.3
     - lvt devices at sub-nA sit near VGS = 0.1 V at ff_hot: diodes leave saturation, m drifts,
       and a VGS = 0 mirror still passes 10 to 40 % of It in power-down.
     - medium
     - Long narrow composites (W/L = 1/40 to 1/240) keep every composite diode at or above
       0.15 V and every saturated composite above 5 UT at ff_hot; pd opens stacked switches.
     - filter_ac prints the composite headroom (headroom_min_mv) at every corner: 187 mV at
       ff_hot against 148 mV (5 UT). *review*: the device listing of ibf.oplist at ff_hot and
       ss_cold flags about 1000 of 1206 devices: the members of bottom stacks, whose VDS is the
       stack's share by design, the top devices of the composites and the off switches; it
       holds no composite headroom figure.
   * - R2.5
     - A trim search that trusts the nominal LSB or clamps silently lands 1 to 2 LSB off near the
       ends of the range.
     - medium
     - Closed-loop search: measure the lowest and highest codes, report out of range plainly,
       bisect on measured cutoffs, compare the neighbours.
     - pytest tests/test_trim.py: +20 % and -20 % offsets return the brute-force code, +35 % and
       -35 % raise TrimOutOfRange, a compressed-step plant and a falling plant: pass.
   * - R3.1
     - Matching budget 2 to 4 times too hopeful: with 10 um2 tails and mirrors the OTA gain
       sigma is 1.8 dB and (1 - m) = 0.4 sits at 4 sigma.
     - high
     - Non-signal devices long, narrow and large (tail and M14 3 x 400 um2, NMOS units
       40 um2); m = 0.5 by instance count (one M5 unit against two M3 units).
     - *sign-off*: ota_gain_mc, 20 samples at each corner: 72.6 dB at worst (ss_cold), met;
       ota_ac prints the M7 and M8 branch currents (i_load_pa, i_load2_pa) and load_share, 0.494
       to 0.524 over the ff_hot samples.
   * - R3.2
     - Default gmin, abstol and chgtol are the circuit's own size: 78 DAC drains times 1 pS
       sink about 5 LSB.
     - high
     - One [spice] options line: gmin 1e-15, abstol 1e-15, chgtol 1e-18, vntol 1e-9,
       reltol 1e-4.
     - *review*: with default options ota_ac reads 71.9 dB instead of 75.2 dB, and the dac
       ratio_0 0.795 instead of 0.752 with a DNL of 0.47 LSB instead of 0.002: the options line
       is needed, and every bench has it.
   * - R3.4
     - CI time breaks if the trim tones are transients.
     - medium
     - Tones by .ac in one ngspice session a sample, codes changed by alter; transients only in
       function, thd, startup and power.
     - *review*: CPU time of each bench at tt (doc/review_runs.rst): 7 s (noise) to 323 s (thd);
       the whole sign-off run took 6900 CPU seconds on schematics.
   * - R3.5
     - The DR stretch does not close with the plan's numbers, and a plain tanh model would
       report a DR that the circuit lacks.
     - medium
     - Noise budget re-derived; m chosen from gain and kink together; the model is to carry the
       slope halving at 1 - m, fitted from ota_dc.
     - ota_dc at tt, ss_cold and ff_hot (by hand): the slope halves at 48, 45 and 54 mV.
       noise prints the largest .noise contributions: the input pairs (3.5 to 4.4 uVrms each),
       then the NMOS mirror stacks; 22.3 uVrms in all at tt. The model is not built yet.
   * - M1
     - Mismatch of the small mirrors M7 to M12 was missing from the cutoff and DC gain budgets:
       10 um2 mirrors give each OTA's gm a sigma of about 8 %, fc a sigma of about 7 %, and about
       one die in ten could not reach 144 Hz.
     - high
     - C raised from 10 pF to 27 pF a node and It from 0.7 nA to 2.1 nA (power 27 nW against
       45 nW); every mirror composite 40 um2. The mirror poles then sit near 4.5 kHz, and the
       integrator phase error at fc is 1.9 to 2.0 degrees (ota_ac phase_error_fc_deg), at the
       plan's 2 degree budget; peaking stays at 0.12 dB or less.
     - *sign-off*: fc_trimmed_mc and ota_gain_mc at every corner, met; the untrimmed cutoff
       spreads by 2.3 to 2.9 % (1 sigma) over mismatch, and offset_mc reports +-4.8 mV (3 sigma).
   * - M2
     - A trim bench that redraws the mismatch at every code (alterparam with reset) trims a
       different die at every step.
     - high
     - The trim drives one ngspice process: codes change by alter on the bit sources, never by
       reset, and the first code is measured again after the search; a different reading fails
       the run.
     - trim and function benches at every corner and sample (*sign-off*); no run failed the
       repeat of code 0.

Second pass: the plan as built, the layout and the model
--------------------------------------------------------

A second reading of the plan as built, with the layout and the model written out, gave R4.1 to
R4.4; reading the landed netlists and the benches' figures at the crossings gave D1 to D3. Runs
marked *layout review* are made by ``make layout-review`` and *crossings* by ``make crossings``;
both write their sections of doc/review_runs.rst and simulate the extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R4.1
     - A model whose gm follows T/300.15 reads gm 9 % low at 0 C and 14 % high at 70 C, while the
       PTAT tail keeps gm within about 0.4 % over 0 to 70 C; the untrimmed spread is the MIM
       corner.
     - high
     - gm(code, T) from the DAC ratio and a small slope fitted at two temperatures; node
       capacitances from the corner's netlist; the pole scales with I(code).
     - *records* (doc/records.rst, extracted OTA): fitted at the corner, the model's trimmed
       cutoff lies 0.28 % from the transistors' at tt, 0.62 % at ss_cold and 0.97 % at ff_hot
       (model_fc, at most 3 %); fitted at tt and moved by its temperature slopes alone, it misses
       by 13.9 % at ss_cold and 12.1 % at ff_hot, the capacitor corner. One fit at tt (27 and
       70 C) reads 1.01 %, 0.28 % and 0.29 % from the transistors at 0, 27 and 70 C, and a drift
       of 4.05 % against their 4.05 %; the fitted gm slope is +0.09 %/K.
   * - R4.2
     - Extraction and half-width chains push the integrator phase error past its budget.
     - medium
     - Mirror pairs drawn by alternating whole segments of their units, never halved; the
       input pair split into equal 5/10 fingers on both sides, carried by the schematic; short
       mirror nodes (doc/notes, drawn OTA: wiring on the mirror nodes).
     - *layout review*: phase_error_fc_deg schematic against extracted 1.90 and 2.00 at tt,
       1.96 and 2.06 at ss_cold, 1.86 and 1.95 at ff_hot, within the 2.2 degree budget; wiring
       about 16 fF on d1, 15 fF on d2, 12 fF on fold.
   * - R4.3
     - The DC-gain spread over mismatch can't be bought down to 0.3 dB (3 sigma).
     - medium
     - DC gain held at corners by the specification; the spread is reported against a 0.5 dB
       (3 sigma) budget.
     - *layout review*: filter_ac dc_gain_db over 20 seeds with extracted OTAs: sigma 0.167 dB
       (3 sigma 0.501 dB) at tt, just over the budget, and 0.151 dB (0.453 dB) at ff_hot;
       every sample lies within the row's -6.5 to -5.5 dB. Over 200 seeds see R5.1: within the
       budget after the shared shunt bias.
   * - R4.4
     - Start-up can't meet the 20 ms budget: vbp carries about 23 pF in weak inversion and
       slews on 0.64 nA at 0 C.
     - medium
     - Budget restated at 35 ms, with the vbp slew named as its cause.
     - *crossings*: startup prints vbp_settle_ms beside settle_ms: 26.0 and 29.1 ms at
       ss_cold, 26.6 and 29.2 ms at sf 1.1 V 0 C, against the 50 ms row.
   * - D1
     - The transistor filter is not the ideal ladder with the OTA bench's gm (153.3 Hz against
       145.6 Hz at tt); a one-pole model fitted from ota_ac alone misses by several percent.
     - high
     - The model carries the input capacitances and the excess phase, and its bench prints the
       300 Hz gain error next to fc_err_pct.
     - *sign-off* model bench at every corner, and *records*: the 300 Hz gain error is -0.09 dB
       at tt, +0.16 dB at ss_cold and -0.30 dB at ff_hot, next to fc errors of 0.28 to 0.97 %.
       Swept to 100 kHz at tt, code 16, the model puts the notch near 13 kHz and the floor at
       -90.3 dB, the transistors at -93.9 dB; at 1 kHz they read -54.1 and -53.7 dB re DC.
   * - D2
     - At fs 1.3 V 70 C the bias master sits at VSG 128 mV, the fold diode at 133 mV and the
       input pair at VSD 131 mV, under 5 UT (148 mV).
     - medium
     - Mended in ECG for the master and the fold diode: every composite on vbp now has W/L 1/40
       and the PMOS output mirror 1/92 (for the EEG range at ff_hot). The input pair, and in EEG
       the master and the fold diode, stay under 5 UT there; listed in signoff/pending.
     - *crossings* (third run, on the shared shunt bias and the EEG range): at fs 1.3 V 70 C
       the master reads 169 mV, the fold diode 172 mV and the pair 130 mV in ECG, and 104, 102
       and 126 mV in EEG; every row holds there (trimmed fc 150.6 Hz at code 17, EEG cutoff
       50.86 Hz, dc_gain -6.04 dB in EEG).
   * - D3
     - The README's test command fails on a fresh machine, since only .ci/run installed pytest,
       numpy and matplotlib.
     - medium
     - ``make test`` and ``make filter`` install requirements.txt (gdstk included) first.
     - ``make test`` in a clean clone with an empty HOME and a fresh virtual environment:
       247 passed.

Third pass: the changed numbers and the drawn OTA
-------------------------------------------------

One reviewer, given only the requirements and the plan with its changed numbers (C 27 pF a node,
It 2.1 nA, the bias master at It/3, the DAC unit and its half unit, power-down by transient, the
drawn OTA), worked it through by hand and with the kit's model cards, and ran no simulations. No
binding row fails at a locked corner by that reading; three budget and crossing cases follow.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R5.1
     - The DC-gain spread over mismatch (3 sigma at most 0.5 dB) does not hold: the 40 um2
       mirrors, the PMOS output pair at 6.7 % above all, give sigma(gm) near 4.6 % an OTA and
       sigma(DC gain) near 0.28 dB by hand; 20 seeds bound sigma only to 0.23 dB at 95 %.
     - medium
     - Report the spread rather than buy it down (three times the mirror area would put the
       mirror poles near 13 fc).
     - *layout review*: sigma 0.167 dB at tt and 0.151 dB at ff_hot over 20 seeds (R4.3).
       *records*: over 200 seeds at tt, sigma 0.178 dB (3 sigma 0.534 dB, over the budget), from
       -6.429 to -5.530 dB, no sample outside the dc_gain row. After the shared shunt bias and the
       EEG range the same record reads sigma 0.161 dB (3 sigma 0.484 dB, within the budget), from
       -6.435 to -5.590 dB, no sample outside the row.
   * - R5.2
     - At ff_hot the MIM falls 11.5 % while the mirror-node capacitance hardly moves, so the
       mirror poles fall relative to the trimmed fc: about 2.3 degrees of phase error predicted
       against the 2.2 degree budget.
     - medium
     - Budget the phase error at ff_hot with the low MIM corner.
     - *layout review*: ota_ac at ff_hot (its load is C3 at the corner's cap) reads 1.95 degrees
       with the extracted OTA, 2.06 at ss_cold; the prediction is not borne out at code 16. The
       trimmed code at ff_hot is not run through ota_ac yet.
   * - R5.3
     - The kit's skewed lvt sections shift the PMOS threshold by about 0.15 V: at fs 1.3 V 70 C
       the input pair sits at VSD of about 4 UT, and a 30 mV input could bring THD near 1 %.
     - medium
     - Raise vcm or narrow the input range, if a run confirms it.
     - *crossings*: at fs 1.3 V 70 C filter_ac reads the pair at VSD 131 mV with every row met
       (D2). *records*: the thd bench at that crossing reads 0.48 % at 30 mV (0.042 % at 3 mV),
       under the 1 % row but ten times the 0.047 % of the locked corners. After the shared shunt
       bias the pair reads VSD 130 mV there and the same record 0.43 % (0.038 % at 3 mV).

Fourth pass: the work beyond the specification
----------------------------------------------

One reviewer, given the requirements and the plan for the work beyond the specification (one
shunt-bias branch for the four OTAs and the EEG range, the start-up trim run by the chip, the rest
of the core drawn), worked it by hand against the built netlists. B1 came from reading the sign-off
run of CI, B2 from running the crossings on a clean checkout, and C1 and the revised fix of A3 from a
behavioural run of the search rules (an ideal oscillator per die, 40 dies, a controller written to
the plan's rules). A1 to A5 and C1 belong to the start-up trim, whose first part (the measurement,
the controller, its rail and the whole circuit in ngspice) is built; their test column names the
runs of that part, and says what part two (the controller's flow, the records over seeds and the
datasheet) covers. *logic* is the controller's self-checking SystemVerilog bench around a
behavioural oscillator (``signoff sim signoff/illbeatfilter.toml logic``); *records* is ``make
records-autotrim`` (doc/records.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - A1
     - Measuring OTA C alone cannot hold the cutoff to 4 % with one target for every die: the
       ladder's sensitivities of fc to the four gm are -0.17, +0.33, +0.67 and +0.17, so
       fc/(gm_C/C2) spreads by 0.53 sigma_g, and with sigma_g near 2.9 % an OTA that is 4.6 % at
       3 sigma, over the row for about 1.5 % of dies.
     - high
     - The production trim stores the die's own target count T at its code; the start-up search
       holds the die at its production cutoff. The figure with the design's nominal T is
       reported, not held to 4 %.
     - *logic*: over 44 behavioural dies with T stored at 27 C, the worst code sits 0.75 LSB from
       the ideal and the worst cutoff 1.62 % off. *records*: the search on transistors at each
       corner's temperature and supply, T stored by the test mode at 27 C (rows autotrim_fc,
       recorded outside CI: 149.8, 151.2 and 151.8 Hz at tt, ss_cold and ff_hot, 0.14 to 1.21 % from 150 Hz and so inside the 2 % goal, codes 15, 27 and 6 after 170, 173 and 158 ms, no fault). The nominal-T search over seeds is part two.
   * - A2
     - A 32.768 kHz clock that runs all the time breaks the power budget, and the power bench
       cannot see it: about 0.7 nW a flop at 1.2 V, 41 to 62 nW for 60 to 90 flops, while
       d_cosim draws no supply current.
     - high
     - One clock gate enabled only during a search; the logic's Liberty power at 1.2 V with its
       real activity is added to the power figure as a stated estimate; budgets of 21 nW in ECG
       and 9 nW in EEG leave room for it.
     - *sign-off*: the budgets are project rows (power_ecg_budget, power_eeg) at tt. The
       controller has one sky130_fd_sc_hd__dlclkp enabled only from a start until idle (rtl), and
       outside a search its rail is cut (A6). The power bench prints the logic's power during a
       search as an estimate apart from the transistors' figure, logic_search_est_nw = 101.9 nW
       (146 flops at about 21 fJ a clock and 3.16 nW of Liberty leakage at tt_025C_1v80, scaled
       to 1.2 V). The figure from the flow with real activity is part two.
   * - A3
     - A search at every pd release breaks the start-up row, and an eeg change during a search
       mixes counts of two ranges: done comes 0.17 to 0.5 s after the release, past the 50 ms
       row, and a bisection step can decide on a count taken in ECG and one taken in EEG, 16 LSB
       off with no fault.
     - high
     - A search starts on cal or rst_n, never on pd; the code register keeps its code through
       pd.
     - *sign-off*: the start-up row runs with auto = 1 after a completed search of the controller
       stand-in (the search goes through the always-on cells, pd rises 2 ms after done): settle
       13.6 ms at tt, 18.7 ms at ss_cold and 8.4 ms at ff_hot, against 50 ms (the row's worst, 26.3 ms at ss_cold, is a power-on case). *records*: the same release after the controller's own search, row
       autotrim_startup (13.7, 16.8 and 9.3 ms at tt, ss_cold and ff_hot). *logic*: cases pd_during_search, cal_during_pd and
       reset_during_search; the rail bench's pd_search sequence (failures 0).
   * - A3, revised fix
     - As A3: a search that starts in ECG and sees eeg rise counts one half period in each
       range.
     - high
     - The search always measures in ECG (the bias range is eeg and not trim_en), and its code
       serves both ranges, as the production code does; eeg needs no latch and restarts
       nothing.
     - *logic*: case eeg_during_search, eeg raised and dropped during a search, ends at the code
       of the same search without them (failures 0). The rail bench's eeg_auto sequence moves the
       range with eeg after done and holds it at ECG while trim_en is high.
   * - A4
     - A 1023-cycle time-out reports a working comparator as stuck: at ss_cold, code 0, a 1.8
       sigma offset stretches one half period to 1023 cycles, and unequal levels to about 2,050.
     - medium
     - 12-bit counters, a 4095-cycle time-out, and levels of 15 to 20 mV.
     - *logic*: cases slowest_half_400 and half_near_4000 end without fault, stuck_low and
       stuck_high_during_search end with fault after 4095 cycles (failures 0).
   * - A5
     - The start-up search over seeds cannot fit CI: about 0.2 s of simulated time and 26,000
       clock breakpoints a search, about 200 core-minutes for 60 seeds.
     - medium
     - CI runs the search at the three corners; the seeds, the EEG searches and the nominal-T
       figure are recorded make targets.
     - Measured: a search on the whole transistor filter costs far more than the plan's estimate,
       a search with its pd release took 64 to 75 CPU-minutes a corner on one core, after the tone trim and the test mode (some 16 more); the three corners side by side took 91 to 103 minutes, so the search at the three corners runs outside CI too (``make
       records-autotrim``, pending row autotrim-ci); CI runs the logic bench and the always-on
       cells' and trim blocks' own benches. The search over seeds is part two.
   * - B1
     - The planted capacitor slip read as unmeasured, not as failed: c3_on_cap2 moves fc by -17 %,
       the trim at ss_cold stopped as out of range, and the model bench printed nothing, so
       signoff could not count the fault as caught.
     - medium
     - A die out of range is a measured failure: the trim and model benches print their figures
       at the end code the search stopped at, with out_of_range = 1 beside them.
     - *fault runs* (``signoff run signoff/illbeatfilter.toml --only faults``, stopped once the three
       faulted copies had run, before its own clean run): c3_on_cap2 fails
       model_fc at every corner, 22.5 to 23.9 %, ss_cold included; dac_b4_b3_crossed fails it at
       12.96 % (tt) and ota_b_on_vss fails dc_gain at ss_cold (-5.18 dB). tests/test_trim.py
       checks that the search reports the end code it stopped at. *sign-off*: in CI on a clean
       clone the faults check passes 3 of 3, c3_on_cap2 among them, which has left
       signoff/pending.
   * - B2
     - The review and crossing runs replayed old results: scripts/review_runs.py read a run's
       figures back from build/ where a record existed, failed runs included, so ``make
       crossings`` recorded 30 FAILED on a checkout without a layout and replayed them after
       ``make layout``; after a netlist change it would have recorded the old design's figures.
     - medium
     - Every run simulates, with no read-back and no cache; ``review``, ``crossings``,
       ``shunt-spread`` and ``signoff`` in the Makefile depend on deps, layout and model.
     - *crossings*, three times in this checkout, the first with no build/crossings folder: the first
       run simulated all 37 runs (58 CPU-minutes) and recorded one FAILED (the eeg bench at sf 1.1
       V 0 C, a switch in the bias block, since mended: doc/notes, Bias: the switches on vbp at sf
       1.1 V 0 C). After that
       netlist change the second run simulated all 37 anew (63 CPU-minutes) and recorded 30 met, 7
       ran (dac, which no row reads) and none failed, with the new netlist's figures (the eeg bench
       at sf 1.1 V 0 C reads 50.27 Hz). After a later change of the bias block's idle EEG legs, a
       third run simulated all 37 anew (44 CPU-minutes): 30 met, 7 ran, none failed.
   * - C1
     - An integer target T is too coarse for the code step: a b/(a + b) is about 72 cycles at code
       16, so one count of T is 1.4 % of the cutoff and its floor biases the target 0.7 % fast;
       over 40 dies the worst code sat 1.19 LSB from the ideal and the worst cutoff 2.24 % off.
     - medium
     - T in quarter cycles on t[13:0], D = 4 a b - T (a + b), count[13:0] = 4 a b/(a + b)
       rounded.
     - *logic*: 44 dies with T stored in quarter cycles: worst code 0.75 LSB from the ideal
       (was 1.19), worst cutoff 1.62 % (was 2.24 %). The planted fault trim_ctrl_mid_carry (a
       carry dropped from the bisection's middle) fails the logic_bench row.

Fifth pass: the logic on its own rail
-------------------------------------

A6 was found by reading the kit's Liberty leakage. The plan's fix was then given, with the
requirements and the whole plan, to one reviewer, whose findings are G1 to G5; they were worked
by reading. *rail* is the always-on cells' transistor bench (``python3 -m ibf.railbench``, a
sign-off bench at the three corners), which drives the cells from a scripted stand-in of the
controller on the stand-in rail load; *autotrim* is the whole filter with the controller in
d_cosim (*records*, outside CI). Both simulate the start-up trim's blocks as schematics; the rail
bench's figures come from the CI run of commit 30ded4f.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - A6
     - The controller's leakage at 70 C passes the filter's own power: dfrtp_1 leaks 0.0117 nW at
       tt_025C_1v80 and 3.69 nW at tt_100C_1v80; 80 to 150 flops and their gates come near 45 nW
       at 70 C and 100 to 200 nW at ff 70 C, against 18.8 nW for the filter.
     - high
     - The logic runs on its own rail vddl, cut by a header PMOS outside a search; the code, the
       request and the isolation stay on vdd in long-L cells; the logic is held in reset while
       its rail rises.
     - *rail*: the code held through a rail cycle and through pd at every corner (failures 0);
       idle current of the cells 8.9 pA at tt, 1.0 pA at ss_cold and 1.04 nA at ff_hot (1.35 nW at 1.3 V; row rail_idle_budget at tt, 1250 pA), header off 0.058 pA at tt and 6.6 pA at ff_hot. The header is a
       standard-threshold PMOS 100/1: an lvt one of that size leaks some 50 nA at ff_hot
       (doc/notes). The flow's Liberty leakage is part two.
   * - G1
     - The range and the choice of b[4:0] live in the logic that is switched off: after a search a
       later eeg leaves the filter in its range, and with auto = 0 every pin code leaves the DAC
       at the latched code, so the production trim reads every die out of range.
     - high
     - The range gate and a 5-bit mux on auto, after the code latch, in long-L gates on vdd.
     - *rail*: sequence eeg_auto, eeg raised after done moves the range, and auto = 0 after a
       search passes b[4:0] to the DAC (failures 0 at every corner). *records*: the production
       trim of each autotrim record runs with auto = 0 through these cells.
   * - G2
     - A code latch that follows every trial code keeps a wrong code after a failed search (a cal
       during pd ends with fault and code 31 latched, +24 % at the next release).
     - high
     - The DAC takes trial codes only while the isolated trim_en is high; the code latch loads on
       a strobe one clock after the final code, only without fault; a request is held off in pd.
     - *rail*: sequence fault, a cal during pd requests nothing and a faulted search leaves the
       previous code (failures 0 at every corner; plot trim_rail_fault.png, the sequence at tt in
       the CI run). *logic*: case cal_during_pd.
   * - G3
     - No bit on vdd keeps fault: the header is cut within a few gate delays of done, before the
       chip's next clock edge can read fault.
     - high
     - A fault bit on vdd, loaded with the code strobe and cleared at a new request; done is the
       inverse of the request latch.
     - *rail*: sequence fault reads fault = 1 with the rail down and clears it at the next
       request. *logic*: the out-of-range and stuck cases. The controller's own faulted search
       through the cells in ngspice is part two.
   * - G4
     - A clock buffered in long-L cells on vdd costs about 8 nW with no search running.
     - medium
     - clk goes straight into the logic.
     - By construction: no cell on vdd takes clk (ibf_filter has no clock pin), so the power
       bench's figure holds no clock load.
   * - G5
     - The ngspice run can't show G1 to G4: d_cosim has no supply, so its bridges drive valid
       levels with the header off, and hand latches without a reset can start mid-rail.
     - high
     - The bench wraps the controller with a power-good input bridged from vddl; vddl carries
       kit devices that match the logic's capacitance and leakage; both latches reset from
       rst_n and every bench starts with rst_n low.
     - *autotrim* and *rail* run the wrapper's behaviour (undefined outputs below power-good)
       and the stand-in load (benches/ibf_logic_load.spice, 5 pF and 0.42 nA at tt 27 C). Every
       whole-filter bench holds rst_n low, or releases it, from the start; the power bench reads
       the cells at rest.
