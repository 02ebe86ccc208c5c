# Power bench: the power-down operating point with the extracted OTA

With four extracted OTAs the power bench hung in its second transient, which started from a
power-down operating point: ngspice's gmin stepping failed, and the fallbacks ran past the bench's
time limit (seen in a whole sign-off run at tt; the first transient had read 26.58 nW).

The cause is the same as in the start-up bench: in power-down the OTAs' inner nodes are held only
by leakage, and the extracted wiring capacitors to floating pieces make the operating point harder
still. The bench now reaches power-down by transient: one 60 ms run with pd asserted at 30 ms
through a 1 us edge, supply power averaged from 10 to 30 ms and the power-down current from 45 to
60 ms. It reads 26.58 nW and 13 pA at tt (`signoff sim`, extracted OTA) in 40 s.
