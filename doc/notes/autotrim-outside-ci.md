# The start-up search on transistors does not fit CI

**Failure.** The plan put the start-up search at the three corners into CI, at about 0.2 s of
simulated time a search. On the whole transistor filter with the controller in d_cosim, the test
mode at tt alone (80 ms of record) took 35,611 time points and 24 CPU-minutes, and a search
with its pd release took 64 to 75 CPU-minutes a corner (the record in doc/records.rst).

**Cause.** The filter with the start-up trim's cells holds some 2,100 kit devices, so a Newton
iteration costs 8.6 ms with KLU. The clock, analog with real edges, needs a time point every
13.7 us (73,000 a second of record). Each toggle of drive_hi takes 1,000 to 1,800 time points:
the long-L gates of the isolation and of the clamps switch over about a microsecond at the
options line's charge tolerance of 1e-18 C. The oscillator toggles twice a half period, all
through trim mode. In a deck of the filter alone, ideal levels and an ideal drive of the clamps
did not cut the count: 517 time points in the 20 us after a toggle, against 397 with the
transistor levels and the always-on cells' drive, so neither sets the cost. Loosening chgtol was not tried in a bench: the plan's options line
fixes it.

**Attempts.** (1) KLU in place of Sparse 1.3 cut a Newton iteration from 12.6 to 8.6 ms
(ngspice-klu.md). (2) The trim session's operating points by source stepping, 1.2 s in place of
3.5 s (ngspice-op-source-stepping.md). (3) One test-mode measurement in place of two (60 ms of
record in place of 80). With all three a corner still takes far longer than CI's 30 minutes.

**Fix.** The search runs at the three corners outside CI, in records/illbeatfilter_records.toml
(`make records-autotrim`), with its rows there; pending row autotrim-ci. CI runs the controller's
SystemVerilog bench and reset test, the always-on cells' bench, the levels', comparator's and
clamps' benches, and the locked start-up row after a search of the controller stand-in.
