# Bias: long stacks carry more than their W/L

The EEG ratio needs large master composites (sigma of the 3:1 ratio at most 0.7 %) at the tails'
W/L. The kit's continuous lvt models stop at L = 20 um, so a larger composite at the same W/L
needs longer stacks of 20 um devices than the tails' four.

The kit's models do not compose such stacks as one long device. Against a tail composite of four
devices, two strings of eight carried 1.02 to 1.05 times their share and three strings of twelve
1.01 to 1.06, by an amount that moves with VSG and corner (compo scratch bench, schematic). With
the master 4 to 5 % rich, It fell as much under 3 I(code): tt trimmed to code 18 instead of 15, ss
to code 26, and code 31 reached only 160 Hz at ss, half the slow side's trim margin.

The master's strings are now 12, 13 and 13 devices long. Against a tail composite at each
corner's operating point it carries 1.009 at tt, 1.002 at ff_hot and 1.018 at ss_cold, and the
untrimmed cutoffs at 27 C are back at 152 Hz (tt), 136 Hz (ss) and 172 Hz (ff), where the trim
range was centred. Parallel strings of four devices add exactly (3.999 for four strings), so every
tail and shunt composite keeps the four-device stack.
