# Model bench: the OTA's DC transfer by ramp, not by dc sweep

The model bench first took the OTA's DC transfer (the tanh and its kink) with a `dc` sweep of
151 points. Run by hand, the sweep took 14 s; run through `signoff sim`, it had not ended after
8 minutes. signoff's start-up file sets `ngbehavior=hsa`, and under it every point of the sweep
fell back to dynamic gmin stepping, about 3 s a point (seen in the bench's log, and again in a hand
run with SPICE_USERINIT_DIR pointing at signoff's start-up file). `option itl2=400` did not help.

The bench now ramps the + input by ±150 mV over 3 s in a transient, the output held at vcm through
a noiseless 1 MOhm. The OTA's own poles lie near 4 kHz, so the ramp is quasi-static: on the 11
points both runs share, it reads the same current within 0.04 % of the largest. The transient takes
about 15 s under signoff's start-up file. The same start-up file makes each `op` after an `alter`
of the trim bits fall back to gmin stepping (about 3 s), so the bench reads the DAC at five codes
(0, 8, 16, 24, 31), not at all 32; the code record reads the model at every code.
