# Logic bench: the behavioural oscillator crossed u_lo at once

In the first run of the trim controller's bench every search ended with fault and every count
was near 12. The oscillator model planned the falling crossing of u_lo as (V2 - V1) / slope with
a negative slope, so the wait came out negative, was clipped to zero, and V2 landed on u_lo as soon
as drive_hi fell: each down half lasted the few cycles of the loop's delay.

The wait is now (V2 - V1) / -slope. The nominal die then counts 300 at code 16 (2 x 145 cycles of
half period and the loop's delay), as a hand count gives.
