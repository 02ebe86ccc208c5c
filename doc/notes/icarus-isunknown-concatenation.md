# Logic bench: Icarus 13's $isunknown misreads a concatenation

The trim controller's bench checked every clock cycle that the filter never sees an undefined
level, with `$isunknown({dac, range, trim_en, drive_hi, done, fault})`. It reported a failure in
nearly every cycle while the values it printed were all 0 or 1. In Icarus 13,
`$isunknown({d, a, b})` with d = 16 and a, b defined returns 1, while `$isunknown(d)` returns 0.

The bench now tests the reduction xor of the concatenation against x, which is x exactly when a
bit is x or z. With trim_en taken past its isolation in a scratch copy of the always-on model, the
check reports x on trim_en and on the DAC's code while the logic's rail is down.
