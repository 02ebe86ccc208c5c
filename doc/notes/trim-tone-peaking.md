# Trim: a tone lifted by peaking at code 31

The first 300-sample trim run at ff_hot (`signoff sim signoff/illbeatfilter.toml trim --corner
ff_hot --samples 300`, extracted OTAs) failed 7 samples (84, 96, 203, 217, 220, 245, 254) with
"tone amplitude 0.489168 is not below the reference 0.48596: no cutoff". Each failed at code 31,
which the search measures second. The 20 samples of the sign-off run never met it.

The cause: at ff_hot code 31 puts the cutoff near 240 Hz, so the 150 Hz tone lies inside the
passband, where the filter's peaking (up to about 0.12 dB) can lift it above the 10 Hz
reference. The two-tone formula then has no cutoff to give, and the measurement refused the
whole search, although the search only needs to know that this code lies far above 150 Hz.

The fix: `ibf.measure.fc_from_tone` raises its own error, ToneNotAttenuated, for a tone at or
above its reference; the trim bench takes it as a cutoff above the tones' reach (math.inf) and
says so in its log; `ibf.trim.search` accepts +inf for such a code (it still fails on nan, zero
or a negative value), so the range check and the bisection go on, and such a code is never the
nearest. fc_code31_tone_hz is then not printed. tests/test_trim.py covers the case. The ff_hot
run was made again with the fix (Long records, section Trimmed code over mismatch).
