# Trim levels: narrow-width shift of the level devices

The first level buffers set u_hi, u_mid and u_lo with level devices of one length and widths in
the ratio 1.93 (15.4, 8 and 4.15 um at L = 4 um): a source follower in weak inversion with its body
at vss moves by UT ln(W ratio), 17.0 mV at 27 C. At tt the levels read Vh = 17.3 mV but
Vl = 20.3 mV: the 4.15 um device sits about 8 mV higher in threshold than the 8 um one (the kit's
narrow-width term), and that shift is no part of UT, so it neither tracks temperature nor matches
Vh.

The fix is one level-device unit, 4/4, taken 4, 2 and 1 times, so that every level device has the
same width and the same narrow-width term. The unit counts give UT ln 2 = 17.9 mV; slightly
unequal bias currents in the high and low buffers (Ib sources of 9.76, 9.0 and 8.26 um) take it to
about 17 mV, and a current ratio is PTAT as well. After the fix Vh and Vl agree within 0.2 mV at
tt (trim_levels bench).

The figures here come from runs of the bench named at the corner named, on schematics.
