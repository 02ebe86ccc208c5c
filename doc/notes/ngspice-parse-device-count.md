# Reading the whole filter costs more than its simulation

**Failure.** After the start-up trim's cells joined the filter, a filter_ac deck that used to run in
about 13 s took 45 to 55 s, and CI on a clean clone took 48 minutes (with three other simulations
on the machine) against 28 before.

**Cause.** The kit's transistors are subcircuits whose model cards depend on each instance's
geometry (rsh from w and nf, delvto from l and w), so ngspice makes some 40 binned model cards per
transistor and looks them up by name. That costs about 7.4e-6 s times the square of the device
count: 2.2 s for 500 copies of one nfet_01v8_lvt, 7.3 s for 1,000 and 29.7 s for 2,000 in a deck
with no analysis at all. The filter went from about 1,500 devices (DAC 917, bias 170, four OTAs)
to about 2,135 (always-on cells 442, levels 96, comparator 49, clamps 48): reading a filter_ac
deck took 18.6 CPU-seconds without the start-up trim's blocks and 43.6 with them, before its
operating point (2.7 s) and AC sweep.

**Fix.** Not found within this change. KLU (ngspice-klu.md) and source stepping in the trim session
(ngspice-op-source-stepping.md) cut the analyses, not the reading. The options are fewer devices
(the always-on cells hold 442, mostly 0.42/20 gates) or longer decks that measure more per
reading; pending row ci-time.
