# Model bench: the DC ramp beside the AC OTA

After the shunt-bias and EEG changes to ibf_bias and ibf_ota, the model bench at tt (schematic,
`signoff sim signoff/illbeatfilter.toml model --corner tt --schematic`) sat in its first deck,
characterise_27: after 21 CPU-minutes the 3.5 s DC ramp of that deck had not ended, and the run
was ended there. Its transient cut the step again and again (down to 5 us on a 5 ms grid) from 0.23 s
on, while the ramp had not yet started.

Runs of that deck's transient alone, under signoff's start-up file, isolated the cause:

| deck | transient to 3.5 s |
|---|---|
| as committed: the AC OTA (1e18 H loop, 1 F holds) beside the ramped OTA | not ended after 21 CPU-minutes (in the bench run) |
| the same with the AC OTA's loop at 1 H | not ended after 6.5 CPU-minutes |
| the same with an ammeter in the AC OTA's supply | 32 s, 763 points |
| the ramped OTA, the DAC and the bias alone | 15 s, 711 points |

The AC OTA, which has no part in the ramp, made the step control fail. That an ammeter in its
supply hides the fault shows how fragile it is.

The fix: the characterisation is now two decks. characterise_dc holds the ramped OTA, the DAC and
the bias, and runs the ramp, the noise in each range and the DAC codes. characterise holds the AC
OTA and the capacitor cells, and runs the AC sweeps in each range. At tt the two take 52 s and 72 s
of CPU. The single deck took 242 s even with the ammeter, because each operating point in ECG after
the DAC codes (one for each code, one for each AC sweep) took 7 to 31 s. The fitted values did not
change: vl, m and the EEG factors agree to the printed digits.
