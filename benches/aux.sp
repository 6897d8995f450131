* ==================================================================================================
* benches/aux.sp -- OIP3 of the core with and without aux devices
* ==================================================================================================
* Circuit, stimulus, window and figures: the description of the benches, section 8.
* Figures: benches/post_aux.py, from aux_m30.raw and aux_m25.raw.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/lo_rep.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../cells/detector.spice
.include ../models/ind.lib
.include lib/sources.sp

* run 1 at -30 dBm per tone per channel: at -35 dBm the aux chain's products came within 10 dB of
* the empty bins (the description of the benches, section 8)
.param ifamp=0.028275
.csparam ifamp={ifamp}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ======== chain a: the core with its aux devices ==================================================
* bias; unused outputs into kit resistors near their consumers' diode voltage
xbias_a vcc vdd 0 iloi_a iloq_a irpi_a irpq_a idet_a idci_a idcq_a icpi_a icpq_a ok_a bias
xtci_a  icpi_a 0 0 rppd w=1u l=19u
xtcq_a  icpq_a 0 0 rppd w=1u l=19u
* LO: 0 dBm per phase into lo_buf (on)
xglo_ia lo_ip_a lo_in_a gen_diff amp=0.894 f=24.125e9 phase=0
xglo_qa lo_qp_a lo_qn_a gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi_a vcc 0 lo_ip_a lo_in_a bi_p_a bi_n_a vdd iloi_a lo_buf
xlobq_a vcc 0 lo_qp_a lo_qn_a bq_p_a bq_n_a vdd iloq_a lo_buf
xwbip_a bi_p_a 0 cparasitic c=10f
xwbin_a bi_n_a 0 cparasitic c=10f
xwbqp_a bq_p_a 0 cparasitic c=10f
xwbqn_a bq_n_a 0 cparasitic c=10f
xrepi_a vcc 0 lo_ip_a lo_in_a ri_p_a ri_n_a irpi_a lo_rep
xrepq_a vcc 0 lo_qp_a lo_qn_a rq_p_a rq_n_a irpq_a lo_rep
xwrip_a ri_p_a 0 cparasitic c=8f
xwrin_a ri_n_a 0 cparasitic c=8f
xwrqp_a rq_p_a 0 cparasitic c=8f
xwrqn_a rq_n_a 0 cparasitic c=8f
* IF: two tones per channel in quadrature
xgi_a   if_ip_a if_in_a gen_2t amp={ifamp} phase=0
xgq_a   if_qp_a if_qn_a gen_2t amp={ifamp} phase=90
xifi_a  vcc 0 if_ip_a if_in_a gip_a gin_a aip_a ain_a if_net
xifq_a  vcc 0 if_qp_a if_qn_a gqp_a gqn_a aqp_a aqn_a if_net
* core and load
xcore_a vcc 0 gip_a gin_a aip_a ain_a gqp_a gqn_a aqp_a aqn_a bi_p_a bi_n_a bq_p_a bq_n_a
+ eip_a ein_a eqp_a eqn_a rfp_a rfn_a core
xweip_a eip_a 0 cparasitic c=5f
xwein_a ein_a 0 cparasitic c=5f
xweqp_a eqp_a 0 cparasitic c=5f
xweqn_a eqn_a 0 cparasitic c=5f
xwrfp_a rfp_a 0 cparasitic c=10f
xwrfn_a rfn_a 0 cparasitic c=10f
* trim DACs at code 0 on the emitter nodes, the detector on rf+- with lo_rep's LO, as in the top
* after the calibration (the detector's en low: its tap unbiased)
xdaci_a vcc vdd 0 0 0 0 0 0 0 0 eip_a ein_a idci_a trim_dac
xdacq_a vcc vdd 0 0 0 0 0 0 0 0 eqp_a eqn_a idcq_a trim_dac
xdet_a  vcc vdd 0 rfp_a rfn_a ri_p_a ri_n_a rq_p_a rq_n_a di_p_a di_n_a dq_p_a dq_n_a idet_a 0 detector
xwdip_a di_p_a 0 cparasitic c=5f
xwdin_a di_n_a 0 cparasitic c=5f
xwdqp_a dq_p_a 0 cparasitic c=5f
xwdqn_a dq_n_a 0 cparasitic c=5f
xlp_a   rfp_a vcc 0 outp_a rf_load_side lval=350p cser=100f
xln_a   rfn_a vcc 0 outn_a rf_load_side lval=350p cser=100f

* ======== chain n: the same core, its aux gates at vcc ============================================
xbias_n vcc vdd 0 iloi_n iloq_n irpi_n irpq_n idet_n idci_n idcq_n icpi_n icpq_n ok_n bias
xtci_n  icpi_n 0 0 rppd w=1u l=19u
xtcq_n  icpq_n 0 0 rppd w=1u l=19u
xglo_in lo_ip_n lo_in_n gen_diff amp=0.894 f=24.125e9 phase=0
xglo_qn lo_qp_n lo_qn_n gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi_n vcc 0 lo_ip_n lo_in_n bi_p_n bi_n_n vdd iloi_n lo_buf
xlobq_n vcc 0 lo_qp_n lo_qn_n bq_p_n bq_n_n vdd iloq_n lo_buf
xwbip_n bi_p_n 0 cparasitic c=10f
xwbin_n bi_n_n 0 cparasitic c=10f
xwbqp_n bq_p_n 0 cparasitic c=10f
xwbqn_n bq_n_n 0 cparasitic c=10f
xrepi_n vcc 0 lo_ip_n lo_in_n ri_p_n ri_n_n irpi_n lo_rep
xrepq_n vcc 0 lo_qp_n lo_qn_n rq_p_n rq_n_n irpq_n lo_rep
xwrip_n ri_p_n 0 cparasitic c=8f
xwrin_n ri_n_n 0 cparasitic c=8f
xwrqp_n rq_p_n 0 cparasitic c=8f
xwrqn_n rq_n_n 0 cparasitic c=8f
xgi_n   if_ip_n if_in_n gen_2t amp={ifamp} phase=0
xgq_n   if_qp_n if_qn_n gen_2t amp={ifamp} phase=90
xifi_n  vcc 0 if_ip_n if_in_n gip_n gin_n aip_n ain_n if_net
xifq_n  vcc 0 if_qp_n if_qn_n gqp_n gqn_n aqp_n aqn_n if_net
* aux gates (ports 5, 6, 9, 10) at vcc: Vsg = 0, the aux devices off
xcore_n vcc 0 gip_n gin_n vcc vcc gqp_n gqn_n vcc vcc bi_p_n bi_n_n bq_p_n bq_n_n
+ eip_n ein_n eqp_n eqn_n rfp_n rfn_n core
xweip_n eip_n 0 cparasitic c=5f
xwein_n ein_n 0 cparasitic c=5f
xweqp_n eqp_n 0 cparasitic c=5f
xweqn_n eqn_n 0 cparasitic c=5f
xwrfp_n rfp_n 0 cparasitic c=10f
xwrfn_n rfn_n 0 cparasitic c=10f
* trim DACs at code 0 on the emitter nodes, the detector on rf+- with lo_rep's LO, as in the top
xdaci_n vcc vdd 0 0 0 0 0 0 0 0 eip_n ein_n idci_n trim_dac
xdacq_n vcc vdd 0 0 0 0 0 0 0 0 eqp_n eqn_n idcq_n trim_dac
xdet_n  vcc vdd 0 rfp_n rfn_n ri_p_n ri_n_n rq_p_n rq_n_n di_p_n di_n_n dq_p_n dq_n_n idet_n 0 detector
xwdip_n di_p_n 0 cparasitic c=5f
xwdin_n di_n_n 0 cparasitic c=5f
xwdqp_n dq_p_n 0 cparasitic c=5f
xwdqn_n dq_n_n 0 cparasitic c=5f
xlp_n   rfp_n vcc 0 outp_n rf_load_side lval=350p cser=100f
xln_n   rfn_n vcc 0 outn_n rf_load_side lval=350p cser=100f

.control
* reltol 1e-3 against the configuration's 1e-4, -30 dBm, window 8..28 ns, first cut: OIP3 with aux
* 15.84 / 16.04 dBm, without 12.44 / 12.79, gain 3.40 / 3.25 dB, in 324 / about 1020 CPU-s (both
* levels); at these sizes (tt) 18.91 / 19.97, 12.38 / 13.26, 6.53 / 6.71 dB
option reltol=1e-3
* run 1: -30 dBm per tone per channel; window the last 20 ns (starts 4-12 ns: OIP3 within 0.3 dB)
save outp_a outn_a outp_n outn_n
* 1 ps largest step: 2 ps (36% fewer points) moved the OIP3s by 0.9-1.4 dB and lifted the LO and
* image bins from -117..-133 to -85..-95 dBm
tran 0.5p 28n 0 1p
write aux_m30.raw outp_a outn_a outp_n outn_n
* run 2: -25 dBm per tone per channel
alterparam ifamp = 0.050281
reset
* reset reloads the configuration's options: set reltol again
option reltol=1e-3
save outp_a outn_a outp_n outn_n
tran 0.5p 28n 0 1p
write aux_m25.raw outp_a outn_a outp_n outn_n
.endc
.end
