# Trim: one die, one ngspice process

The first trim bench ran all 32 codes as alter, ac and wrdata steps of one batch deck. Every ac
re-solved the operating point with gmin stepping, about 2 s each with the first DAC, and the
bench took 200 s at tt. It also measured every code rather than the codes that the search asks
for.

The trim now drives one ngspice process in pipe mode. The search asks for a code, the bench
alters the five bit sources (never a reset, so the mismatch draw holds) and reads the two tones,
and the first code is measured again at the end: a different reading fails the run. Fine sweeps
run only at the trimmed code and at code 16. ngspice's `ac lin 2 f1 f2` returns one point, so the
tones come from `ac lin 3` and its two ends.

The figures here come from schematic runs of the bench named, through `signoff sim` at the corner named.
