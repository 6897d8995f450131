* ==================================================================================================
* cells/iris_upmix.spice -- Top level: I/Q up-mixer with leakage calibration
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 9.

.include iris_upmix_leaves.spice

.subckt iris_upmix vcc vdd vss lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn rf_p rf_n clk rst_n
+ load_en load_i6 load_i5 load_i4 load_i3 load_i2 load_i1 load_i0 load_q6 load_q5 load_q4 load_q3 load_q2 load_q1 load_q0 cal_done code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0

* ---- bias: reference currents and bias_ok ----------------------------------------------------
xbias vcc vdd vss ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias

* ---- LO path: buffers to the quads, replicas to the detector ----------------------------------
xlobi vcc vss lo_ip lo_in bi_p bi_n lo_en ib_loi lo_buf
xlobq vcc vss lo_qp lo_qn bq_p bq_n lo_en ib_loq lo_buf
xrepi vcc vss lo_ip lo_in ri_p ri_n ib_repi lo_rep
xrepq vcc vss lo_qp lo_qn rq_p rq_n ib_repq lo_rep
* LO routes lo_buf -> quad bases, about 100 um of top metal each: 10 fF; to the detector gates
* through lo_rep, shorter (about 80 um): 8 fF
xw_bi_p bi_p vss cparasitic c=10f
xw_bi_n bi_n vss cparasitic c=10f
xw_bq_p bq_p vss cparasitic c=10f
xw_bq_n bq_n vss cparasitic c=10f
xw_ri_p ri_p vss cparasitic c=8f
xw_ri_n ri_n vss cparasitic c=8f
xw_rq_p rq_p vss cparasitic c=8f
xw_rq_n rq_n vss cparasitic c=8f

* ---- IF networks and the mixer core ----------------------------------------------------------
xifi  vcc vss if_ip if_in gip gin aip ain if_net
xifq  vcc vss if_qp if_qn gqp gqn aqp aqn if_net
xcore vcc vss gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rf_p rf_n core
* gate routes if_net -> transconductors, about 50 um: 5 fF; collectors rf+- to the pads and the
* detector tap, about 100 um: 10 fF
xw_gip  gip  vss cparasitic c=5f
xw_gin  gin  vss cparasitic c=5f
xw_gqp  gqp  vss cparasitic c=5f
xw_gqn  gqn  vss cparasitic c=5f
xw_rf_p rf_p vss cparasitic c=10f
xw_rf_n rf_n vss cparasitic c=10f

* ---- trim DACs into the emitter nodes --------------------------------------------------------
xdaci vcc vdd vss bci0 bci1 bci2 bci3 bci4 bci5 bci6 eip ein ib_daci trim_dac
xdacq vcc vdd vss bcq0 bcq1 bcq2 bcq3 bcq4 bcq5 bcq6 eqp eqn ib_dacq trim_dac
* DAC outputs -> emitter nodes, about 50 um: 5 fF (the core carries its own 10 fF inside)
xw_eip eip vss cparasitic c=5f
xw_ein ein vss cparasitic c=5f
xw_eqp eqp vss cparasitic c=5f
xw_eqn eqn vss cparasitic c=5f

* ---- leakage detector and comparators --------------------------------------------------------
xdet  vcc vdd vss rf_p rf_n ri_p ri_n rq_p rq_n di_p di_n dq_p dq_n ib_det det_en detector
* the detector's tap is biased only while the calibration runs: det_en falls with cal_done or in
* test mode (load_en), so in operation the tap pair is no nonlinear load on rf+-. A kit nor2_1 into
* the tail switch's ~0.1 pF (gate and 20 um of wire): static but for the reset, which leaves the
* tap 16 clock periods to settle before the comparators' auto-zero
xnden det_en a_done load_en vdd vss sg13g2_nor2_1
xw_det_en det_en vss cparasitic c=2f
* comparator inputs crossed: a positive code drives its own detector output negative
* (Re{conj(h) d} = -1.32 mV per LSB at tt, the model bench's block run), and iris_cal steps a
* code down when its comparator is high
xcmpi vdd vss di_n di_p strobe az ci_p ci_n ib_cmpi comparator
xcmpq vdd vss dq_n dq_p strobe az cq_p cq_n ib_cmpq comparator
* detector outputs -> comparators, about 50 um: 5 fF; az and strobe fan out to both
* comparators, about 100 um: 10 fF
xw_di_p   di_p   vss cparasitic c=5f
xw_di_n   di_n   vss cparasitic c=5f
xw_dq_p   dq_p   vss cparasitic c=5f
xw_dq_n   dq_n   vss cparasitic c=5f
xw_strobe strobe vss cparasitic c=10f
xw_az     az     vss cparasitic c=10f

* ---- calibration logic (rtl/iris_cal.sv) in d_cosim ------------------------------------------
* One input vector and one output vector, in the module's port order (MSB first):
*   in : clk rst_n bias_ok cmp_i cmp_q load_en load_i[6:0] load_q[6:0]
*   out: code_i[6:0] code_q[6:0] mute az strobe cal_done
aadc [clk rst_n bias_ok ci_p cq_p load_en load_i6 load_i5 load_i4 load_i3 load_i2 load_i1 load_i0 load_q6 load_q5 load_q4 load_q3 load_q2 load_q1 load_q0]
+ [d_clk d_rst_n d_bias_ok d_ci_p d_cq_p d_load_en d_load_i6 d_load_i5 d_load_i4 d_load_i3 d_load_i2 d_load_i1 d_load_i0 d_load_q6 d_load_q5 d_load_q4 d_load_q3 d_load_q2 d_load_q1 d_load_q0] iris_adc
* thresholds at vdd/2 of the 1.2 V rail; 30 ps decision delay
.model iris_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=30p fall_delay=30p
alogic [d_clk d_rst_n d_bias_ok d_ci_p d_cq_p d_load_en d_load_i6 d_load_i5 d_load_i4 d_load_i3 d_load_i2 d_load_i1 d_load_i0 d_load_q6 d_load_q5 d_load_q4 d_load_q3 d_load_q2 d_load_q1 d_load_q0]
+ [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_mute d_az d_strobe d_done] iris_logic
.model iris_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iris_cal.vvp"]
adac [d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq6 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_mute d_az d_strobe d_done]
+ [a_ci6 a_ci5 a_ci4 a_ci3 a_ci2 a_ci1 a_ci0 a_cq6 a_cq5 a_cq4 a_cq3 a_cq2 a_cq1 a_cq0 a_mute a_az a_strobe a_done] iris_dac
.model iris_dac dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
* the kit's cells on vdd drive every logic output; each net carries a wire estimate
xbci0  bci0    a_ci0 vdd vss sg13g2_buf_1
xbcq0  bcq0    a_cq0 vdd vss sg13g2_buf_1
xoci0  code_i0 a_ci0 vdd vss sg13g2_buf_1
xocq0  code_q0 a_cq0 vdd vss sg13g2_buf_1
xbci1  bci1    a_ci1 vdd vss sg13g2_buf_1
xbcq1  bcq1    a_cq1 vdd vss sg13g2_buf_1
xoci1  code_i1 a_ci1 vdd vss sg13g2_buf_1
xocq1  code_q1 a_cq1 vdd vss sg13g2_buf_1
xbci2  bci2    a_ci2 vdd vss sg13g2_buf_1
xbcq2  bcq2    a_cq2 vdd vss sg13g2_buf_1
xoci2  code_i2 a_ci2 vdd vss sg13g2_buf_1
xocq2  code_q2 a_cq2 vdd vss sg13g2_buf_1
xbci3  bci3    a_ci3 vdd vss sg13g2_buf_1
xbcq3  bcq3    a_cq3 vdd vss sg13g2_buf_1
xoci3  code_i3 a_ci3 vdd vss sg13g2_buf_1
xocq3  code_q3 a_cq3 vdd vss sg13g2_buf_1
xbci4  bci4    a_ci4 vdd vss sg13g2_buf_1
xbcq4  bcq4    a_cq4 vdd vss sg13g2_buf_1
xoci4  code_i4 a_ci4 vdd vss sg13g2_buf_1
xocq4  code_q4 a_cq4 vdd vss sg13g2_buf_1
xbci5  bci5    a_ci5 vdd vss sg13g2_buf_1
xbcq5  bcq5    a_cq5 vdd vss sg13g2_buf_1
xoci5  code_i5 a_ci5 vdd vss sg13g2_buf_1
xocq5  code_q5 a_cq5 vdd vss sg13g2_buf_1
xbci6  bci6    a_ci6 vdd vss sg13g2_buf_1
xbcq6  bcq6    a_cq6 vdd vss sg13g2_buf_1
xoci6  code_i6 a_ci6 vdd vss sg13g2_buf_1
xocq6  code_q6 a_cq6 vdd vss sg13g2_buf_1
* mute driver: lo_en (high = on) gates both lo_bufs' 160 um tail switches, ~0.9 pF with the wire
* (estimate).
* inv_16 (17.9 um PMOS, 11.8 um NMOS) swings it 10-90% in 0.25 ns at slow_cold, and the LO is
* back within 1% 0.42 ns after en rises (design review R5, mute bench); buf_4 tapers the logic's
* output to the inv_16's ~40 fF input (fanout ~4). An inv_1 took 1.1-1.6 ns, and the LO had not
* settled within R5's record.
xbufm  mute_d a_mute vdd vss sg13g2_buf_4
xinvm  lo_en mute_d vdd vss sg13g2_inv_16
xbaz   az     a_az     vdd vss sg13g2_buf_2
xbstb  strobe a_strobe vdd vss sg13g2_buf_2
xbdone cal_done a_done vdd vss sg13g2_buf_1
* mute to both lo_bufs, about 100 um: 10 fF; code bits to the DACs, about 50 um: 5 fF each
xw_lo_en lo_en vss cparasitic c=10f
xw_bci0  bci0  vss cparasitic c=5f
xw_bcq0  bcq0  vss cparasitic c=5f
xw_bci1  bci1  vss cparasitic c=5f
xw_bcq1  bcq1  vss cparasitic c=5f
xw_bci2  bci2  vss cparasitic c=5f
xw_bcq2  bcq2  vss cparasitic c=5f
xw_bci3  bci3  vss cparasitic c=5f
xw_bcq3  bcq3  vss cparasitic c=5f
xw_bci4  bci4  vss cparasitic c=5f
xw_bcq4  bcq4  vss cparasitic c=5f
xw_bci5  bci5  vss cparasitic c=5f
xw_bcq5  bcq5  vss cparasitic c=5f
xw_bci6  bci6  vss cparasitic c=5f
xw_bcq6  bcq6  vss cparasitic c=5f
.ends iris_upmix
