* ==================================================================================================
* benches/mute.sp -- LO left at rf+- with the core muted
* ==================================================================================================
* Circuit, offset, sequence and figures: the description of the benches, section 15.
* Figures: benches/post_mute.py, from mute.raw.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/lo_rep.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../cells/detector.spice
.include ../models/ind.lib
.include lib/sources.sp

.param lval=350p cser=100f

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- bias; the comparators' outputs into kit resistors at their diode voltage --------------------
xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtci  ib_cmpi 0 0 rppd w=1u l=19u
xtcq  ib_cmpq 0 0 rppd w=1u l=19u

* ---- LO: 0 dBm per phase into lo_buf and lo_rep in parallel --------------------------------------
xglo_i  lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0
xglo_q  lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi   vcc 0 lo_ip lo_in bi_p bi_n lo_en ib_loi lo_buf
xlobq   vcc 0 lo_qp lo_qn bq_p bq_n lo_en ib_loq lo_buf
xrepi   vcc 0 lo_ip lo_in ri_p ri_n ib_repi lo_rep
xrepq   vcc 0 lo_qp lo_qn rq_p rq_n ib_repq lo_rep
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f
xw_ri_p ri_p 0 cparasitic c=8f
xw_ri_n ri_n 0 cparasitic c=8f
xw_rq_p rq_p 0 cparasitic c=8f
xw_rq_n rq_n 0 cparasitic c=8f

* ---- mute: the logic's mute through the top netlist's mute driver (en high = on) -----------------
* en falls at 2.2 ns; make r5-unmute sets mute_ns and t_end so that it rises again (design review R5)
.param mute_ns=1000 t_end=5.1n
.csparam t_end={t_end}
vmute mute_src 0 pulse(0 {vdd} 2.2n 40p 40p {mute_ns*1n} 10u)
xbufm mute_d mute_src vdd 0 sg13g2_buf_4
xinvm lo_en  mute_d   vdd 0 sg13g2_inv_16
xw_lo_en lo_en 0 cparasitic c=10f

* ---- IF off: pads terminated in 50 ohm per leg (the generators at zero amplitude) ----------------
xgi  if_ip if_in gen_diff amp=0 f=100e6 phase=0
xgq  if_qp if_qn gen_diff amp=0 f=100e6 phase=90
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net

* ---- core, DACs at +60 (I) and -60 (Q) through kit tie buffers, detector, load -------------------
xcore  vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
vhi    hi 0 {vdd}
xthi   bhi hi vdd 0 sg13g2_buf_1
xtlo   blo 0  vdd 0 sg13g2_buf_1
* +60 = 0111100 (b6..b0), -60 = 1000100: 15 mV IF-referred, the end of the trim range
xdaci  vcc vdd 0 blo blo bhi bhi bhi bhi blo eip ein ib_daci trim_dac
xdacq  vcc vdd 0 blo blo bhi blo blo blo bhi eqp eqn ib_dacq trim_dac
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f
* the detector on (en high), as while the calibration mutes the core
xdet   vcc vdd 0 rfp rfn ri_p ri_n rq_p rq_n di_p di_n dq_p dq_n ib_det vdd detector
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp    rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln    rfn vcc 0 outn rf_load_side lval={lval} cser={cser}

.control
save outp outn lo_en
tran 0.5p $&t_end 0 1p
write mute.raw outp outn lo_en
.endc
.end
