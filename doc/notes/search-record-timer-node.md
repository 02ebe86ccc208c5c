# Search record: a timer node with no DC path

**Failure.** The autotrim bench's first search records at the three corners started with "singular
matrix: check node timer"; gmin and source stepping failed and ngspice fell back to a transient
operating point, which the benches refuse, so each record would have been thrown away after an
hour of simulation.

**Cause.** The bench's sequencer counts time on a node fed only by a behavioural current source
and a 1 nF capacitor, so the node has no path to ground at DC.

**Fix.** 1 TOhm from the timer node to ground gives it an operating point and loses 0.01 % of the
count. The operating point of the search deck then converges by gmin stepping at tt, and
tests/test_bench.py checks that the timer has a DC path.
