# Bias: the switches on vbp at sf 1.1 V 0 C

After the composites on vbp went to W/L 1/40, the first crossings run failed the eeg bench at sf
1.1 V 0 C: the supply current in ECG read only 1.9 times that in EEG (the bench refuses less than
2). The ECG tail current was a third low (0.41 nA a composite at code 14, biasop scratch bench).

The cause was the switch from vbp to the DAC's output (XSWD, PMOS 1/2, gate on pd). The lower W/L
put the master at VSG 557 mV there, so vbp sat at 0.54 V. The switch's n-well was vdd, 0.56 V
above its source, and the body effect left it at threshold with VSG = vbp: it passed 0.42 nA with
0.52 V across it, and the DAC's output fell to 27 mV, where the DAC no longer delivered I(code).
MA's drain switch (PMOS 1/20) dropped 96 mV for the same reason. EEG, where vbp is 40 mV higher,
was not hit.

XSWD is now 2/1 and the drain switches XSDA to XSDC sit in an n-well tied to vbp, so none of them
has body bias. At sf 1.1 V 0 C the DAC's output sits 1.4 mV under vbp, the tail carries 0.614 nA
in ECG and 0.195 nA in EEG (ratio 3.15), and the other corners read as before.
