# Trim controller: the d_cosim wrapper's outputs at 0, not mid-rail, before the rail came up

The first wrapper drove its output vector with `assign dout = pgood ? {...} : 23'bx`. In a deck
whose vddl stayed at 0 for the first 20 us, every dac_bridge after it read 0 V there, not the
bridges' out_undef level of 0.6 V: trim_en, drive_hi and the code looked like a clean reset state
while the logic had no supply. When pgood fell later in the same run, the outputs did go to
0.6 V. A Verilog net starts at x, so the x at time 0 was no change, and d_cosim (Icarus, ngspice
45) passes only changes: the XSPICE nodes kept their initial 0.

The wrapper now drives the vector from a variable that starts at 0 and is set in an always_comb
block, so the x at time 0 is a change that reaches ngspice. A deck with vddl low for 20 us then
read 0.6 V on trim_en, drive_hi and code4 at 10 us, the reset levels once pgood rose and before
rst_n, and trim_en at 1.2 V with code 31 after rst_n (build/h1/cosim/pgood.sp, ngspice 45).
