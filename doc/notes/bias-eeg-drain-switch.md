# Bias: the EEG legs' drain switches

The EEG range joins two master composites, MB and MC, to MA through switches. Their first drain
switches into vbp were NMOS (4/1), chosen because an open NMOS sits at VGS = -vbp and leaks
nothing into the master in ECG.

A closed one could not carry the leg's current. Its gate sat at vdd and its source at vbp, so its
VGS was the master's VSG less the body effect, about 0.3 V at tt: the switch ran in weak
inversion and dropped 0.29 V at 0.24 nA. The master composites then sat at VSD = 30 mV, out of
saturation, and needed more VSG than the tails for the same current. The EEG tail current came out
1.85 times lower than ECG's instead of 3 (biasop scratch bench, tt, schematic).

The switches are now PMOS (1/20), closed at VSG = vbp, with a drop under 1 mV even at ss_cold. In
ECG a PMOS pull-down (0.42/20, gate on eeg) holds MB's and MC's drains near |VTp|, so the open
switch sits at VSG = -(vdd - vbp) and leaks under 1 pA into vbp at ff_hot. MB's and MC's vdd legs
also open in ECG, so the pull-downs carry only the leakage of a 1/10 switch. Every leg has the same
three series switches, so the legs match in EEG. The tail current ratio then read 2.987 at tt.
