# The controller's co-simulation and rejected time steps

**Failure.** The autotrim bench's test mode at ss_cold ended with three ngspice messages,
"Error: time reversal (0.000509808494->0.0005098076634) in Icarus Shim VPI!", when the
controller's rail rose after the release of rst_n, and the bench failed the run on them.

**Cause.** ngspice rejected a time step after d_cosim had already advanced Icarus to its end.
Icarus cannot step back, so the events it computed stand up to the rejected step early. Here the
step back was 0.8 ns, against a 30.5 us clock period and bridges with 100 ns edges.

**Fix.** The benches accept such a message when the step back is at most 30 ns (a thousandth of
the clock period) and print a note with the number of step-backs and the longest; a longer one, or
any other error line, still fails the run. The test of the rule is in tests/test_bench.py.
