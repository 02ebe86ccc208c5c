Production trim
===============

This guide shows you how to trim one die on the production tester. The procedure is the one
that the trim bench runs (``ibf.bench.production_trim`` around the search ``ibf.trim.search``).
Where a tester has to differ from the simulation, as in tone amplitude and timing, the guide
says so and gives the reason. The example figures come from the trim records of the sign-off run
(see `Figures of the sign-off run`_). No simulation was run for this guide.

What is trimmed and why
-----------------------

The cutoff is fc = gm / (2 pi C). The capacitors are MIM capacitors, and gm follows the OTA
tail current. The untrimmed cutoff (code 16) therefore moves with the capacitor corner, the
transistor corner and mismatch. In the sign-off run it was 1.4 % high at tt, 9.3 % low at
ss_cold and 14.3 % high at ff_hot. The trim scales the tail currents through a 5-bit DAC:
I(code) = Iref (46.5 + code) / 62. This runs from 0.75 Iref at code 0 to 1.25 Iref at code 31,
in steps of 1/62 (1.6 % of mid-scale). The cutoff rises with the code. Near 150 Hz, one code
moved fc by 1.5 % (ss_cold) to 2.0 % (ff_hot). The nearest code therefore lands within about
±1 % of 150 Hz, inside the specification's 144 to 156 Hz. The code is static: it is driven on
b4 (MSB) to b0 at 0 V or vdd.

Setup
-----

Trim at 27 C. The trimmed cutoff then holds within 5.0 % over 0 to 70 C (*illbeatfilter*,
section Results).

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - pin
     - set it to
     - why
   * - vdd, vss
     - 1.2 V, 0 V
     - The nominal supply. The bench trims each corner at that corner's supply (1.1 V at
       ss_cold, 1.3 V at ff_hot).
   * - vcm
     - 0.45 V, source of 10 kOhm or less
     - The bench drives it through 10 kOhm. The pin is a gate.
   * - vin
     - 0.45 V plus the tones, through 10 kOhm or less
     - The bench's 10 kOhm stands for the preamplifier. vin is the gate of OTA A.
   * - iref
     - 0.7 nA into the pin (the pin sinks it), from the reference that feeds the filter in use
     - fc scales with Iref, so a 1 % error in Iref becomes about 1 % in the product's cutoff.
       7 pA of leakage on this line is also 1 %, so guard it.
   * - b4 to b0
     - 0 V or vdd; the bench drives them through 1 kOhm
     - The code under test, with b4 as the MSB.
   * - auto
     - 0 V
     - So that b4 to b0 drive the DAC.
   * - rst_n
     - 0 V until the tone trim is done
     - A release of rst_n with clk running starts a test-mode measurement, during which the
       clamps hold V1 and V3 (about 47 ms at tt).
   * - pd
     - 0 V
     - The filter must run. Power-down holds V1 to V3 at vcm.
   * - eeg
     - 0 V
     - Trim in ECG. The stored code also serves the EEG range, whose cutoff falls by 3.0 at
       the same code (50 Hz for a die trimmed to 150 Hz); you need not trim it apart.
   * - vout
     - a buffer of at most 0.5 pF, probe included, and at least 10 GOhm
     - vout is an integrator node. Its 0.5 pF load is part of the 27 pF of C3, so the code
       must be trimmed with the load the product will have. A heavier load was not simulated
       (1 pF extra is 3.7 % of C3). The node's resistance is about 1/gm = 42 MOhm, and
       10 GOhm keeps the load at 0.4 % of gm.

Tones
-----

You need a 10 Hz reference tone (``TONE_REF_HZ``) and a 150 Hz tone (``TONE_HZ``). The bench
reads both from an ``.ac`` analysis (``ac lin 3 10 150``, using the two end points), which is
small-signal with no amplitude. For the tester, 10 mV peak for each tone is recommended, with
both tones summed on 0.45 V (20 mV peak together). OTAs A and B see about half of vin at 10 Hz,
and their transfer kink sits at 45 to 54 mV (*Design choices*, section The ratio m). The
specification's THD row drives 30 mV at 10 Hz and reads at most 0.047 %. At tt, the review run
read 0.026 % at 30 mV and 0.001 % at 3 mV (*Design review runs*). At 10 mV the output carries
5 mV at 10 Hz and 1.5 to 5 mV at 150 Hz over the codes, well above the 22 uVrms of output
noise. A 10 mV tone itself was not simulated.

Digitize vin and vout together and take each tone's gain vout/vin. Only the ratio of the two
gains enters the cutoff: a 1 % error in it moves fc by 0.65 % near 150 Hz. Sample coherently:
a 1 s window holds 10 whole periods of 10 Hz and 150 of 150 Hz. ``ibf.measure.tone_amplitudes``
reads both tones from one such window and refuses a window that is not whole periods of both.
The record must reach the end of the window.

Cutoff from the two tones
-------------------------

``ibf.measure.fc_from_tone`` solves the third-order Butterworth magnitude,
``|H(f)|^2 = H0^2 / (1 + (f/fc)^6)``, for fc. Take r = G(10 Hz) / G(150 Hz), the ratio of the
two gains. Then:

.. math::

   f_c = \left( \frac{f_t^6 - r^2 f_r^6}{r^2 - 1} \right)^{1/6},
   \qquad f_r = 10\ \mathrm{Hz},\quad f_t = 150\ \mathrm{Hz}

The formula is exact: it includes the droop at 10 Hz, and the DC gain H0 cancels out. At
fc = 150 Hz, r = 1.4142 (the 150 Hz tone is 3.01 dB below the 10 Hz tone). The function refuses
r ≤ 1 (no cutoff) and a ratio steeper than third order (a numerator ≤ 0).

Search order
------------

``ibf.trim.search(measure, 150.0)``, over codes 0 to 31:

1. Measure code 0, then code 31. If they read the same, the trim does not act (``TrimError``).
   If 150 Hz lies outside their two cutoffs, the die is out of range (``TrimOutOfRange``).
   The search does not clamp the code to 0 or 31.
2. Take the direction, rising or falling, from the two ends.
3. Bisect on measured cutoffs. The middle code becomes the low end if its cutoff is at or below
   150 Hz, otherwise the high end. Stop when the two ends are neighbours.
4. Measure the codes on either side of that pair and keep the code nearest 150 Hz of the four.
   A tie goes to the lower code. This catches a step that is not monotonic at a major carry.
   Each code is measured once, and no cutoff is computed from a nominal step.
5. The bench then measures the first code, code 0, again. If the two readings differ by more
   than ``REPEAT_TOLERANCE`` (1e-4, 0.01 %), the die changed during the search, and the trim
   fails.

Keep the die powered through the whole search and change only the bit levels, as the bench does
(``alter`` on the bit sources, never a reset). A search measures 7 or 8 codes (8 in every record
read), so with the repeat you make 8 or 9 tone measurements. Your test program can call the
search directly; ``set_code``, ``settle`` and ``record`` stand for the tester's own calls::

   from ibf import measure, trim

   def cutoff(code):
       set_code(code)                          # b4 (MSB) to b0
       settle(0.05)
       t, vin, vout = record(1.0)              # coherent, covers [t[0], t[0] + 1 s]
       gain = [o / i for o, i in zip(
           measure.tone_amplitudes(t, vout, [10.0, 150.0], t[0], t[0] + 1.0),
           measure.tone_amplitudes(t, vin, [10.0, 150.0], t[0], t[0] + 1.0))]
       return measure.fc_from_tone(10.0, gain[0], 150.0, gain[1])

   result = trim.search(cutoff, 150.0)         # then repeat code 0 against result.measured[0]

Timing and test time
--------------------

The worst start-up is 24.6 ms, at ss_cold: this is the time from the release of pd until the
output stays within 1 mV (*illbeatfilter*, section Results). It was simulated at code 16. Code
0, where the search starts, runs 26 % less current. Wait 50 ms, the specification's start-up
limit. A code change moves the bias too, and its transient was not simulated, so allow the same
50 ms after each change. Start the tones before you release pd, so that the wait covers them as
well.

======================================================  ============
step                                                    time
======================================================  ============
power-up: vdd, vcm, iref, code 0, tones on; release pd  50 ms
each measurement: settle after the code change          50 ms
each measurement: one 1 s record of both tones          1.0 s
measurements per die (7 or 8 codes, plus the repeat)    8 or 9
total per die                                           8.5 to 9.5 s
======================================================  ============

If you record the tones one after the other, each measurement gains about 0.12 s: a second
wait and 10 periods of 150 Hz. The die then takes about 10.6 s.

The repeat tolerance was set on simulated readings, which repeat exactly. The output noise
(22 uVrms at tt) is estimated to scatter a 1 s reading at code 0 by a few hundredths of a
percent. That is several times the tolerance. This estimate has not been run. Until the
tolerance is set from the tester's measured repeatability, expect this check to reject good
dice.

What to store and the failure cases
-----------------------------------

Store the following for each die:

- the code
- its measured cutoff
- the cutoffs at codes 0 and 31
- the repeat reading of code 0
- every (code, cutoff) pair that the search visited (``TrimResult.measured``)

The product drives the stored code on b4 to b0.

A die fails the trim in these cases, and no code is stored for it:

- out of range: 150 Hz lies outside the cutoffs at codes 0 and 31
- codes 0 and 31 read the same cutoff (check the bit pins and iref)
- a reading falls off more steeply than third order (check vout's load and the tones)
- code 0 does not repeat within the tolerance

A code whose 150 Hz tone is not below the 10 Hz tone is not a failure: at a fast corner code 31
puts the cutoff near 240 Hz, and the passband's peaking can lift the 150 Hz tone above the
reference. The search takes such a code as a cutoff above the tones' reach and goes on; it is
never the chosen code. Store it as "above reach". In the first 300-sample run at ff_hot this
stopped 7 dice before the search learned it.

Storing the target count T
--------------------------

The start-up search brings the die back to the cutoff you trimmed, at whatever temperature and
supply it later runs at. It measures the middle integrator as a relaxation oscillator against
the 32.768 kHz clock and compares the result with the die's own target count T. You read T once,
right after the tone trim, with the controller's test mode:

1. Keep the trimmed code on b4 to b0 and set auto to 0, so that the pin code drives the DAC.
2. Run the clock on clk and release rst_n, or raise cal if rst_n is already released.
3. Hold cal high. The controller waits 1024 clock cycles for the bias, drops one oscillator
   period and counts the next one. At tt the first count comes about 47 ms after the release.
4. Read count[13:0]. It holds 4·a·b/(a + b), rounded, in quarter clock cycles, where a and b are
   the two half periods. It is updated after every further measurement while cal stays high.
5. Drop cal. Store the count as T and drive it on t[13:0] in the product, with auto at 1.

``ibf.trim.store_target`` checks a count before you store it: a count of 0, or one outside 4 to
8190, means that the oscillator did not run at the trimmed code, and the die fails. The autotrim
bench does the same in simulation (``ibf.autotrim.test_mode_count``). At tt it read T = 313 at
code 15, where a·b/(a + b) is near 78 cycles (``make records-autotrim``, doc/records.rst: extracted
OTAs, every other block a schematic).

Each count is one measurement of two half periods, so it carries about ±0.35 % of counting
error. If your tester can wait, take the mean of several counts while cal stays high, and round
it. A stored T that is one count off moves the cutoff after every start-up search by about
0.3 %.

Figures of the sign-off run
---------------------------

The table below was read from the trim records of the sign-off run
(``signoff run signoff/illbeatfilter.toml``). That run used extracted OTAs and the schematics of
the DAC and the bias, and each search ran at 27 C. The code 16 column is the bench's fine
``.ac`` sweep. The other cutoffs are tone readings.

=======  ======  =========  =========  =========  ====  =========  =======================
corner   supply  code 0     code 31    code 16    code  fc         codes in order
=======  ======  =========  =========  =========  ====  =========  =======================
tt       1.2 V   112.68 Hz  195.71 Hz  152.13 Hz  15    149.82 Hz  0 31 15 23 19 17 16 14
ss_cold  1.1 V   100.51 Hz  169.22 Hz  135.99 Hz  23    150.36 Hz  0 31 15 23 19 21 22 24
ff_hot   1.3 V   127.70 Hz  243.04 Hz  171.51 Hz  8     150.70 Hz  0 31 15 7 11 9 8 6
=======  ======  =========  =========  =========  ====  =========  =======================

Over mismatch the chosen code spreads by a few codes about these: the 300-sample trim runs at
ss_cold and ff_hot give its histogram (*Long records*, section Trimmed code over mismatch).
