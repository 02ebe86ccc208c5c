* trim_clamps off conductance, on resistance and pd priority of the clamps
.include ip/ibf_trim_clamps.spice

* solve the operating point by spice3 gmin stepping: with the project's options alone (source
* stepping) it fails at ss_cold
.option gminsteps=10
.param vcm=0.45

* supply, vcm, the levels (idle: at vss), the filter nodes from sources
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vuh u_hi 0 0
Vum u_mid 0 0
Vul u_lo 0 0
Vv1 v1 0 {vcm}
Vv2 v2 0 {vcm}
Vv3 v3 0 {vcm}
Vpd pd 0 0
Vtr trim 0 0
Vdh drive_hi 0 0
XCL v1 v2 v3 vcm u_hi u_mid u_lo pd trim drive_hi vdd 0 ibf_trim_clamps

.control
set num_threads=1

* make the vectors that outlive each operating point
setplot const
let vdd_level = 0
let vc = 0
let g = 0
let ileak = 0
let a1 = 0
let a2 = 0
let a3 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let ul = 0
let r_hi_kohm = 0
let r_lo_kohm = 0
let r_mid_kohm = 0
let r_pd_kohm = 0
let i_pd_uhi_pa = 0

* read the supply and vcm
op
let const.vdd_level = v(vdd)
let const.vc = v(vcm)
destroy
setplot const

* open (trim = 0, pd = 0): conductance and leakage of each node, levels at vss, then at vdd
foreach ulevel 0 1
  let ul = $ulevel*vdd_level
  alter Vuh dc = ul
  alter Vum dc = ul
  alter Vul dc = ul
  alter Vv1 dc = vc
  alter Vv2 dc = vc
  alter Vv3 dc = vc
  op
  let const.a1 = i(Vv1)
  let const.a2 = i(Vv2)
  let const.a3 = i(Vv3)
  destroy
  setplot const
  alter Vv1 dc = vc + 0.01
  alter Vv2 dc = vc + 0.01
  alter Vv3 dc = vc + 0.01
  op
  let const.b1 = i(Vv1)
  let const.b2 = i(Vv2)
  let const.b3 = i(Vv3)
  destroy
  setplot const
  foreach node 1 2 3
    if abs(b$node - a$node)/0.01 > g
      let g = abs(b$node - a$node)/0.01
    end
    if abs(a$node) > ileak
      let ileak = abs(a$node)
    end
  end
end
let g_off_ps = 1e12*g
let i_off_pa = 1e12*ileak

* trim = 1, pd = 0: each path with 10 mV across it
alter Vtr dc = vdd_level
alter Vuh dc = vc + 0.017
alter Vum dc = vc
alter Vul dc = vc - 0.017
alter Vdh dc = vdd_level
alter Vv1 dc = vc + 0.027
alter Vv3 dc = vc + 0.010
op
let const.r_hi_kohm = 1e-3*0.010/abs(i(Vv1))
let const.r_mid_kohm = 1e-3*0.010/abs(i(Vv3))
destroy
setplot const
alter Vdh dc = 0
alter Vv1 dc = vc - 0.007
op
let const.r_lo_kohm = 1e-3*0.010/abs(i(Vv1))
destroy
setplot const

* pd = 1 with trim = 1: V1 to V3 at vcm, the trim paths open
alter Vpd dc = vdd_level
alter Vdh dc = vdd_level
alter Vv1 dc = vc + 0.010
alter Vv2 dc = vc + 0.010
alter Vv3 dc = vc + 0.010
op
let const.r_pd_kohm = 1e-3*0.010/abs(i(Vv1))
let const.i_pd_uhi_pa = 1e12*abs(i(Vuh))
destroy
setplot const

echo "g_off_ps = $&g_off_ps"
echo "i_off_pa = $&i_off_pa"
echo "r_hi_kohm = $&r_hi_kohm"
echo "r_lo_kohm = $&r_lo_kohm"
echo "r_mid_kohm = $&r_mid_kohm"
echo "r_pd_kohm = $&r_pd_kohm"
echo "i_pd_uhi_pa = $&i_pd_uhi_pa"
.endc
.end
