startup_core -- the core's bias after a power-up, through the start-up calibration's search
* The whole circuit (cells/iris_upmix.spice) from 0 V supplies; run by benches/startup_core.py,
* which writes this deck twice into the run folder: once with an operating point at the corner's
* supplies (the settled values) and once with the power-up transient (the analysis line below).
*   vcc and vdd ramp together from 0 V in t_ramp (100 ns; `--at t_ramp=5u` for a slower ramp);
*   rst_n follows vdd through a kit buffer.
*   LO off: each LO pin terminated in 50 ohm through the generators' DC blocks.
*   IF off: each IF pad at 0 V from 50 ohm (the bias path that the fault runs through).
*   load_en low. The clock is held low: the logic waits in its reset state (codes 0, core muted).
*   With the LO off, the mute and the search's codes leave the core's common bias alone (lo_buf
*   is AC-coupled into the quad bases, the DACs steer a constant common-mode current), so the
*   window of the search is counted from bias_ok's rise as the logic counts it (iris/startup.py).
.include ../cells/iris_upmix.spice
.include lib/sources.sp

.param t_ramp=100n
vcc vcc 0 dc {vcc} pwl(0 0 {t_ramp} {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

xloi lo_ip lo_in gen_diff amp=0 f=24.125e9 phase=0
xloq lo_qp lo_qn gen_diff amp=0 f=24.125e9 phase=-90
rip if_ip 0 50
rin if_in 0 50
rqp if_qp 0 50
rqn if_qn 0 50

vclk clk_src 0 0
xbclk clk clk_src vdd 0 sg13g2_buf_2
xbrst rst_n vdd vdd 0 sg13g2_buf_1
vlow low 0 0
xdut vcc vdd 0 lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn rf_p rf_n clk rst_n
+ low low low low low low low low low low low low low low low
+ cal_done ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 iris_upmix

* the L-match load of the top bench
.param lval=350p cser=100f
xlp rf_p vcc 0 outp rf_load_side lval={lval} cser={cser}
xln rf_n vcc 0 outn rf_load_side lval={lval} cser={cser}

.control
@ANALYSIS@
.endc
.end
