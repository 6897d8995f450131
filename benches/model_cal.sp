model_cal -- the complex-envelope model with the calibration logic: start-up leakage search
* models/iris_upmix.va (compiled to build/models/iris_upmix.osdi) with rtl/iris_cal.sv (compiled to
* build/rtl/iris_cal.vvp by `make rtl`) in d_cosim (Icarus), as in cells/iris_upmix.spice:
*   in : clk rst_n bias_ok cmp_i cmp_q load_en load_i[6:0] load_q[6:0]
*   out: code_i[6:0] code_q[6:0] mute az strobe cal_done
* The logic's code bits, mute and az drive the model through dac_bridges (40 ps edges, 0..vdd); the
* model's comparator inputs, each in series with a seeded noise source, are decided by adc_bridges
* with their threshold at zero (positive: residual positive, the code steps down), which the logic
* samples at the edge that ends each decision's strobe cycle.
* Stimulus: 250 MHz clock (50 ps edges, rising at 2 + 4k ns); bias_ok high throughout; rst_n released
* at 12 ns (mid-cycle, after 3 clock edges in reset); the IF at zero; load_en low. Run to 450 ns: the
* logic's sequence puts cal_done at the 96th clock edge after rst_n (16 + 8 + 8 + 8 x 8 cycles),
* at 394 ns.
* Comparator noise: trrandom, Gaussian, one new value per clock period (changing 2 ns away from the
* decision edges), sigma = vn_rf |h| at each comparator input; seeded by `.option seed`.
* Prints
*   cal_cycles  clock edges from rst_n's rise to cal_done's rise (the edge that sets it included)
*   code_i, code_q  the final codes (two's complement), read at the end of the run
*   leak_dbc    20 log10 of the final |A| (the leakage envelope: IF at zero, unmuted) over the wanted
*               sideband's envelope magnitude with both IF channels at if_ref (89.4 mV peak,
*               -20 dBm) in quadrature: (F1(if_ref) / 2) |g_i + j g_q|, F1 the fundamental of f
*   leak0_dbc   the same with the codes at zero (l0 alone), the leakage before trim
*   done_final  cal_done at the end of the run (1 when it stands)
* CPU: 2.1-3.2 s a run (ngspice on one thread with Icarus in d_cosim; iris/model.py's runs, model only).
* Load the model with pre_osdi (below); build it with
*   openvaf models/iris_upmix.va -o build/models/iris_upmix.osdi

* ---- parameters (iris/model.py writes this block from ModelParams; the values below only let the
* ---- deck run on its own: an untrimmed leakage of (+20, -12) LSB, no rotation)
.param g_i_re=1.0 g_i_im=0.0 g_q_re=0.0 g_q_im=-1.0 k3=-2.0 k5=0.0
.param l0_re=5.0e-3 l0_im=-3.0e-3 d_i_re=0.25e-3 d_i_im=0.0 d_q_re=0.0 d_q_im=0.25e-3
.param w_i0=1 w_i1=2 w_i2=4 w_i3=8 w_i4=16 w_i5=32 w_i6=-64
.param w_q0=1 w_q1=2 w_q2=4 w_q3=8 w_q4=16 w_q5=32 w_q6=-64
.param mute_re=0.01 mute_im=0.0
.param h_i_re=3.0 h_i_im=0.0 h_q_re=0.0 h_q_im=3.0 o_i=2e-3 o_q=-1e-3 tau_det=4e-9
.param c_i=0.0 c_q=0.0 vn_rf=0.0
.param if_ref=0.0894
.option seed=1
* ---- end of parameters

* logic rail (the bridges' levels and the model's thresholds) and the auto-zero store's tracking
* time constant (8 cycles of az hold 64 of them)
.param vdd=1.2 tau_az=0.5e-9
.param tclk=4n trst=12n
* comparator noise at each comparator input: vn_rf referred to rf+- times the detector's gain |h|
.param sig_i={vn_rf*sqrt(h_i_re*h_i_re + h_i_im*h_i_im)}
.param sig_q={vn_rf*sqrt(h_q_re*h_q_re + h_q_im*h_q_im)}
* the wanted sideband's envelope magnitude at if_ref per channel in quadrature
.param f1ref={if_ref*(1 + 0.75*k3*if_ref*if_ref + 0.625*k5*pwr(if_ref, 4))}
.param wanted={0.5*f1ref*sqrt(pwr(g_i_re - g_q_im, 2) + pwr(g_i_im + g_q_re, 2))}
.param leak0={sqrt(l0_re*l0_re + l0_im*l0_im)}
.csparam wanted={wanted} leak0={leak0} tclk={tclk}

vclk clk 0 pulse(0 {vdd} 2n 50p 50p {tclk/2 - 50p} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
vbok bias_ok 0 {vdd}
vlo lo 0 0
* IF at zero on both channels
vxi xi 0 0
vxq xq 0 0

* ---- logic inputs: vdd/2 thresholds for the logic levels, zero for the comparators -----------
aadc [clk rst_n bias_ok lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [d_clk d_rst_n d_bias_ok d_load_en d_li6 d_li5 d_li4 d_li3 d_li2 d_li1 d_li0 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p
acmp [cmp_in_i cmp_in_q] [d_cmp_i d_cmp_q] adc_cmp
.model adc_cmp adc_bridge in_low=0 in_high=0 rise_delay=30p fall_delay=30p

alogic [d_clk d_rst_n d_bias_ok d_cmp_i d_cmp_q d_load_en d_li6 d_li5 d_li4 d_li3 d_li2 d_li1 d_li0 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0]
+ [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_mute d_az d_strobe d_done] iris_logic
.model iris_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iris_cal.vvp"]

adac [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_mute d_az d_strobe d_done]
+ [ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 mute az strobe cal_done] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* ---- the model ------------------------------------------------------------------------------
nmodel xi 0 xq 0 ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6 mute az
+ a_re a_im det_i det_q cmp_i cmp_q iris_env
.model iris_env iris_upmix
+ g_i_re={g_i_re} g_i_im={g_i_im} g_q_re={g_q_re} g_q_im={g_q_im} k3={k3} k5={k5}
+ l0_re={l0_re} l0_im={l0_im} d_i_re={d_i_re} d_i_im={d_i_im} d_q_re={d_q_re} d_q_im={d_q_im}
+ w_i0={w_i0} w_i1={w_i1} w_i2={w_i2} w_i3={w_i3} w_i4={w_i4} w_i5={w_i5} w_i6={w_i6}
+ w_q0={w_q0} w_q1={w_q1} w_q2={w_q2} w_q3={w_q3} w_q4={w_q4} w_q5={w_q5} w_q6={w_q6}
+ mute_re={mute_re} mute_im={mute_im}
+ h_i_re={h_i_re} h_i_im={h_i_im} h_q_re={h_q_re} h_q_im={h_q_im} o_i={o_i} o_q={o_q} tau_det={tau_det}
+ c_i={c_i} c_q={c_q} tau_az={tau_az} vdd={vdd}

* comparator noise in series with each comparator input (Gaussian, one value per clock period)
vni cmp_in_i cmp_i dc 0 trrandom(2 {tclk} 0 {sig_i} 0)
vnq cmp_in_q cmp_q dc 0 trrandom(2 {tclk} 0 {sig_q} 0)

.control
pre_osdi $ROOT/build/models/iris_upmix.osdi
save v(a_re) v(a_im) v(det_i) v(det_q) v(cmp_in_i) v(cmp_in_q) v(mute) v(az) v(strobe) v(cal_done) v(rst_n)
+ v(ci6) v(ci5) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(cq6) v(cq5) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0)
tran 10p 450n 0 20p
meas tran t_rst when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let n = length(v(cal_done)) - 1
let th = 0.6
let cal_cycles = floor((t_done - t_rst)/tclk) + 1
let code_i = -64*(v(ci6)[n] gt th) + 32*(v(ci5)[n] gt th) + 16*(v(ci4)[n] gt th) + 8*(v(ci3)[n] gt th) + 4*(v(ci2)[n] gt th) + 2*(v(ci1)[n] gt th) + (v(ci0)[n] gt th)
let code_q = -64*(v(cq6)[n] gt th) + 32*(v(cq5)[n] gt th) + 16*(v(cq4)[n] gt th) + 8*(v(cq3)[n] gt th) + 4*(v(cq2)[n] gt th) + 2*(v(cq1)[n] gt th) + (v(cq0)[n] gt th)
let done_final = v(cal_done)[n] gt th
let leak_v = sqrt(v(a_re)[n]^2 + v(a_im)[n]^2)
let leak_dbc = 20*log10(leak_v/wanted)
let leak0_dbc = 20*log10(leak0/wanted)
print cal_cycles code_i code_q leak_dbc leak0_dbc done_final
.endc
.end
