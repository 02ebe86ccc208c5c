# Noise: the sweep did not reach 150 Hz

`.noise ... dec 50 0.5 150` ends at 144 Hz, the last point of the decade grid below the stop
frequency, and the integration refused the record as short. The sweep now starts at
150 Hz / 10^2.5 = 0.474 Hz, so that 150 Hz is a grid point, and the integration takes 0.5 to
150 Hz from it.
