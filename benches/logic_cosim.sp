* ==================================================================================================
* benches/logic_cosim.sp -- Calibration logic in ngspice through d_cosim
* ==================================================================================================
* Circuit, stimulus and figures: the description of the benches, section 16.
* Needs build/rtl/iris_cal.vvp (make rtl). d_cosim's vectors follow the module's port order.

vdd  vdd     0 {vdd}
vclk clk     0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)  ; 250 MHz
vrst rst_n   0 pwl(0 0 20n 0 20.05n {vdd})
vbok bias_ok 0 pwl(0 0 10n 0 10.05n {vdd})
vci  cmp_i   0 {vdd}                                ; residual positive: I code down to -64
vcq  cmp_q   0 0                                    ; Q code up to +63
vlo  lo      0 0

* ---- in: clk rst_n bias_ok cmp_i cmp_q load_en load_i[6:0] load_q[6:0] ---------------------------
aadc [clk rst_n bias_ok cmp_i cmp_q lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [dclk drst dbok dci dcq dle dli6 dli5 dli4 dli3 dli2 dli1 dli0 dlq6 dlq5 dlq4 dlq3 dlq2 dlq1 dlq0] adc_vdd
.model adc_vdd adc_bridge in_low=0.6 in_high=0.6 rise_delay=30p fall_delay=30p

adut [dclk drst dbok dci dcq dle dli6 dli5 dli4 dli3 dli2 dli1 dli0 dlq6 dlq5 dlq4 dlq3 dlq2 dlq1 dlq0]
+ [dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0 dmute daz dstb ddone] iris
.model iris d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iris_cal.vvp"]

* ---- out: code_i[6:0] code_q[6:0] mute az strobe cal_done ----------------------------------------
adac [dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0 dmute daz dstb ddone]
+ [aci6 aci5 aci4 aci3 aci2 aci1 aci0 acq6 acq5 acq4 acq3 acq2 acq1 acq0 amute aaz astb adone] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* the kit's buffers on vdd, each loaded with a wire estimate
.subckt bufw a x vdd
xb x a vdd 0 sg13g2_buf_1
xw x 0 cparasitic c=5f
.ends bufw
xbi6 aci6 ci6 vdd bufw
xbi5 aci5 ci5 vdd bufw
xbi4 aci4 ci4 vdd bufw
xbi3 aci3 ci3 vdd bufw
xbi2 aci2 ci2 vdd bufw
xbi1 aci1 ci1 vdd bufw
xbi0 aci0 ci0 vdd bufw
xbq6 acq6 cq6 vdd bufw
xbq5 acq5 cq5 vdd bufw
xbq4 acq4 cq4 vdd bufw
xbq3 acq3 cq3 vdd bufw
xbq2 acq2 cq2 vdd bufw
xbq1 acq1 cq1 vdd bufw
xbq0 acq0 cq0 vdd bufw
xbm amute mute vdd bufw
xba aaz az vdd bufw
xbs astb strobe vdd bufw
xbd adone cal_done vdd bufw

.control
save v(cal_done) v(mute) v(az) v(strobe) v(ci6) v(ci5) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(cq6) v(cq5) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0)
tran 10p 500n
meas tran tdone when v(cal_done)=0.6 rise=1
meas tran taz when v(az)=0.6 rise=1
meas tran tunmute when v(mute)=0.6 fall=1
let cal_cycles = floor((tdone - 20n)/4n + 0.5)
let th = 0.6
let code_i = -64*(v(ci6)[length(v(ci6))-1] gt th) + 32*(v(ci5)[length(v(ci5))-1] gt th) + 16*(v(ci4)[length(v(ci4))-1] gt th) + 8*(v(ci3)[length(v(ci3))-1] gt th) + 4*(v(ci2)[length(v(ci2))-1] gt th) + 2*(v(ci1)[length(v(ci1))-1] gt th) + (v(ci0)[length(v(ci0))-1] gt th)
let code_q = -64*(v(cq6)[length(v(cq6))-1] gt th) + 32*(v(cq5)[length(v(cq5))-1] gt th) + 16*(v(cq4)[length(v(cq4))-1] gt th) + 8*(v(cq3)[length(v(cq3))-1] gt th) + 4*(v(cq2)[length(v(cq2))-1] gt th) + 2*(v(cq1)[length(v(cq1))-1] gt th) + (v(cq0)[length(v(cq0))-1] gt th)
let az_cycle = floor((taz - 20n)/4n + 0.5)
let unmute_cycle = floor((tunmute - 20n)/4n + 0.5)
print cal_cycles code_i code_q az_cycle unmute_cycle
.endc
.end
