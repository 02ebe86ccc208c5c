# Trim DAC: the half unit

The fixed branch of the trim DAC needs 46.5 units. A half unit made of two unit self-cascodes in
series carries 0.54 of a unit at tt and ss_cold and 0.55 at ff_hot in the kit's BSIM4 models, not
0.5, and a half unit with an eight-device bottom stack and two top devices reaches 0.59 at ff_hot.
The model's subthreshold current does not compose in series the way a charge-sheet model does, so
no series arrangement gives an exact half.

The fix is to make the half the basic cell. Every unit is two half cells in parallel, and the fixed
branch is 93 half cells. Parallel copies at the same terminal voltages add exactly in any model,
so the half holds at every corner and only mismatch moves it.
