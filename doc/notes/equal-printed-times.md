# Equal printed times in transient tables

**Failure.** With the start-up trim's cells in the filter, the eeg bench failed at every corner it
reached with "scale time not strictly increasing" (eeg_toggle.txt, near 250 ms), and the autotrim
bench's test mode failed the same way at the rail's power-up.

**Cause.** Around a switching edge of the long-L cells, and at XSPICE events, ngspice takes steps
below 1e-11 s; wrdata prints time with ten digits, so two rows can show the same time.

**Fix.** The table reader drops a row whose printed time equals the next row's, on request, for
the transient tables of the filter's benches; a time that falls still fails.
