# Trim levels: a level buffer oscillated with its clamp open

Each level buffer is a flipped voltage follower: the level device M1 senses the output, its drain
x drives the sink M2n through a follower Mf. Two nodes integrate, x and the output, and only a
conductance on x damps the loop. With the clamp open a buffer sees no more than its own few fF,
its natural frequency rises to MHz, and the first damping sink (a stack of four 0.42/20 devices
copying M2n, gates on the follower's output y) put 110 fF on y: the pole at y came within reach
of the loop. u_mid and u_lo, unloaded in the bench, swung by 10 to 20 mV at some 20 kHz, and the
simulator took nanosecond steps (9 ms of transient did not end in 15 minutes).

The fix has three parts: a 2 pF capacitor on each output (32 x 32 um MIM), which bounds the
natural frequency with the clamp open; the damping moved to a PMOS pair Ep from x to vss whose gate
sits on a replica line ve, so that no large gate hangs on y and Ep's current (about 0.25 nA) is set
by ratio; and the class-AB source kept to the u_hi buffer, the only one that needs it. All three
levels then settle within 2 ms of trim rising with nothing on u_mid and u_lo (a short deck, tt),
and the transient runs at its normal pace.
