# Trim DAC: logic leakage at ff_hot

With its logic devices at W/L = 0.42/2, the trim DAC drew 3.0 nA from vdd at ff_hot with no
current dumped, and 4.1 nA in power-down. An off pfet_01v8_lvt of 0.42/2 leaks 0.3 nA at ff, 70 C
and 1.3 V. That is more than the whole dump budget.

The fix is to draw every logic device at 0.42/20 (15 pA off at ff_hot). The static trim needs
no speed from them. The logic then draws 0.22 nA at ff_hot and 1.3 pA at tt (dac bench, logic_pa).

The figures here come from schematic runs of the bench named, through `signoff sim` at the corner named.
