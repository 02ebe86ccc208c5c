# Trim DAC: power-down operating point

In the first cut, power-down opened both steering switches of every branch while the unit gates
sat at vss. Each branch node then floated, held only by fA leakage. At ss_cold the pd operating
point, started from the headroom check's state, failed dynamic gmin stepping, true gmin stepping
and source stepping. ngspice then fell back to a transient op, and the bench printed -0.63 uA as
the power-down current.

The fix is to steer every branch to the dump diode in pd (off = not b or pd, and a pd-gated dump
switch on the fixed branch), so that no node floats. The bench now also runs the pd point straight
after the code sweep. Check each dac log for "Transient op" after a change.

The figures here come from schematic runs of the bench named, through `signoff sim` at the corner named.
