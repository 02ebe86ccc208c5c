# Trim comparator: a single-ended last stage tripped off balance

The first comparator ended in a PMOS-pair stage on a current mirror whose output drove a logic
gate. At balance that output sits at the mirror's VGS (0.27 V at tt), well below the gate's
threshold, so the comparator tripped only 86 uV past the crossing: on a 6 uV/us ramp the output
rose 21.4 us after the rising crossing and fell 7.4 us before the falling one (tt).

The fix compares currents at the end: M6 copies the mirror's half of the tail into o6 against a
source I6 that carries the same half from vbp, so o6 trips where the last pair balances, whatever
the gate's threshold. The preamplifier's stages also went from a gain of 3 to 5 (cross-coupled
loads at 0.8 of the diodes). delay_up_us = 4.2 and delay_dn_us = 5.6 at tt (trim_cmp bench).
