# Start-up and function commands run past signoff's 30 minutes when ngspice reads decks slower

**Failure.** `.ci/run` on a clean clone of d3e3859 ended with SIGNOFF FAIL: the startup command at
tt and ss_cold and the function command at ss_cold had not finished after signoff's 30 minutes a
command. The other runs of both benches finished after 27 to 28 minutes, and the `spec` check
alone took 99 minutes, where the whole CI run of 9f38b5b took 39.

**Cause.** The machine was slower, not the benches longer: reading one whole-filter deck with no
analysis took 68 CPU-seconds, and the tt filter_ac deck 157 s alone, where the same decks took
43.6 and 45 to 55 s before (ngspice-parse-device-count.md). The startup command runs three
whole-filter transients in a row, and the function command a tone trim of some ten decks and
then the function transient, each beside seven other commands.

**Fix.** The startup and function benches get `minutes = 60` in the sign-off configuration, as the
rail bench has. No limit, bench or deck changes. `.ci/run` on a clean clone of 30ded4f then
ended SIGNOFF PASS in 77 minutes, `spec` taking 63; the CI time stays on pending row ci-time.
