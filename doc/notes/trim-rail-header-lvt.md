# Start-up trim rail: an lvt header leaks nanoamps at ff_hot

The plan's header is a long PMOS that cuts the logic's rail vddl outside a search. It must carry
about 100 nA with a few mV of drop, so it needs an on resistance near 20 to 30 kOhm at ss_cold
(W/L of 4 to 10 at L = 1 um). As a pfet_01v8_lvt of 4/1 it leaks 3.3 nA off at ff_hot (1.3 V,
70 C; 29 pA at tt), and 8 nA at 10/1: more than the filter's whole power-down figure, and no
length that keeps the on resistance brings it into the pA range.

The fix is the kit's standard-threshold pfet_01v8: its threshold sits about 0.25 V higher, so a
4/1 device leaks 0.3 pA at ff_hot and still has 18 kOhm on at tt and 56 kOhm at ss_cold. The
header is the only standard-threshold device of ibf_trim_rail; every logic device stays
pfet_01v8_lvt or nfet_01v8_lvt at 0.42/20. Its size, 100/1, comes from the rail's rise at ss_cold
(see the note on the header at ss_cold); as 100/1 it leaks 7 pA off at ff_hot, where an lvt device
of that size leaks 50 nA.

The figures come from an operating point of single devices at each corner's models (characterisation
deck, off at VGS = 0 and VDS = vdd; on at VSD = 3 mV with the gate at 0 V).
