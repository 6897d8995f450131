model_cg -- the transistors' conversion gain for the model's comparison (core_cg's first run, shortened)
*
* Written by benches/model.py into the run folder with the configuration's header and cells (the
* core extracted once drawn). core_cg's circuit: bias, lo_buf x2 (on), if_net x2, core, trim_dac x2
* at code 0, the detector as the tap load on rf+-, the L-match load per side. LO 0 dBm per phase
* (I = cos, Q = sin), IF 100 MHz at -30 dBm per channel in quadrature (I = cos, Q = -sin): the
* wanted sideband is f_LO + f_IF. The IF networks start at their steady state (design review R7):
* each network node's .ic is its operating point plus the real part of its AC phasor at f_IF.
* The LO from its zero crossings (gen_diff zstart=1). Window: @T0@..@T1@ ns, a least-squares fit of
* the known tones (iris.measure.conversion) over half an IF period (see benches/model.py, CG_*).
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/sources.sp"

.param ifamp=0.0283 fif=100e6
.csparam ifamp={ifamp}
.param lval=350p cser=100f
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri ib_repi 0 0 rppd w=1u l=35u
xtrq ib_repq 0 0 rppd w=1u l=35u
xtci ib_cmpi 0 0 rppd w=1u l=19u
xtcq ib_cmpq 0 0 rppd w=1u l=19u

xglo_i lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0 zstart=1
xglo_q lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90 zstart=1
xlobi vcc 0 lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq vcc 0 lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f

xgi if_ip if_in gen_diff amp={ifamp} f={fif} phase=0
xgq if_qp if_qn gen_diff amp={ifamp} f={fif} phase=90
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net

xcore vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xdaci vcc vdd 0 0 0 0 0 0 0 0 eip ein ib_daci trim_dac
xdacq vcc vdd 0 0 0 0 0 0 0 0 eqp eqn ib_dacq trim_dac
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f
* the detector with en low: its tap unbiased, as in operation
xdet vcc vdd 0 rfp rfn 0 0 0 0 di_p di_n dq_p dq_n ib_det 0 detector
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln rfn vcc 0 outn rf_load_side lval={lval} cser={cser}

.param i_gp=0 i_gn=0 i_ap=0 i_an=0 i_pp=0 i_pn=0 i_cp=0 i_cn=0
.param q_gp=0 q_gn=0 q_ap=0 q_an=0 q_pp=0 q_pn=0 q_cp=0 q_cn=0
.ic v(gip)={i_gp} v(gin)={i_gn} v(aip)={i_ap} v(ain)={i_an} v(if_ip)={i_pp} v(if_in)={i_pn}
+ v(xgi.cp)={i_cp} v(xgi.cn)={i_cn}
.ic v(gqp)={q_gp} v(gqn)={q_gn} v(aqp)={q_ap} v(aqn)={q_an} v(if_qp)={q_pp} v(if_qn)={q_pn}
+ v(xgq.cp)={q_cp} v(xgq.cn)={q_cn}

.control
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
* reltol 1e-3 for the transient (after reset, which restores the configuration's options)
option reltol=1e-3
save outp outn
tran 0.5p @T1@n 0 1p
write cg.raw outp outn
.endc
.end
