# Bias: the idle EEG legs and ngspice's operating point

The first CI run with the EEG range took 42 minutes against the 30-minute aim, twice as long as
before, with about as many devices. Each trim took a median 121 s and each ota_ac 43 s (against
about 60 s and 20 s before), because every ECG operating point was slow: the whole filter's took
8.0 s at tt in ECG and 2.1 s in EEG (filter_ac deck of that CI run, ngspice alone).

The cause was the idle legs. In ECG the vdd side of MB and MC was cut, so each composite, a stack
of 35 devices, carried only the picoamps that its open switch leaked. Plain Newton and dynamic gmin
stepping both failed on those nodes, and true gmin stepping found the point slowly. Closing the vdd
side in the same deck brought the ECG point to 1.5 s. Solver options were tried and refused:
gminsteps=0 brought it to 1.3 s at tt, but at ss_cold source stepping failed and ngspice fell back
to a transient operating point, on which filter_ac read a dead bias (offset -449 mV); more Newton
iterations (itl1 up to 2000) only took longer.

MB and MC now keep their vdd side in both ranges, and their drain switch into vbp is two PMOS in
series, with a PMOS pull-down on the middle node in ECG. An idle composite then sits on, in triode
at vdd, the first switch passes only its own leakage to vss, and the second sits at
VSG = -(vdd - vbp). The first switch's n-well is the composite's drain, so that it has no body bias
when closed; MA's drain switch has the same two devices. The ECG point takes 2.0 s at tt. The
operating points did not move: the output offset reads 0.104009 mV before and after, the tail
currents and the DAC's output agree to the printed digits at tt, ss_cold, ff_hot and the sf and fs
crossings in both ranges (biasop scratch bench), and trim, ota_ac, filter_ac, model and eeg print
the same figures at tt (and trim at ss_cold and ff_hot, eeg at ff_hot). With eight benches side by
side a trim now takes 42 to 68 s and ota_ac 27 s.
