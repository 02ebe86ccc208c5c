# Rail-cells bench: a hard switch in the controller stand-in stalls the time step at ss_cold

The first stand-in for the controller chose its output with a conditional: vdd/2 while vddl was
below 0.9 vdd, 0 while lrst_n was low, the script otherwise, through the XSPICE slew model. At
ss_cold the hold run's 0.42 s rail cycle ended with "Timestep too small" at 183 ms, where vddl
crept slowly through 0.9 vdd and the conditional flipped between two time points 10 us apart.

The stand-in now blends its levels smoothly: vdd/2 + (lrst_n/vdd x vddl x script - vdd/2) / (1 +
exp(-(vddl - 0.9 vdd)/5 mV)), still through the 1 us slew limiter and 10 kOhm. The hold run at
ss_cold then passes its checks (railbench, `signoff sim` at ss_cold).
