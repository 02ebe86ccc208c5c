# Start-up trim rail: a 10/1 header raises the rail in 3.4 us at ss_cold

Sized for its on resistance alone (22 kOhm at ss_cold, 2.2 mV at 100 nA), the standard-threshold
header of 10/1 raised vddl from 0 to 0.9 vdd in 3.4 us at ss_cold (railbench, rail_rise_us), 0.56 us
at tt. At ss, 0 C and 1.1 V the pfet_01v8 has so little overdrive that it sources only 1.8 uA into a
rail at vdd/2: the 5 pF rise at a constant slope of 0.3 V/us. The on resistance, measured at 3 mV,
hides it, since it scales with the overdrive while the saturated current scales with its square.

The fix is a header of 100/1 (17 uA into a rail at vdd/2 at ss_cold, 0.41 mA at ff_hot) with a
2/20 gate driver for its 0.84 pF gate. It leaks 7 pA off at ff_hot. Its turn-on takes about 6 pC
from vdd, in some 20 ns at ff_hot: the chip's vdd decoupling must hold that step.
