Butterworth ladder test cases

* Size a doubly terminated third-order ladder
* Butterworth prototype g = 1, 2, 1 at 150 Hz; equal terminations give a DC gain of 0.5.
.param pi=3.141592653589793
.param fc=150 r=10k
.param c={1/(2*pi*fc*r)} l={2*r/(2*pi*fc)}

* Drive the ladder with two tones
* 30 mV at 10 Hz plus 3 mV at 300 Hz, the stimulus of the function test
vin in 0 dc 0 ac 1 sin(0 30m 10)
vtone tone 0 dc 0 sin(0 3m 300)
etone drive in tone 0 1
rs drive n1 {r}
c1 n1 0 {c}
l2 n1 n2 {l}
c3 n2 0 {c}
rl n2 0 {r}

* Distort a 10 Hz tone by a known polynomial
* 30 mV with k2 = 2/3 and k3 = 80/9 gives a 1 % second and a 0.2 % third harmonic. Powers
* are written as products: ngspice takes x^3 of a negative x as |x|^3, an even function.
vsine sine 0 dc 0 sin(0 30m 10)
bdistort distorted 0 v = v(sine) + (2/3)*v(sine)*v(sine) + (80/9)*v(sine)*v(sine)*v(sine)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the ladder response
ac dec 50 1 10k
wrdata ladder_ac.txt v(n2)

* Sweep the ladder output noise
noise v(n2) vin dec 10 0.1 1k
setplot noise1
wrdata ladder_noise.txt onoise_spectrum

* Record the two tones
* The trapezoidal rule warps 300 Hz by 0.3 % at a 100 us step, so the ladder's gain there
* reads 0.9 % below the analytic one.
tran 100u 150m 0 100u
wrdata ladder_tones.txt v(n2)

* Record the distorted tone
tran 1m 200m 0 1m
wrdata ladder_distortion.txt v(distorted)
.endc

* Make the damaged copies
* Run this deck with ngspice -b in this folder, then cut the copies that the tests read:
*   head -c 6000 ladder_ac.txt > ladder_ac_cut.txt
*   head -n 101 ladder_ac.txt > ladder_ac_short.txt
*   sed '40s/e-01 /Z-01 /' ladder_ac.txt > ladder_ac_garbled.txt
*   head -c 900 ladder_noise.txt > ladder_noise_cut.txt
*   head -n 33 ladder_noise.txt > ladder_noise_short.txt
*   head -c 30018 ladder_tones.txt > ladder_tones_cut.txt
*   awk 'NR==1 || $1<=0.12' ladder_tones.txt > ladder_tones_short.txt
*   head -c 5000 ladder_distortion.txt > ladder_distortion_cut.txt
*   awk 'NR==1 || $1<=0.15' ladder_distortion.txt > ladder_distortion_short.txt
* The cut copies end inside a row (the tones one inside its last number, which still
* parses); the short copies end on a whole row, before the span a measurement needs.
.end
