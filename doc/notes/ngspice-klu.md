# Sparse solver of the whole filter

**Failure.** With the start-up trim's cells in the filter (the always-on cells alone are 442
devices of 0.42/20, the levels, comparator and clamps about 190 more), every whole-filter bench
slowed by about a third, and a sign-off run would no longer fit into CI's 30 minutes. A
transient of the filter with the cells (1.2 ms at tt, one toggle of drive_hi) took 12.6 ms a Newton
iteration.

**Cause.** The rbodymod networks of the kit's devices give the matrix some 7,000 unknowns.
ngspice's default sparse package (Sparse 1.3) spends a third of each iteration factoring them.

**Fix.** The options line of the configuration ends with `klu`, which makes ngspice 45 factor with
KLU. The same transient took 8.6 ms an iteration (2 min 51 s against 4 min 17 s, the same 3,184
time points). With `signoff sim` at tt and its 20 mismatch samples, ota_ac, filter_ac, noise, thd
and power read the same figures to four or more digits with either solver; the dac bench's DNL,
a difference of two ratios near 1, moved from 0.0014 to 0.0037 LSB.
