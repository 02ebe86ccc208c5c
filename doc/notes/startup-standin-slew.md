# Start-up bench: the stand-in's slew limiters on the whole filter

**Failure.** The start-up bench's release of pd after a completed search ran the rail bench's
controller stand-in in front of the whole filter. At tt it had simulated 17 us of the record after
2.5 CPU-minutes, and a first version had run for 12 minutes without ending.

**Cause.** Two faults. The stand-in drove nodes named as in the rail bench (l_code4 to l_fault),
while the filter's instance took its controller inputs on other names, so that those inputs floated:
the operating point failed ("singular matrix" at drive_hi and lte, gmin and source stepping failed)
and ngspice fell back to a transient operating point. With the names matched, the XSPICE slew
limiters that shape the stand-in's edges still cost about eight times the time points of the same
deck without them (17 us against 140 us of record in the same CPU time).

**Fix.** The start-up bench names the filter's controller inputs as the stand-in does, and takes
the stand-in without its slew limiters: its script already has 1 us edges, and its smooth blend in
vddl keeps the fix of the rail bench's ss_cold stall. The rail bench, on the always-on cells
alone, now takes the stand-in without limiters as well: at ss_cold its fault run finished in 2.5
CPU-minutes, where the same run with limiters had not finished after 9, and all five sequences
passed their checks at ss_cold and ff_hot (`signoff sim` of the rail bench at each).
