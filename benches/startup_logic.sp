* ==================================================================================================
* benches/startup_logic.sp -- Calibration waits for bias_ok, vcc late
* ==================================================================================================
* Circuit, ramps and figures: the description of the benches, section 4. Needs make rtl.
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

* ---- rails: vdd 0-1 us, vcc 0.5 us late (0.5-1.5 us) ---------------------------------------------
vcca vcca 0 dc 0 pwl(0 0 0.5u 0 1.5u {vcc})
vdda vdda 0 dc 0 pwl(0 0 1u {vdd})
xba  vcca vdda 0 la1 la2 ra1 ra2 dta daa1 daa2 ca1 ca2 bias_ok bias
xla  vcca vdda 0 la1 la2 ra1 ra2 dta daa1 daa2 ca1 ca2 loads

* ---- logic: clock from the start, reset following vdd, comparators low, load_en low --------------
vclk  clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xbclk clka clk_src vdda 0 sg13g2_buf_2
xbrst rsta vdda vdda 0 sg13g2_buf_1
aadc [clka rsta bias_ok 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_clk d_rst d_ok d_ci d_cq d_le d_li6 d_li5 d_li4 d_li3 d_li2 d_li1 d_li0 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0] sadc
.model sadc adc_bridge in_low=0.6 in_high=0.6 rise_delay=30p fall_delay=30p
alogic [d_clk d_rst d_ok d_ci d_cq d_le d_li6 d_li5 d_li4 d_li3 d_li2 d_li1 d_li0 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0]
+ [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_mute d_az d_stb d_done] slogic
.model slogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iris_cal.vvp"]
adac [d_mute d_az d_done] [mute_a az_a done_a] sdac
.model sdac dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

.option method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.control
save v(vcca) v(bias_ok) v(az_a) v(done_a) v(mute_a)
tran 1n 3.2u
meas tran tok when v(bias_ok)=vhalf rise=1
meas tran t_az when v(az_a)=vhalf rise=1
meas tran t_done when v(done_a)=vhalf rise=1
meas tran vcc_at_az find v(vcca) when v(az_a)=vhalf rise=1
let cal_start_after_ok_ns = (t_az - tok)*1e9
let vcc_at_cal_start_v = vcc_at_az
let cal_done_after_ok_ns = (t_done - tok)*1e9
print cal_start_after_ok_ns vcc_at_cal_start_v cal_done_after_ok_ns
.endc
.end
