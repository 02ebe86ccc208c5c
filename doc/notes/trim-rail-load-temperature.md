# Start-up trim rail: the kit's models do not follow the Liberty's leakage over temperature

The stand-in load on vddl (benches/ibf_logic_load.spice) should leak what about 150 dfrtp_1 and
500 small gates leak in the Liberty: 1.56 nA at tt_025C_1v80 and 482 nA at tt_100C_1v80, a rise of
310 times. The kit's SPICE models of the same devices rise far less: an off pfet_01v8 of 1/0.15 by
41 times from 25 to 100 C, nfet_01v8 by 50 to 90 times, and only a few odd geometries near
L = 0.2 reach 250 to 300, at tens of fA a device. No set of devices of sensible size matches both
Liberty temperatures.

The load is therefore sized at 25 C (1.52 nA at 1.8 V, 0.97 of the Liberty) and leaks 62.8 nA at
100 C (0.13 of it); at 1.2 V and 27 C it leaks 0.42 nA (the logic_load deck at tt). The railbench
adds the logic's average current during a search, 100 nA, as a current sink on vddl while lrst_n
is high, so the header's drop is tried at the current the hot logic draws. The slow leakage at
0 C holds vddl up for 0.43 s after a search at ss_cold, which the bench's rail cycle waits out.
