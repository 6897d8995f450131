* ==================================================================================================
* benches/bias_ok_slow.sp -- bias_ok on a slow vcc ramp, bias alone
* ==================================================================================================
* Circuit, ramps and figure: the description of the benches, section 3.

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

* ---- vdd 0-1 us; vcc slowly, 0.5-6.5 us: only bias's vcc sense holds bias_ok low -----------------
vccs vccs 0 dc 0 pwl(0 0 0.5u 0 6.5u {vcc})
vdds vdds 0 dc 0 pwl(0 0 1u {vdd})
xbs  vccs vdds 0 ls1 ls2 rs1 rs2 dts das1 das2 cs1 cs2 bias_ok_s bias
xls  vccs vdds 0 ls1 ls2 rs1 rs2 dts das1 das2 cs1 cs2 loads

.option method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.control
save v(vccs) v(bias_ok_s)
tran 1n 7.6u
meas tran vcc_at_ok_s find v(vccs) when v(bias_ok_s)=vhalf rise=1
let vcc_at_bias_ok_slow_v = vcc_at_ok_s
print vcc_at_bias_ok_slow_v
.endc
.end
