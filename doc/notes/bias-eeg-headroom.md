# Bias: headroom at ff_hot in EEG

In EEG every current falls by about 3.2, and every VGS by n UT ln 3.2, about 60 mV at 70 C in the
kit's models (more than the plan's 40 mV). With the tails' and master's W/L at 5/80 and the PMOS
output mirror at 1/40, filter_ac at ff_hot in EEG read the master at VSG 126 mV and the fold diode
(M11) at 127 mV, under 5 UT (148 mV at 70 C).

Every composite on vbp (tails, shunt source, master) now has bottoms of 2/20 (W/L 1/40), and M11
and M12 have three 0.75/20 bottoms (W/L 1/80, about the old gate area, so the fold pole hardly
moves). Narrowing W lifts VGS by less than n UT ln(W ratio) in these bins: halving the W of the
vbp composites gave +26 mV, and the fold's change +27 mV. At ff_hot in EEG the master now sits at 161 mV and the
fold diode at 156 mV; every other composite has more (filter_ac in both ranges, schematic).
