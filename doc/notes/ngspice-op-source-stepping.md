# Operating points by source stepping

**Failure.** Every operating point of the whole filter failed its first Newton run and fell back to
ngspice's dynamic gmin stepping from 1e-3 S down to the 1e-15 S of the options line: about 0.5 s
of failed iterations and 3 s of stepping an operating point at tt. The trim session solves one
for every tone and sweep (about 11 a die), so the 63 trims of a sign-off run spent about
35 CPU-minutes there, and the start-up trim's records could not fit into CI beside them.

**Cause.** The stacked long-L devices of the DAC and the bias carry picoamps at their inner nodes;
from ngspice's initial guess the first Newton run does not converge at gmin = 1e-15 even with
1,000 iterations, and gmin stepping walks twelve decades.

**Fix.** The trim session adds `.option noopiter gminsteps=0`: no first run, no gmin stepping, straight to
source stepping, which reaches the operating point in about 1.2 s. The solution is the same: at
tt, ss_cold and ff_hot, and on mismatch samples 3 (ss_cold) and 7 (ff_hot), the tone amplitudes
of two codes and the bias and output voltages agree with those of gmin stepping to within 2e-6
relative. Where source stepping fails, ngspice falls back to a transient operating point, which
the benches refuse ("Transient op" in the log), so a failure cannot pass unseen.
