# Trim levels: the bias switch's channel on the loop node

The bias current Ib of each level buffer is switched at its drain, on the loop node x. As a
0.42/20 PMOS it is in triode while on, and half its channel, about 35 fF, sits on x. The output
impedance of u_hi into 60 kOhm and 27 pF peaked at 960 kOhm near 20 kHz (Q near 3) and V1 rang for
over 400 us after each toggle (AC and transient of the level buffer at tt).

The fix is a 0.42/4 switch: 5.6 fF on x and a drop of 3 mV at 10 nA. The same output impedance is
then flat within 7 % up to its roll-off. The other switches of the block stay long (0.42/8 to
0.42/20), since their nodes carry no loop.
