Noise band test cases

* Size two resistors of known thermal noise
* At 27 C, sqrt(4 k T R) is 12.872 nV/sqrt(Hz) for 10 kOhm and 6.436 for 2.5 kOhm: the ECG
* and EEG tables differ by 2, so that a swapped table shows.
vin in 0 dc 0 ac 1
recg in ecg 10k
reeg in eeg 2.5k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep each as benches/noise.sp sweeps its range
noise v(ecg) vin dec 50 0.474342 150 1
setplot noise1
wrdata noise_bands_ecg.txt onoise_spectrum
noise v(eeg) vin dec 50 0.158114 50 1
setplot noise3
wrdata noise_bands_eeg.txt onoise_spectrum
.endc

* Make the damaged copies
* Run this deck with ngspice -b in this folder, then cut the copies that the tests read:
*   head -c 2000 noise_bands_eeg.txt > noise_bands_eeg_cut.txt
*   head -n 100 noise_bands_eeg.txt > noise_bands_eeg_short.txt
* The cut copy ends inside a row; the short one ends on a whole row, below 50 Hz.
.end
