# Start-up: the power-down operating point at ss_cold

The first start-up bench computed the operating point with pd high and released pd at 1 ms. At
ss_cold that operating point failed dynamic gmin stepping, true gmin stepping and source
stepping, and ngspice fell back to a transient op. In power-down the tails, the DAC units and the
bias master carry nothing, so their stack and mirror nodes are held only by femtoamp leakage,
and Newton's method does not close on them with gmin = 1e-15. The same operating point converges
with gmin = 1e-13, which the sign-off options do not allow.

The benches now reach power-down by a transient instead of an operating point. startup releases
pd after 10 ms in power-down entered from normal operation, and starts twice more from power-on
(every node at 0 V, V1 to V3 at 0 V or at vdd) with pd high for the first millisecond. function
starts from power-on in the same way. The benches reject any log that mentions a transient op.

The figures here come from schematic runs of the bench named, through `signoff sim` at the corner named.
