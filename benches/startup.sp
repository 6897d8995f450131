* ==================================================================================================
* benches/startup.sp -- Bias start-up in every rail order
* ==================================================================================================
* Circuit, rail orders and figures: the description of the benches, section 2.

.include lib/sources.sp

* ---- the consumers' diode loads of one bias block ------------------------------------------------
.subckt loads vcc vdd vss lo1 lo2 rp1 rp2 dt da1 da2 cm1 cm2
.subckt npnd a vss
xq a a e vss npn13G2 Nx=1
xr e vss vss rppd w=0.5u l=3.75u  ; lo_buf's reference degeneration
.ends npnd
x1  lo1 vss npnd                  ; ib_loi, ib_loq, ib_repi, ib_repq, ib_det: npn diodes (~1 V)
x2  lo2 vss npnd
x3  rp1 vss npnd
x4  rp2 vss npnd
x5  dt  vss npnd
xn1 cm1 cm1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ib_cmp*: NMOS diode (~0.5 V)
xn2 cm2 cm2 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 da1 da1 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; ib_dac*: PMOS diode to vdd
xp2 da2 da2 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends loads

* ---- A: vcc 0.5 us late --------------------------------------------------------------------------
vcca vcca 0 dc {vcc} pwl(0 0 0.5u 0 1.5u {vcc})
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
xba  vcca vdda 0 la1 la2 ra1 ra2 dta daa1 daa2 ca1 ca2 bias_ok bias
vmda dta dtam 0                                     ; ib_det ammeter
xla  vcca vdda 0 la1 la2 ra1 ra2 dtam daa1 daa2 ca1 ca2 loads
* ---- B: vdd first --------------------------------------------------------------------------------
vccb vccb 0 dc {vcc} pwl(0 0 1u 0 2u {vcc})
vddb vddb 0 dc {vdd} pwl(0 0 1u {vdd})
xbb  vccb vddb 0 lb1 lb2 rb1 rb2 dtb dab1 dab2 cb1 cb2 bias_ok_vddfirst bias
vmdb dtb dtbm 0                                     ; ib_det ammeter
xlb  vccb vddb 0 lb1 lb2 rb1 rb2 dtbm dab1 dab2 cb1 cb2 loads
* ---- C: vcc first --------------------------------------------------------------------------------
vccc vccc 0 dc {vcc} pwl(0 0 1u {vcc})
vddc vddc 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
xbc  vccc vddc 0 lc1 lc2 rc1 rc2 dtc dac1 dac2 cc1 cc2 bias_ok_vccfirst bias
vmdc dtc dtcm 0                                     ; ib_det ammeter
xlc  vccc vddc 0 lc1 lc2 rc1 rc2 dtcm dac1 dac2 cc1 cc2 loads
* ---- D: vcc at 0 V, vdd up -----------------------------------------------------------------------
vccd vccd 0 0
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})
xbd  vccd vddd 0 ld1 ld2 rd1 rd2 dtd dad1 dad2 cd1 cd2 okd bias
xld  vccd vddd 0 ld1 ld2 rd1 rd2 dtd dad1 dad2 cd1 cd2 loads
* ---- E: vdd at 0 V, vcc up -----------------------------------------------------------------------
vcce vcce 0 dc {vcc} pwl(0 0 1u {vcc})
vdde vdde 0 0
xbe  vcce vdde 0 le1 le2 re1 re2 dte dae1 dae2 ce1 ce2 oke bias
xle  vcce vdde 0 le1 le2 re1 re2 dte dae1 dae2 ce1 ce2 loads

.option method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.control
op
let iop_a = i(vmda)
let iop_b = i(vmdb)
let iop_c = i(vmdc)
set iopa = "$&iop_a"
set iopb = "$&iop_b"
set iopc = "$&iop_c"
tran 1n 4u 0 uic
meas tran ia_end avg i(vmda) from=3.8u to=4u
meas tran ib_end avg i(vmdb) from=3.8u to=4u
meas tran ic_end avg i(vmdc) from=3.8u to=4u
meas tran tok_a when v(bias_ok)=vhalf rise=1
meas tran tok_b when v(bias_ok_vddfirst)=vhalf rise=1
meas tran tok_c when v(bias_ok_vccfirst)=vhalf rise=1
meas tran vcc_at_ok_a find v(vcca) when v(bias_ok)=vhalf rise=1
meas tran okd_max max v(okd) from=1u to=4u
meas tran oke_max max v(oke) from=1u to=4u
meas tran icross_vcc0 avg i(vccd) from=3.8u to=4u
meas tran ivdd_vcc0 avg i(vddd) from=3.8u to=4u
meas tran icross_vdd0 avg i(vdde) from=3.8u to=4u
meas tran ivcc_vdd0 avg i(vcce) from=3.8u to=4u
let iref_ratio_vcclate = ia_end/$iopa
let iref_ratio_vddfirst = ib_end/$iopb
let iref_ratio_vccfirst = ic_end/$iopc
let iref_ratio = iref_ratio_vcclate
if abs(iref_ratio_vddfirst - 1) > abs(iref_ratio - 1)
  let iref_ratio = iref_ratio_vddfirst
end
if abs(iref_ratio_vccfirst - 1) > abs(iref_ratio - 1)
  let iref_ratio = iref_ratio_vccfirst
end
let t_bias_ok_ns = (tok_a - 1.5u)*1e9
let t_bias_ok_vddfirst_ns = (tok_b - 2u)*1e9
let t_bias_ok_vccfirst_ns = (tok_c - 2u)*1e9
let vcc_at_bias_ok_v = vcc_at_ok_a
let bias_ok_vcc0_v = okd_max
let bias_ok_vdd0_v = oke_max
let i_cross_vcc0_ua = abs(icross_vcc0)*1e6
let i_cross_vdd0_ua = abs(icross_vdd0)*1e6
let i_vdd_vcc0_ua = -ivdd_vcc0*1e6
let i_vcc_vdd0_ua = -ivcc_vdd0*1e6
print iref_ratio iref_ratio_vcclate iref_ratio_vddfirst iref_ratio_vccfirst t_bias_ok_ns t_bias_ok_vddfirst_ns t_bias_ok_vccfirst_ns vcc_at_bias_ok_v bias_ok_vcc0_v bias_ok_vdd0_v i_cross_vcc0_ua i_cross_vdd0_ua i_vdd_vcc0_ua i_vcc_vdd0_ua
.endc
.end
