# Bias: the EEG range and the input pair's gm/I

The plan made the EEG range with two master composites equal to the first, so It falls by exactly
3 at the same code, on the grounds that gm/I does not change in weak inversion.

In the kit's models it does. The input pair's gm/I read 23.0 /V at 0.51 nA a finger in ECG and
24.5 /V at 0.17 nA in EEG (tt, schematic), 7 % apart, and ota_ac read gm_ratio = 2.80 at tt, 2.77 at
ss_cold and 2.81 at ff_hot. The whole filter at code 16 gave 146.3 Hz in ECG and 52.0 Hz in EEG, so
a die trimmed to 150 Hz would sit near 53.3 Hz in EEG, outside 48 to 52 Hz.

MB and MC now carry 1.08 times MA's current at the same VSG: their strings are 11, 12 and 12
devices long where MA's are 12, 13 and 13 (same width, same model bin). A first try widened their
strings from 5 to 5.5 um, which gave only 4 % more current in this bin, since the threshold moves
with 1/W. With the stacks, the cutoff ratio at code 16 and 27 C reads 2.971 at tt, 2.976 at ss and
2.967 at ff, so the EEG cutoff of a die trimmed to 150 Hz sits near 50.5 Hz at every corner
(filter_ac in both ranges, schematic, `--at temp=27`).
