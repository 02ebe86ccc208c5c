# Trim controller: twice the gates of the plan's estimate in the first cut

The first controller gave each operation its own adder (the accumulation of D, 4a - T, a + b,
the forming of the dividend, the trial subtraction of a restoring division, T plus the quotient,
the sum of D(lo) and D(hi)) and reset every register. Yosys mapped it to 146 flip-flops and 1161
other cells on sky130_fd_sc_hd, 3.97 nW of Liberty leakage at tt_025C_1v80. The plan's stand-in
load assumes about 150 flip-flops and 500 gates. Enabled registers with an asynchronous reset
have no single cell in the library, so each took a dfrtp_1 and a multiplexer.

The controller now shares one 30-bit adder (accumulation, dividend, division, T plus the quotient,
the final comparison of |D|, one cycle more at the end of a search) and one 15-bit adder (4a - T
and a + b), divides without restoring (no multiplexer on the trial result), detects a closed bracket
as mid = lo instead of comparing hi with lo + 1, and leaves the datapath registers without reset,
since each loads before it is read: 146 flip-flops and a clock gate, 789 other cells, 3.16 nW at
tt_025C_1v80 (1.0 uW at tt_100C_1v80). That is still about 1.6 times the gates of the stand-in
load, which should be sized from these figures. The SystemVerilog bench gives the same figures on
the RTL and on the synthesised netlist, and the reset test finds no unknown output on either.
