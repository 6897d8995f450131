* ==================================================================================================
* benches/startup_slow.sp -- Calibration waits for bias_ok, slow vcc ramp
* ==================================================================================================
* Circuit, ramps, clock and figures: the description of the benches, section 5. Needs make rtl.
* One analysis only: a d_cosim (Icarus) instance runs once per ngspice process.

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

* ---- clock: 300 cycles from the start, again from 5.2 us (a search started by a bias_ok risen in
* between would start at 5.26 us with vcc at most 1.50 V, fast_hot, under the row's 1.55 V) to the
* end at 7.6 us (bias_ok + 16 cycles by 7.4 us at slow_cold); running throughout it cost 11-21
* CPU-minutes a corner under load
vclk1  clk_a 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n 300)
vclk2  clk_src clk_a pulse(0 {vdd} 5.2u 50p 50p 1.95n 4n)
* ---- rails: vdd 0-1 us, vcc slowly 0.5-6.5 us ----------------------------------------------------
vccs   vccs 0 dc 0 pwl(0 0 0.5u 0 6.5u {vcc})
vdds   vdds 0 dc 0 pwl(0 0 1u {vdd})
xbs    vccs vdds 0 ls1 ls2 rs1 rs2 dts das1 das2 cs1 cs2 bias_ok_s bias
xls    vccs vdds 0 ls1 ls2 rs1 rs2 dts das1 das2 cs1 cs2 loads
xbclks clks clk_src vdds 0 sg13g2_buf_2
xbrsts rsts vdds vdds 0 sg13g2_buf_1
aadcs [clks rsts bias_ok_s 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [s_clk s_rst s_ok s_ci s_cq s_le s_li6 s_li5 s_li4 s_li3 s_li2 s_li1 s_li0 s_lq6 s_lq5 s_lq4 s_lq3 s_lq2 s_lq1 s_lq0] sadc
alogics [s_clk s_rst s_ok s_ci s_cq s_le s_li6 s_li5 s_li4 s_li3 s_li2 s_li1 s_li0 s_lq6 s_lq5 s_lq4 s_lq3 s_lq2 s_lq1 s_lq0]
+ [s_ci6 s_ci5 s_ci4 s_ci3 s_ci2 s_ci1 s_ci0 s_cq6 s_cq5 s_cq4 s_cq3 s_cq2 s_cq1 s_cq0 s_mute s_az s_stb s_done] slogic
adacs [s_az] [az_s] sdac
.model sadc adc_bridge in_low=0.6 in_high=0.6 rise_delay=30p fall_delay=30p
.model slogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iris_cal.vvp"]
.model sdac dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

.option method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.control
save v(vccs) v(az_s) v(bias_ok_s)
tran 1n 7.6u
meas tran vcc_at_az_s find v(vccs) when v(az_s)=vhalf rise=1
meas tran vcc_at_ok_s find v(vccs) when v(bias_ok_s)=vhalf rise=1
let vcc_at_cal_start_slow_v = vcc_at_az_s
let vcc_at_bias_ok_slow_v = vcc_at_ok_s
print vcc_at_cal_start_slow_v vcc_at_bias_ok_slow_v
.endc
.end
