Trim DAC bench

.include ip/ibf_trim_dac.spice
.include ip/ibf_bias.spice
.param iref0=0.7n

* feed vdd, reading the DAC's own pin apart
Vsupply vdd 0 {vdd}
Vdacsupply vdd vdd_dac 0

* source the PTAT reference, Iref0 * T / 300.15 K
Vrefread vdd iref_src 0
Bref iref_src iref I = iref0*(temper+273.15)/300.15

* drive the trim bits and pd through 1 kOhm
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0
Vpd pd_src 0 0
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Rpd pd_src pd 1k

Xdut iref b4 b3 b2 b1 b0 pd iout vdd_dac 0 ibf_trim_dac

* load the DAC with the ibf_bias master composite itself
* Vshift stays at 0 V except in the headroom check, where it moves iout.
Vread vdd master_src 0
XMA master master master_src vdd ibf_bias_master
Vshift master iout 0

.control
set num_threads=1

* make the vectors that outlive each operating point
setplot const
let vdd_level = 0
let iref = 0
let icode = vector(32)
let idac = vector(32)
let code = 0
let bits = vector(5)
let levels = vector(5)
let vgs_ref = 0
let vout_16 = 0
let pass = 0
let target = 0
let shift = 0
let ilow = 0
let ihigh = 0
let vlow = 0
let vhigh = 0
let vbranch = vector(6)
let vbranch_min = 0
let pd_dac = 0
let pd_iout = 0

* read the supply and the reference
op
let const.vdd_level = v(vdd)
let const.iref = i(vrefread)
destroy
setplot const

* sweep every code
while code < 32
  let bits[0] = code - 2*floor(code/2)
  let bits[1] = floor(code/2) - 2*floor(code/4)
  let bits[2] = floor(code/4) - 2*floor(code/8)
  let bits[3] = floor(code/8) - 2*floor(code/16)
  let bits[4] = floor(code/16)
  let levels = bits*vdd_level
  alter vb0 dc = levels[0]
  alter vb1 dc = levels[1]
  alter vb2 dc = levels[2]
  alter vb3 dc = levels[3]
  alter vb4 dc = levels[4]
  op
  let const.icode[const.code] = i(vread)
  let const.idac[const.code] = i(vdacsupply)
  if const.code eq 16
    let const.vgs_ref = v(iref)
    let const.vout_16 = v(iout)
  end
  destroy
  setplot const
  let code = code + 1
end

* power down from code 31
* pd_pa counts both the DAC's vdd pin and what it still sinks from iout.
alter vpd dc = const.vdd_level
op
let const.pd_dac = i(vdacsupply)
let const.pd_iout = i(vread)
destroy
setplot const
alter vpd dc = 0

* check iout headroom at code 31, from vdd - 0.6 V to vdd - 0.25 V
* Vshift is set from a first op at each level, since the master moves a little with it.
while pass < 2
  if pass eq 0
    let target = vdd_level - 0.6
  else
    let target = vdd_level - 0.25
  end
  alter vshift dc = shift
  op
  let const.shift = const.shift + v(iout) - const.target
  destroy
  setplot const
  alter vshift dc = shift
  op
  if const.pass eq 0
    let const.ilow = i(vread)
    let const.vlow = v(iout)
    let const.vbranch[0] = v(xdut.br0)
    let const.vbranch[1] = v(xdut.br1)
    let const.vbranch[2] = v(xdut.br2)
    let const.vbranch[3] = v(xdut.br3)
    let const.vbranch[4] = v(xdut.br4)
    let const.vbranch[5] = v(xdut.brf)
    let const.vbranch_min = vecmin(const.vbranch)
  else
    let const.ihigh = i(vread)
    let const.vhigh = v(iout)
  end
  destroy
  setplot const
  let pass = pass + 1
end

* work out and print the figures
let step = vector(31)
let k = 0
while k < 31
  let step[k] = const.icode[k + 1] - const.icode[k]
  let k = k + 1
end
let average = (const.icode[31] - const.icode[0])/31
let deviation = abs(step/average - 1)
let ratio_0 = const.icode[0]/const.iref
let ratio_15 = const.icode[15]/const.iref
let ratio_16 = const.icode[16]/const.iref
let ratio_31 = const.icode[31]/const.iref
let dnl_lsb = vecmax(deviation)
let step_min_lsb = vecmin(step)/average

* Take the dumped current at code 0 as I(31) - I(0): a branch carries the same current either way,
* and the supply pin also carries the logic's leakage, printed apart as supply_ratio_0.
let dump_ratio_0 = (const.icode[31] - const.icode[0])/const.iref
let supply_ratio_0 = const.idac[0]/const.iref

let logic_pa = const.idac[31]*1e12
let pd_pa = (const.pd_dac + const.pd_iout)*1e12
let pd_iout_pa = const.pd_iout*1e12
let span_pct = 100*(const.ihigh - const.ilow)/const.icode[31]
let iout_low_v = const.vdd_level - const.vlow
let iout_high_v = const.vdd_level - const.vhigh
let vds_branch_mv = 1000*const.vbranch_min
let vgs_ref_mv = 1000*const.vgs_ref
let iout_16_v = const.vdd_level - const.vout_16
let iref_pa = const.iref*1e12
print iref_pa ratio_0 ratio_15 ratio_16 ratio_31 dnl_lsb step_min_lsb dump_ratio_0
print supply_ratio_0 logic_pa pd_pa pd_iout_pa span_pct iout_low_v iout_high_v vds_branch_mv vgs_ref_mv iout_16_v
.endc

.end
