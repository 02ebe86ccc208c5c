* logic_load stand-in logic load against the Liberty leakage

.include benches/ibf_logic_load.spice

* Liberty leakage of 150 dfrtp_1 and 500 nand2_1 at 1.8 V, nA
* tt_025C_1v80: 150 x 0.0117 + 500 x 0.0021 nW; tt_100C_1v80: 150 x 3.69 + 500 x 0.63 nW
.param lib25=1.5583 lib100=482.5

* feed the load alone
Vrail vddl 0 dc 1.8 ac 1
XLOAD vddl 0 ibf_logic_load

.control
set num_threads=1

* read the leakage at the two Liberty temperatures at 1.8 V
option temp=25
op
let load_25c_na = -1e9*i(vrail)
let ratio_25c = load_25c_na/1.5583
echo "load_25c_na = $&load_25c_na"
echo "ratio_25c = $&ratio_25c"
option temp=100
op
let load_100c_na = -1e9*i(vrail)
let ratio_100c = load_100c_na/482.5
echo "load_100c_na = $&load_100c_na"
echo "ratio_100c = $&ratio_100c"

* report it at 1.2 V and 27 C
option temp=27
alter vrail dc=1.2
op
let load_1v2_na = -1e9*i(vrail)
echo "load_1v2_na = $&load_1v2_na"

* read the rail capacitance from the admittance at 1 kHz
ac lin 1 1k 1k
let load_pf = 1e12*imag(-i(vrail))/(2*pi*1k)
echo "load_pf = $&load_pf"
.endc

.end
