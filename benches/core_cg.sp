* ==================================================================================================
* benches/core_cg.sp -- Core conversion gain, e* bias, quad Vcb, MOS voltages
* ==================================================================================================
* Circuit, stimulus, windows and figures: the description of the benches, section 7.
* Figures: benches/post_core_cg.py, from core_cg_m30.raw and core_cg_m10.raw.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../cells/detector.spice
.include ../models/ind.lib
.include lib/sources.sp

.param ifamp=0.0283 fif=100e6
.csparam ifamp={ifamp}
* the L-match: 500 pH / 35 fF gave 3 dB more sideband but a quad Vcb of 1.66 V (limit 1.6 V)
.param lval=350p cser=100f

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- bias; unused outputs into kit resistors at their consumers' diode voltage -------------------
xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri  ib_repi 0 0 rppd w=1u l=35u
xtrq  ib_repq 0 0 rppd w=1u l=35u
xtci  ib_cmpi 0 0 rppd w=1u l=19u
xtcq  ib_cmpq 0 0 rppd w=1u l=19u

* ---- LO: 0 dBm per phase from its zero crossings, lo_buf on (en at vdd) ---------------------------
xglo_i  lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0 zstart=1
xglo_q  lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90 zstart=1
xlobi   vcc 0 lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq   vcc 0 lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f

* ---- IF in quadrature ----------------------------------------------------------------------------
xgi  if_ip if_in gen_diff amp={ifamp} f={fif} phase=0
xgq  if_qp if_qn gen_diff amp={ifamp} f={fif} phase=90
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net

* ---- core, DACs at code 0, detector tap, load ----------------------------------------------------
xcore  vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xdaci  vcc vdd 0 0 0 0 0 0 0 0 eip ein ib_daci trim_dac
xdacq  vcc vdd 0 0 0 0 0 0 0 0 eqp eqn ib_dacq trim_dac
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f
* the detector's LO inputs quiet (no lo_rep here); en low: its tap unbiased, as in operation
xdet   vcc vdd 0 rfp rfn 0 0 0 0 di_p di_n dq_p dq_n ib_det 0 detector
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp    rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln    rfn vcc 0 outn rf_load_side lval={lval} cser={cser}

* ---- steady-state start of the IF networks (R7): operating point + Re(phasor at f_IF) ------------
.param i_gp=0 i_gn=0 i_ap=0 i_an=0 i_pp=0 i_pn=0 i_cp=0 i_cn=0
.param q_gp=0 q_gn=0 q_ap=0 q_an=0 q_pp=0 q_pn=0 q_cp=0 q_cn=0
.ic v(gip)={i_gp} v(gin)={i_gn} v(aip)={i_ap} v(ain)={i_an} v(if_ip)={i_pp} v(if_in)={i_pn}
+ v(xgi.cp)={i_cp} v(xgi.cn)={i_cn}
.ic v(gqp)={q_gp} v(gqn)={q_gn} v(aqp)={q_ap} v(aqn)={q_an} v(if_qp)={q_pp} v(if_qn)={q_pn}
+ v(xgq.cp)={q_cp} v(xgq.cn)={q_cn}

.control
* operating point, then the IF networks' phasors at f_IF (I: cos; Q: cos + 90 deg)
op
let d_i_gp = v(gip)
let d_i_gn = v(gin)
let d_i_ap = v(aip)
let d_i_an = v(ain)
let d_i_pp = v(if_ip)
let d_i_pn = v(if_in)
let d_i_cp = v(xgi.cp)
let d_i_cn = v(xgi.cn)
let d_q_gp = v(gqp)
let d_q_gn = v(gqn)
let d_q_ap = v(aqp)
let d_q_an = v(aqn)
let d_q_pp = v(if_qp)
let d_q_pn = v(if_qn)
let d_q_cp = v(xgq.cp)
let d_q_cn = v(xgq.cn)
let acm = ifamp/2
alter @v.xgi.vp[acmag] = $&acm
alter @v.xgi.vn[acmag] = $&acm
alter @v.xgi.vn[acphase] = 180
alter @v.xgq.vp[acmag] = $&acm
alter @v.xgq.vn[acmag] = $&acm
alter @v.xgq.vp[acphase] = 90
alter @v.xgq.vn[acphase] = 270
ac lin 1 100e6 100e6
* t = 0 values at -30 dBm (s_) and at -10 dBm (t_, ten times the phasor)
let s_i_gp = op1.d_i_gp + real(v(gip))
let s_i_gn = op1.d_i_gn + real(v(gin))
let s_i_ap = op1.d_i_ap + real(v(aip))
let s_i_an = op1.d_i_an + real(v(ain))
let s_i_pp = op1.d_i_pp + real(v(if_ip))
let s_i_pn = op1.d_i_pn + real(v(if_in))
let s_i_cp = op1.d_i_cp + real(v(xgi.cp))
let s_i_cn = op1.d_i_cn + real(v(xgi.cn))
let s_q_gp = op1.d_q_gp + real(v(gqp))
let s_q_gn = op1.d_q_gn + real(v(gqn))
let s_q_ap = op1.d_q_ap + real(v(aqp))
let s_q_an = op1.d_q_an + real(v(aqn))
let s_q_pp = op1.d_q_pp + real(v(if_qp))
let s_q_pn = op1.d_q_pn + real(v(if_qn))
let s_q_cp = op1.d_q_cp + real(v(xgq.cp))
let s_q_cn = op1.d_q_cn + real(v(xgq.cn))
let t_i_gp = op1.d_i_gp + 10*real(v(gip))
let t_i_gn = op1.d_i_gn + 10*real(v(gin))
let t_i_ap = op1.d_i_ap + 10*real(v(aip))
let t_i_an = op1.d_i_an + 10*real(v(ain))
let t_i_pp = op1.d_i_pp + 10*real(v(if_ip))
let t_i_pn = op1.d_i_pn + 10*real(v(if_in))
let t_i_cp = op1.d_i_cp + 10*real(v(xgi.cp))
let t_i_cn = op1.d_i_cn + 10*real(v(xgi.cn))
let t_q_gp = op1.d_q_gp + 10*real(v(gqp))
let t_q_gn = op1.d_q_gn + 10*real(v(gqn))
let t_q_ap = op1.d_q_ap + 10*real(v(aqp))
let t_q_an = op1.d_q_an + 10*real(v(aqn))
let t_q_pp = op1.d_q_pp + 10*real(v(if_qp))
let t_q_pn = op1.d_q_pn + 10*real(v(if_qn))
let t_q_cp = op1.d_q_cp + 10*real(v(xgq.cp))
let t_q_cn = op1.d_q_cn + 10*real(v(xgq.cn))
alterparam i_gp = $&s_i_gp
alterparam i_gn = $&s_i_gn
alterparam i_ap = $&s_i_ap
alterparam i_an = $&s_i_an
alterparam i_pp = $&s_i_pp
alterparam i_pn = $&s_i_pn
alterparam i_cp = $&s_i_cp
alterparam i_cn = $&s_i_cn
alterparam q_gp = $&s_q_gp
alterparam q_gn = $&s_q_gn
alterparam q_ap = $&s_q_ap
alterparam q_an = $&s_q_an
alterparam q_pp = $&s_q_pp
alterparam q_pn = $&s_q_pn
alterparam q_cp = $&s_q_cp
alterparam q_cn = $&s_q_cn
reset
* reltol 1e-3 (reset restores the configuration's 1e-4): at tt, 1e-3 / 1e-4, cg_db 9.350 / 9.326,
* e_star_v 0.5135 / 0.5143, vcb_max_v 1.0927 / 1.0912, mos_v_max_v 1.4289 / 1.4287, in 157 / 327
* CPU-seconds for both runs
option reltol=1e-3
* run 1: IF -30 dBm; window 1..6 ns, half an IF period (least-squares fits). Against 1..11 ns with the
* LO from its crest, as first built, at tt: cg_db 9.115 / 9.093, lo_dbc -41.1 / -42.95, image_dbc
* -60.7 / -59.5, e_star_v 0.4892 / 0.4878, vcb_max_v and mos_v_max_v alike (1.0693 / 1.0696, 1.449)
save outp outn eip ein eqp eqn i(vcc) i(vdd)
* 1 ps largest step: 2 ps gave the same CPU time and CG (0.002 dB), tt, first cut
tran 0.5p 6n 0 1p
write core_cg_m30.raw outp outn eip ein eqp eqn i(vcc) i(vdd)
* run 2: IF -10 dBm, window 1..3.5 ns: every node, for the quads' Vcb and the MOS voltages
setplot ac1
alterparam i_gp = $&t_i_gp
alterparam i_gn = $&t_i_gn
alterparam i_ap = $&t_i_ap
alterparam i_an = $&t_i_an
alterparam i_pp = $&t_i_pp
alterparam i_pn = $&t_i_pn
alterparam i_cp = $&t_i_cp
alterparam i_cn = $&t_i_cn
alterparam q_gp = $&t_q_gp
alterparam q_gn = $&t_q_gn
alterparam q_ap = $&t_q_ap
alterparam q_an = $&t_q_an
alterparam q_pp = $&t_q_pp
alterparam q_pn = $&t_q_pn
alterparam q_cp = $&t_q_cp
alterparam q_cn = $&t_q_cn
alterparam ifamp = 0.283
reset
option reltol=1e-3
save all
tran 0.5p 3.5n 0 1p
write core_cg_m10.raw
.endc
.end
