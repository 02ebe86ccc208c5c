# Trim DAC: the half unit

The fixed branch of the trim DAC needs 46.5 units. Two unit self-cascodes in series carry 0.54 of
a unit at tt and ss_cold and 0.55 at ff_hot in the kit's BSIM4 models, not 0.5: the model's
subthreshold current does not compose in series the way a charge-sheet model does.

The first fix made the half the basic cell, with every unit two halves in parallel, which adds
exactly. It doubled the DAC to 2025 MOSFETs, and a whole-filter run then spent most of its time in
the DAC (110 s for the dac bench alone, trim 98 s at tt).

Two units in series were then tried as the half. The node between the two off units made the
power-down operating point fail at ss_cold (every stepping method, then a transient op).

The half unit is now the unit with a bottom stack of ten devices instead of five. It carries 0.51
of a unit, converges in power-down at every corner, and sits in the always-on fixed branch, so its
error lifts every code by about 0.01 unit and leaves the steps and the DNL alone. The DAC has 900
MOSFETs, and the dac bench takes 27 s at tt.

The figures here come from schematic runs of the bench named, through `signoff sim` at the corner named.
