aux -- OIP3 of the core with and without its PMOS auxiliary devices (complementary DS)
*
* Two identical chains, each: bias, lo_buf x2 (on), if_net x2, core, trim_dac x2 at code 0, the
* detector as the tap load, the L-match load (lval 350 pH, cser 100 fF as in core_cg). Chain a has
* the core; chain n has core_noaux, a bench-local copy of the core without its four aux devices
* (same transconductors, quads and base bias; the if_net still biases the unused aux gate nodes).
* LO: gen_diff 0 dBm per phase (I = cos, Q = sin). IF: two tones per channel, 200 and 250 MHz, in
* quadrature (I = cos, Q = -sin); each tone from its own gen_diff, two in parallel per channel with
* twice the EMF, so each tone's EMF at the high-impedance input is ifamp (peak differential).
* Run 1: ifamp 50.3 mV (-25 dBm per tone per channel); run 2: 89.4 mV (-20 dBm) for the IM3 slope.
* Window 8..28 ns; the IF networks start at their steady state (R7: .ic from AC phasors of each
* tone, summed). Tones by demodulation by exactly f_LO (iris.spectrum); benches/post_aux.py prints
* oip3_dbm, oip3_noaux_dbm, oip3_gain_db and the IM3 slopes (3 dB/dB in the small-signal region).

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../cells/detector.spice
.include ../models/ind.lib
.include lib/sources.sp

.param ifamp=0.0503
.csparam ifamp={ifamp}

* the core without its aux devices: every other line as in cells/core.spice
.subckt core_noaux vcc vss gip gin aip ain gqp gqn aqp aqn loip loin loqp loqn eip ein eqp eqn rfp rfn

* ---- I cell -------------------------------------------------------------------------------------
* Quad: Nx=1 (AE 0.07 x 0.9 um^2). Each device carries 0..2.4 mA as the LO swings (1.2 mA average:
* the transconductor's 2.65 mA less the aux's 0.08 mA and the DAC's 0.175 mA), near the fT peak of
* 2-3 mA per emitter and under Icmax 3.5 mA.
xqi1 rfp loip eip vss npn13G2 Nx=1
xqi2 rfn loin eip vss npn13G2 Nx=1
xqi3 rfn loip ein vss npn13G2 Nx=1
xqi4 rfp loin ein vss npn13G2 Nx=1
* Transconductors: 2.65 mA at gm/ID 7.5 (L = 0.13 um, 47 A/m): gm 19.9 mS, past the gm3 zero at
* gm/ID 8.2, so gm3 < 0 for the aux to cancel. 28 fingers of 2 um match the if_net replica's finger
* (the replica's Vds of 0.7 V against 0.5 V here costs 8% of the 28:1 ratio).
* Vds = e* = 0.5 V against Vdsat 0.25 V. gm per side with the aux: 21.8 mS (the DAC's LSB basis).
xmgip eip gip vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xmgin ein gin vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
* Base bias: 2 kOhm rppd from the replica node, against the lo_buf's 100-200 ohm source at 24 GHz;
* 3 uA of base current drops 6 mV.
xrbip loip bb vss rppd w=1u l=7u
xrbin loin bb vss rppd w=1u l=7u
* wire loads (estimates until drawn): emitter nodes, bases, collectors
xwei1 eip vss cparasitic c=10f
xwei2 ein vss cparasitic c=10f
xwbi1 loip vss cparasitic c=5f
xwbi2 loin vss cparasitic c=5f

* ---- Q cell (copy of the I cell) ----------------------------------------------------------------
xqq1 rfp loqp eqp vss npn13G2 Nx=1
xqq2 rfn loqn eqp vss npn13G2 Nx=1
xqq3 rfn loqp eqn vss npn13G2 Nx=1
xqq4 rfp loqn eqn vss npn13G2 Nx=1
xmgqp eqp gqp vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xmgqn eqn gqn vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xrbqp loqp bb vss rppd w=1u l=7u
xrbqn loqn bb vss rppd w=1u l=7u
xweq1 eqp vss cparasitic c=10f
xweq2 eqn vss cparasitic c=10f
xwbq1 loqp vss cparasitic c=5f
xwbq2 loqn vss cparasitic c=5f

* collectors: summing wires of both cells
xwc1 rfp vss cparasitic c=10f
xwc2 rfn vss cparasitic c=10f

* ---- Vbe-replica base bias ----------------------------------------------------------------------
* nx = vcc * rdb/(rda+rdb) plus the replica current through the divider's 0.9 kOhm Thevenin
* resistance; bb = nx + Vbe(qrep). The replica runs at 160 uA, so with the quads switching
* (the higher base leads) e* = nx + Vbe(160 uA) - Vbe(quad, on) + (LO's rectified share) = 0.5 V
* with lo_buf's 0.9 Vpp at the bases. The divider follows vcc, the replica the quads' Vbe over
* temperature and process.
* Replica current: rrep from vcc, (vcc - bb)/rrep = 0.49 V / 3 kOhm.
xrrep vcc bb vss rppd w=2u l=23u
xqrep bb bb nx vss npn13G2 Nx=1
* Divider, 0.4 mA: rda 4.4 kOhm, rdb 1.13 kOhm (rppd, ratio set by length, same width); nx 0.5 V
* with the replica current (set in core_cg with the lo_buf swing of 0.9 Vpp at the bases).
xrda vcc nx vss rppd w=2u l=33.8u
xrdb nx vss vss rppd w=2u l=8.7u
* decoupling: nx and bb quiet at IF and LO (the bases' common mode returns here)
xcnx nx vss cap_cmim w=25u l=25u
xcbb bb vss cap_cmim w=25u l=25u
.ends core_noaux

.subckt chain_aux vcc vdd vss if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn outp outn
xbias vcc vdd vss ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri ib_repi vss vss rppd w=1u l=35u
xtrq ib_repq vss vss rppd w=1u l=35u
xtci ib_cmpi vss vss rppd w=1u l=19u
xtcq ib_cmpq vss vss rppd w=1u l=19u
xlobi vcc vss lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq vcc vss lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf
xw_bi_p bi_p vss cparasitic c=10f
xw_bi_n bi_n vss cparasitic c=10f
xw_bq_p bq_p vss cparasitic c=10f
xw_bq_n bq_n vss cparasitic c=10f
xifi vcc vss if_ip if_in gip gin aip ain if_net
xifq vcc vss if_qp if_qn gqp gqn aqp aqn if_net
xcore vcc vss gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xdaci vcc vdd vss vss vss vss vss vss vss vss eip ein ib_daci trim_dac
xdacq vcc vdd vss vss vss vss vss vss vss vss eqp eqn ib_dacq trim_dac
xw_eip eip vss cparasitic c=5f
xw_ein ein vss cparasitic c=5f
xw_eqp eqp vss cparasitic c=5f
xw_eqn eqn vss cparasitic c=5f
xdet vcc vdd vss rfp rfn vss vss vss vss di_p di_n dq_p dq_n ib_det detector
xw_rfp rfp vss cparasitic c=10f
xw_rfn rfn vss cparasitic c=10f
xlp rfp vcc vss outp rf_load_side lval=350p cser=100f
xln rfn vcc vss outn rf_load_side lval=350p cser=100f
.ends chain_aux

.subckt chain_noaux vcc vdd vss if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn outp outn
xbias vcc vdd vss ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri ib_repi vss vss rppd w=1u l=35u
xtrq ib_repq vss vss rppd w=1u l=35u
xtci ib_cmpi vss vss rppd w=1u l=19u
xtcq ib_cmpq vss vss rppd w=1u l=19u
xlobi vcc vss lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq vcc vss lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf
xw_bi_p bi_p vss cparasitic c=10f
xw_bi_n bi_n vss cparasitic c=10f
xw_bq_p bq_p vss cparasitic c=10f
xw_bq_n bq_n vss cparasitic c=10f
xifi vcc vss if_ip if_in gip gin aip ain if_net
xifq vcc vss if_qp if_qn gqp gqn aqp aqn if_net
xcore vcc vss gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core_noaux
xdaci vcc vdd vss vss vss vss vss vss vss vss eip ein ib_daci trim_dac
xdacq vcc vdd vss vss vss vss vss vss vss vss eqp eqn ib_dacq trim_dac
xw_eip eip vss cparasitic c=5f
xw_ein ein vss cparasitic c=5f
xw_eqp eqp vss cparasitic c=5f
xw_eqn eqn vss cparasitic c=5f
xdet vcc vdd vss rfp rfn vss vss vss vss di_p di_n dq_p dq_n ib_det detector
xw_rfp rfp vss cparasitic c=10f
xw_rfn rfn vss cparasitic c=10f
xlp rfp vcc vss outp rf_load_side lval=350p cser=100f
xln rfn vcc vss outn rf_load_side lval=350p cser=100f
.ends chain_noaux

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xglo_i_a lo_ip_a lo_in_a gen_diff amp=0.894 f=24.125e9 phase=0
xglo_q_a lo_qp_a lo_qn_a gen_diff amp=0.894 f=24.125e9 phase=-90
xgi1_a if_ip_a if_in_a gen_diff amp={2*ifamp} f=200e6 phase=0
xgq1_a if_qp_a if_qn_a gen_diff amp={2*ifamp} f=200e6 phase=90
xgi2_a if_ip_a if_in_a gen_diff amp={2*ifamp} f=250e6 phase=0
xgq2_a if_qp_a if_qn_a gen_diff amp={2*ifamp} f=250e6 phase=90
xa vcc vdd 0 if_ip_a if_in_a if_qp_a if_qn_a lo_ip_a lo_in_a lo_qp_a lo_qn_a outp_a outn_a chain_aux
xglo_i_n lo_ip_n lo_in_n gen_diff amp=0.894 f=24.125e9 phase=0
xglo_q_n lo_qp_n lo_qn_n gen_diff amp=0.894 f=24.125e9 phase=-90
xgi1_n if_ip_n if_in_n gen_diff amp={2*ifamp} f=200e6 phase=0
xgq1_n if_qp_n if_qn_n gen_diff amp={2*ifamp} f=200e6 phase=90
xgi2_n if_ip_n if_in_n gen_diff amp={2*ifamp} f=250e6 phase=0
xgq2_n if_qp_n if_qn_n gen_diff amp={2*ifamp} f=250e6 phase=90
xn vcc vdd 0 if_ip_n if_in_n if_qp_n if_qn_n lo_ip_n lo_in_n lo_qp_n lo_qn_n outp_n outn_n chain_noaux

* ---- steady-state start of the IF networks (R7) -------------------------------------------------
.param a_gip=0 a_gin=0 a_aip=0 a_ain=0 a_gqp=0 a_gqn=0 a_aqp=0 a_aqn=0
.param a_if_ip=0 a_if_in=0 a_if_qp=0 a_if_qn=0 a_i1cp=0 a_i1cn=0 a_q1cp=0 a_q1cn=0
.param a_i2cp=0 a_i2cn=0 a_q2cp=0 a_q2cn=0 n_gip=0 n_gin=0 n_aip=0 n_ain=0
.param n_gqp=0 n_gqn=0 n_aqp=0 n_aqn=0 n_if_ip=0 n_if_in=0 n_if_qp=0 n_if_qn=0
.param n_i1cp=0 n_i1cn=0 n_q1cp=0 n_q1cn=0 n_i2cp=0 n_i2cn=0 n_q2cp=0 n_q2cn=0
.ic v(xa.gip)={a_gip} v(xa.gin)={a_gin} v(xa.aip)={a_aip} v(xa.ain)={a_ain}
.ic v(xa.gqp)={a_gqp} v(xa.gqn)={a_gqn} v(xa.aqp)={a_aqp} v(xa.aqn)={a_aqn}
.ic v(if_ip_a)={a_if_ip} v(if_in_a)={a_if_in} v(if_qp_a)={a_if_qp} v(if_qn_a)={a_if_qn}
.ic v(xgi1_a.cp)={a_i1cp} v(xgi1_a.cn)={a_i1cn} v(xgq1_a.cp)={a_q1cp} v(xgq1_a.cn)={a_q1cn}
.ic v(xgi2_a.cp)={a_i2cp} v(xgi2_a.cn)={a_i2cn} v(xgq2_a.cp)={a_q2cp} v(xgq2_a.cn)={a_q2cn}
.ic v(xn.gip)={n_gip} v(xn.gin)={n_gin} v(xn.aip)={n_aip} v(xn.ain)={n_ain}
.ic v(xn.gqp)={n_gqp} v(xn.gqn)={n_gqn} v(xn.aqp)={n_aqp} v(xn.aqn)={n_aqn}
.ic v(if_ip_n)={n_if_ip} v(if_in_n)={n_if_in} v(if_qp_n)={n_if_qp} v(if_qn_n)={n_if_qn}
.ic v(xgi1_n.cp)={n_i1cp} v(xgi1_n.cn)={n_i1cn} v(xgq1_n.cp)={n_q1cp} v(xgq1_n.cn)={n_q1cn}
.ic v(xgi2_n.cp)={n_i2cp} v(xgi2_n.cn)={n_i2cn} v(xgq2_n.cp)={n_q2cp} v(xgq2_n.cn)={n_q2cn}

.control
op
let d_a_gip = v(xa.gip)
let d_a_gin = v(xa.gin)
let d_a_aip = v(xa.aip)
let d_a_ain = v(xa.ain)
let d_a_gqp = v(xa.gqp)
let d_a_gqn = v(xa.gqn)
let d_a_aqp = v(xa.aqp)
let d_a_aqn = v(xa.aqn)
let d_a_if_ip = v(if_ip_a)
let d_a_if_in = v(if_in_a)
let d_a_if_qp = v(if_qp_a)
let d_a_if_qn = v(if_qn_a)
let d_a_i1cp = v(xgi1_a.cp)
let d_a_i1cn = v(xgi1_a.cn)
let d_a_q1cp = v(xgq1_a.cp)
let d_a_q1cn = v(xgq1_a.cn)
let d_a_i2cp = v(xgi2_a.cp)
let d_a_i2cn = v(xgi2_a.cn)
let d_a_q2cp = v(xgq2_a.cp)
let d_a_q2cn = v(xgq2_a.cn)
let d_n_gip = v(xn.gip)
let d_n_gin = v(xn.gin)
let d_n_aip = v(xn.aip)
let d_n_ain = v(xn.ain)
let d_n_gqp = v(xn.gqp)
let d_n_gqn = v(xn.gqn)
let d_n_aqp = v(xn.aqp)
let d_n_aqn = v(xn.aqn)
let d_n_if_ip = v(if_ip_n)
let d_n_if_in = v(if_in_n)
let d_n_if_qp = v(if_qp_n)
let d_n_if_qn = v(if_qn_n)
let d_n_i1cp = v(xgi1_n.cp)
let d_n_i1cn = v(xgi1_n.cn)
let d_n_q1cp = v(xgq1_n.cp)
let d_n_q1cn = v(xgq1_n.cn)
let d_n_i2cp = v(xgi2_n.cp)
let d_n_i2cn = v(xgi2_n.cn)
let d_n_q2cp = v(xgq2_n.cp)
let d_n_q2cn = v(xgq2_n.cn)
let acm = ifamp
* tone 1 (200e6 Hz) alone
alter @v.xgi1_a.vp[acmag] = $&acm
alter @v.xgi1_a.vn[acmag] = $&acm
alter @v.xgi1_a.vp[acphase] = 0
alter @v.xgi1_a.vn[acphase] = 180
alter @v.xgi2_a.vp[acmag] = 0
alter @v.xgi2_a.vn[acmag] = 0
alter @v.xgq1_a.vp[acmag] = $&acm
alter @v.xgq1_a.vn[acmag] = $&acm
alter @v.xgq1_a.vp[acphase] = 90
alter @v.xgq1_a.vn[acphase] = 270
alter @v.xgq2_a.vp[acmag] = 0
alter @v.xgq2_a.vn[acmag] = 0
alter @v.xgi1_n.vp[acmag] = $&acm
alter @v.xgi1_n.vn[acmag] = $&acm
alter @v.xgi1_n.vp[acphase] = 0
alter @v.xgi1_n.vn[acphase] = 180
alter @v.xgi2_n.vp[acmag] = 0
alter @v.xgi2_n.vn[acmag] = 0
alter @v.xgq1_n.vp[acmag] = $&acm
alter @v.xgq1_n.vn[acmag] = $&acm
alter @v.xgq1_n.vp[acphase] = 90
alter @v.xgq1_n.vn[acphase] = 270
alter @v.xgq2_n.vp[acmag] = 0
alter @v.xgq2_n.vn[acmag] = 0
ac lin 1 200e6 200e6
let r1_a_gip = real(v(xa.gip))
let r1_a_gin = real(v(xa.gin))
let r1_a_aip = real(v(xa.aip))
let r1_a_ain = real(v(xa.ain))
let r1_a_gqp = real(v(xa.gqp))
let r1_a_gqn = real(v(xa.gqn))
let r1_a_aqp = real(v(xa.aqp))
let r1_a_aqn = real(v(xa.aqn))
let r1_a_if_ip = real(v(if_ip_a))
let r1_a_if_in = real(v(if_in_a))
let r1_a_if_qp = real(v(if_qp_a))
let r1_a_if_qn = real(v(if_qn_a))
let r1_a_i1cp = real(v(xgi1_a.cp))
let r1_a_i1cn = real(v(xgi1_a.cn))
let r1_a_q1cp = real(v(xgq1_a.cp))
let r1_a_q1cn = real(v(xgq1_a.cn))
let r1_a_i2cp = real(v(xgi2_a.cp))
let r1_a_i2cn = real(v(xgi2_a.cn))
let r1_a_q2cp = real(v(xgq2_a.cp))
let r1_a_q2cn = real(v(xgq2_a.cn))
let r1_n_gip = real(v(xn.gip))
let r1_n_gin = real(v(xn.gin))
let r1_n_aip = real(v(xn.aip))
let r1_n_ain = real(v(xn.ain))
let r1_n_gqp = real(v(xn.gqp))
let r1_n_gqn = real(v(xn.gqn))
let r1_n_aqp = real(v(xn.aqp))
let r1_n_aqn = real(v(xn.aqn))
let r1_n_if_ip = real(v(if_ip_n))
let r1_n_if_in = real(v(if_in_n))
let r1_n_if_qp = real(v(if_qp_n))
let r1_n_if_qn = real(v(if_qn_n))
let r1_n_i1cp = real(v(xgi1_n.cp))
let r1_n_i1cn = real(v(xgi1_n.cn))
let r1_n_q1cp = real(v(xgq1_n.cp))
let r1_n_q1cn = real(v(xgq1_n.cn))
let r1_n_i2cp = real(v(xgi2_n.cp))
let r1_n_i2cn = real(v(xgi2_n.cn))
let r1_n_q2cp = real(v(xgq2_n.cp))
let r1_n_q2cn = real(v(xgq2_n.cn))
* tone 2 (250e6 Hz) alone
setplot op1
alter @v.xgi2_a.vp[acmag] = $&acm
alter @v.xgi2_a.vn[acmag] = $&acm
alter @v.xgi2_a.vp[acphase] = 0
alter @v.xgi2_a.vn[acphase] = 180
alter @v.xgi1_a.vp[acmag] = 0
alter @v.xgi1_a.vn[acmag] = 0
alter @v.xgq2_a.vp[acmag] = $&acm
alter @v.xgq2_a.vn[acmag] = $&acm
alter @v.xgq2_a.vp[acphase] = 90
alter @v.xgq2_a.vn[acphase] = 270
alter @v.xgq1_a.vp[acmag] = 0
alter @v.xgq1_a.vn[acmag] = 0
alter @v.xgi2_n.vp[acmag] = $&acm
alter @v.xgi2_n.vn[acmag] = $&acm
alter @v.xgi2_n.vp[acphase] = 0
alter @v.xgi2_n.vn[acphase] = 180
alter @v.xgi1_n.vp[acmag] = 0
alter @v.xgi1_n.vn[acmag] = 0
alter @v.xgq2_n.vp[acmag] = $&acm
alter @v.xgq2_n.vn[acmag] = $&acm
alter @v.xgq2_n.vp[acphase] = 90
alter @v.xgq2_n.vn[acphase] = 270
alter @v.xgq1_n.vp[acmag] = 0
alter @v.xgq1_n.vn[acmag] = 0
ac lin 1 250e6 250e6
let r2_a_gip = real(v(xa.gip))
let r2_a_gin = real(v(xa.gin))
let r2_a_aip = real(v(xa.aip))
let r2_a_ain = real(v(xa.ain))
let r2_a_gqp = real(v(xa.gqp))
let r2_a_gqn = real(v(xa.gqn))
let r2_a_aqp = real(v(xa.aqp))
let r2_a_aqn = real(v(xa.aqn))
let r2_a_if_ip = real(v(if_ip_a))
let r2_a_if_in = real(v(if_in_a))
let r2_a_if_qp = real(v(if_qp_a))
let r2_a_if_qn = real(v(if_qn_a))
let r2_a_i1cp = real(v(xgi1_a.cp))
let r2_a_i1cn = real(v(xgi1_a.cn))
let r2_a_q1cp = real(v(xgq1_a.cp))
let r2_a_q1cn = real(v(xgq1_a.cn))
let r2_a_i2cp = real(v(xgi2_a.cp))
let r2_a_i2cn = real(v(xgi2_a.cn))
let r2_a_q2cp = real(v(xgq2_a.cp))
let r2_a_q2cn = real(v(xgq2_a.cn))
let r2_n_gip = real(v(xn.gip))
let r2_n_gin = real(v(xn.gin))
let r2_n_aip = real(v(xn.aip))
let r2_n_ain = real(v(xn.ain))
let r2_n_gqp = real(v(xn.gqp))
let r2_n_gqn = real(v(xn.gqn))
let r2_n_aqp = real(v(xn.aqp))
let r2_n_aqn = real(v(xn.aqn))
let r2_n_if_ip = real(v(if_ip_n))
let r2_n_if_in = real(v(if_in_n))
let r2_n_if_qp = real(v(if_qp_n))
let r2_n_if_qn = real(v(if_qn_n))
let r2_n_i1cp = real(v(xgi1_n.cp))
let r2_n_i1cn = real(v(xgi1_n.cn))
let r2_n_q1cp = real(v(xgq1_n.cp))
let r2_n_q1cn = real(v(xgq1_n.cn))
let r2_n_i2cp = real(v(xgi2_n.cp))
let r2_n_i2cn = real(v(xgi2_n.cn))
let r2_n_q2cp = real(v(xgq2_n.cp))
let r2_n_q2cn = real(v(xgq2_n.cn))
* t = 0 values: operating point plus both tones' real parts (s_ at -25 dBm, t_ at -20 dBm)
let s_a_gip = op1.d_a_gip + ac1.r1_a_gip + ac2.r2_a_gip
let s_a_gin = op1.d_a_gin + ac1.r1_a_gin + ac2.r2_a_gin
let s_a_aip = op1.d_a_aip + ac1.r1_a_aip + ac2.r2_a_aip
let s_a_ain = op1.d_a_ain + ac1.r1_a_ain + ac2.r2_a_ain
let s_a_gqp = op1.d_a_gqp + ac1.r1_a_gqp + ac2.r2_a_gqp
let s_a_gqn = op1.d_a_gqn + ac1.r1_a_gqn + ac2.r2_a_gqn
let s_a_aqp = op1.d_a_aqp + ac1.r1_a_aqp + ac2.r2_a_aqp
let s_a_aqn = op1.d_a_aqn + ac1.r1_a_aqn + ac2.r2_a_aqn
let s_a_if_ip = op1.d_a_if_ip + ac1.r1_a_if_ip + ac2.r2_a_if_ip
let s_a_if_in = op1.d_a_if_in + ac1.r1_a_if_in + ac2.r2_a_if_in
let s_a_if_qp = op1.d_a_if_qp + ac1.r1_a_if_qp + ac2.r2_a_if_qp
let s_a_if_qn = op1.d_a_if_qn + ac1.r1_a_if_qn + ac2.r2_a_if_qn
let s_a_i1cp = op1.d_a_i1cp + ac1.r1_a_i1cp + ac2.r2_a_i1cp
let s_a_i1cn = op1.d_a_i1cn + ac1.r1_a_i1cn + ac2.r2_a_i1cn
let s_a_q1cp = op1.d_a_q1cp + ac1.r1_a_q1cp + ac2.r2_a_q1cp
let s_a_q1cn = op1.d_a_q1cn + ac1.r1_a_q1cn + ac2.r2_a_q1cn
let s_a_i2cp = op1.d_a_i2cp + ac1.r1_a_i2cp + ac2.r2_a_i2cp
let s_a_i2cn = op1.d_a_i2cn + ac1.r1_a_i2cn + ac2.r2_a_i2cn
let s_a_q2cp = op1.d_a_q2cp + ac1.r1_a_q2cp + ac2.r2_a_q2cp
let s_a_q2cn = op1.d_a_q2cn + ac1.r1_a_q2cn + ac2.r2_a_q2cn
let s_n_gip = op1.d_n_gip + ac1.r1_n_gip + ac2.r2_n_gip
let s_n_gin = op1.d_n_gin + ac1.r1_n_gin + ac2.r2_n_gin
let s_n_aip = op1.d_n_aip + ac1.r1_n_aip + ac2.r2_n_aip
let s_n_ain = op1.d_n_ain + ac1.r1_n_ain + ac2.r2_n_ain
let s_n_gqp = op1.d_n_gqp + ac1.r1_n_gqp + ac2.r2_n_gqp
let s_n_gqn = op1.d_n_gqn + ac1.r1_n_gqn + ac2.r2_n_gqn
let s_n_aqp = op1.d_n_aqp + ac1.r1_n_aqp + ac2.r2_n_aqp
let s_n_aqn = op1.d_n_aqn + ac1.r1_n_aqn + ac2.r2_n_aqn
let s_n_if_ip = op1.d_n_if_ip + ac1.r1_n_if_ip + ac2.r2_n_if_ip
let s_n_if_in = op1.d_n_if_in + ac1.r1_n_if_in + ac2.r2_n_if_in
let s_n_if_qp = op1.d_n_if_qp + ac1.r1_n_if_qp + ac2.r2_n_if_qp
let s_n_if_qn = op1.d_n_if_qn + ac1.r1_n_if_qn + ac2.r2_n_if_qn
let s_n_i1cp = op1.d_n_i1cp + ac1.r1_n_i1cp + ac2.r2_n_i1cp
let s_n_i1cn = op1.d_n_i1cn + ac1.r1_n_i1cn + ac2.r2_n_i1cn
let s_n_q1cp = op1.d_n_q1cp + ac1.r1_n_q1cp + ac2.r2_n_q1cp
let s_n_q1cn = op1.d_n_q1cn + ac1.r1_n_q1cn + ac2.r2_n_q1cn
let s_n_i2cp = op1.d_n_i2cp + ac1.r1_n_i2cp + ac2.r2_n_i2cp
let s_n_i2cn = op1.d_n_i2cn + ac1.r1_n_i2cn + ac2.r2_n_i2cn
let s_n_q2cp = op1.d_n_q2cp + ac1.r1_n_q2cp + ac2.r2_n_q2cp
let s_n_q2cn = op1.d_n_q2cn + ac1.r1_n_q2cn + ac2.r2_n_q2cn
let t_a_gip = op1.d_a_gip + 1.7783*(ac1.r1_a_gip + ac2.r2_a_gip)
let t_a_gin = op1.d_a_gin + 1.7783*(ac1.r1_a_gin + ac2.r2_a_gin)
let t_a_aip = op1.d_a_aip + 1.7783*(ac1.r1_a_aip + ac2.r2_a_aip)
let t_a_ain = op1.d_a_ain + 1.7783*(ac1.r1_a_ain + ac2.r2_a_ain)
let t_a_gqp = op1.d_a_gqp + 1.7783*(ac1.r1_a_gqp + ac2.r2_a_gqp)
let t_a_gqn = op1.d_a_gqn + 1.7783*(ac1.r1_a_gqn + ac2.r2_a_gqn)
let t_a_aqp = op1.d_a_aqp + 1.7783*(ac1.r1_a_aqp + ac2.r2_a_aqp)
let t_a_aqn = op1.d_a_aqn + 1.7783*(ac1.r1_a_aqn + ac2.r2_a_aqn)
let t_a_if_ip = op1.d_a_if_ip + 1.7783*(ac1.r1_a_if_ip + ac2.r2_a_if_ip)
let t_a_if_in = op1.d_a_if_in + 1.7783*(ac1.r1_a_if_in + ac2.r2_a_if_in)
let t_a_if_qp = op1.d_a_if_qp + 1.7783*(ac1.r1_a_if_qp + ac2.r2_a_if_qp)
let t_a_if_qn = op1.d_a_if_qn + 1.7783*(ac1.r1_a_if_qn + ac2.r2_a_if_qn)
let t_a_i1cp = op1.d_a_i1cp + 1.7783*(ac1.r1_a_i1cp + ac2.r2_a_i1cp)
let t_a_i1cn = op1.d_a_i1cn + 1.7783*(ac1.r1_a_i1cn + ac2.r2_a_i1cn)
let t_a_q1cp = op1.d_a_q1cp + 1.7783*(ac1.r1_a_q1cp + ac2.r2_a_q1cp)
let t_a_q1cn = op1.d_a_q1cn + 1.7783*(ac1.r1_a_q1cn + ac2.r2_a_q1cn)
let t_a_i2cp = op1.d_a_i2cp + 1.7783*(ac1.r1_a_i2cp + ac2.r2_a_i2cp)
let t_a_i2cn = op1.d_a_i2cn + 1.7783*(ac1.r1_a_i2cn + ac2.r2_a_i2cn)
let t_a_q2cp = op1.d_a_q2cp + 1.7783*(ac1.r1_a_q2cp + ac2.r2_a_q2cp)
let t_a_q2cn = op1.d_a_q2cn + 1.7783*(ac1.r1_a_q2cn + ac2.r2_a_q2cn)
let t_n_gip = op1.d_n_gip + 1.7783*(ac1.r1_n_gip + ac2.r2_n_gip)
let t_n_gin = op1.d_n_gin + 1.7783*(ac1.r1_n_gin + ac2.r2_n_gin)
let t_n_aip = op1.d_n_aip + 1.7783*(ac1.r1_n_aip + ac2.r2_n_aip)
let t_n_ain = op1.d_n_ain + 1.7783*(ac1.r1_n_ain + ac2.r2_n_ain)
let t_n_gqp = op1.d_n_gqp + 1.7783*(ac1.r1_n_gqp + ac2.r2_n_gqp)
let t_n_gqn = op1.d_n_gqn + 1.7783*(ac1.r1_n_gqn + ac2.r2_n_gqn)
let t_n_aqp = op1.d_n_aqp + 1.7783*(ac1.r1_n_aqp + ac2.r2_n_aqp)
let t_n_aqn = op1.d_n_aqn + 1.7783*(ac1.r1_n_aqn + ac2.r2_n_aqn)
let t_n_if_ip = op1.d_n_if_ip + 1.7783*(ac1.r1_n_if_ip + ac2.r2_n_if_ip)
let t_n_if_in = op1.d_n_if_in + 1.7783*(ac1.r1_n_if_in + ac2.r2_n_if_in)
let t_n_if_qp = op1.d_n_if_qp + 1.7783*(ac1.r1_n_if_qp + ac2.r2_n_if_qp)
let t_n_if_qn = op1.d_n_if_qn + 1.7783*(ac1.r1_n_if_qn + ac2.r2_n_if_qn)
let t_n_i1cp = op1.d_n_i1cp + 1.7783*(ac1.r1_n_i1cp + ac2.r2_n_i1cp)
let t_n_i1cn = op1.d_n_i1cn + 1.7783*(ac1.r1_n_i1cn + ac2.r2_n_i1cn)
let t_n_q1cp = op1.d_n_q1cp + 1.7783*(ac1.r1_n_q1cp + ac2.r2_n_q1cp)
let t_n_q1cn = op1.d_n_q1cn + 1.7783*(ac1.r1_n_q1cn + ac2.r2_n_q1cn)
let t_n_i2cp = op1.d_n_i2cp + 1.7783*(ac1.r1_n_i2cp + ac2.r2_n_i2cp)
let t_n_i2cn = op1.d_n_i2cn + 1.7783*(ac1.r1_n_i2cn + ac2.r2_n_i2cn)
let t_n_q2cp = op1.d_n_q2cp + 1.7783*(ac1.r1_n_q2cp + ac2.r2_n_q2cp)
let t_n_q2cn = op1.d_n_q2cn + 1.7783*(ac1.r1_n_q2cn + ac2.r2_n_q2cn)
alterparam a_gip = $&s_a_gip
alterparam a_gin = $&s_a_gin
alterparam a_aip = $&s_a_aip
alterparam a_ain = $&s_a_ain
alterparam a_gqp = $&s_a_gqp
alterparam a_gqn = $&s_a_gqn
alterparam a_aqp = $&s_a_aqp
alterparam a_aqn = $&s_a_aqn
alterparam a_if_ip = $&s_a_if_ip
alterparam a_if_in = $&s_a_if_in
alterparam a_if_qp = $&s_a_if_qp
alterparam a_if_qn = $&s_a_if_qn
alterparam a_i1cp = $&s_a_i1cp
alterparam a_i1cn = $&s_a_i1cn
alterparam a_q1cp = $&s_a_q1cp
alterparam a_q1cn = $&s_a_q1cn
alterparam a_i2cp = $&s_a_i2cp
alterparam a_i2cn = $&s_a_i2cn
alterparam a_q2cp = $&s_a_q2cp
alterparam a_q2cn = $&s_a_q2cn
alterparam n_gip = $&s_n_gip
alterparam n_gin = $&s_n_gin
alterparam n_aip = $&s_n_aip
alterparam n_ain = $&s_n_ain
alterparam n_gqp = $&s_n_gqp
alterparam n_gqn = $&s_n_gqn
alterparam n_aqp = $&s_n_aqp
alterparam n_aqn = $&s_n_aqn
alterparam n_if_ip = $&s_n_if_ip
alterparam n_if_in = $&s_n_if_in
alterparam n_if_qp = $&s_n_if_qp
alterparam n_if_qn = $&s_n_if_qn
alterparam n_i1cp = $&s_n_i1cp
alterparam n_i1cn = $&s_n_i1cn
alterparam n_q1cp = $&s_n_q1cp
alterparam n_q1cn = $&s_n_q1cn
alterparam n_i2cp = $&s_n_i2cp
alterparam n_i2cn = $&s_n_i2cn
alterparam n_q2cp = $&s_n_q2cp
alterparam n_q2cn = $&s_n_q2cn
reset
* run 1: -25 dBm per tone per channel
save outp_a outn_a outp_n outn_n
tran 0.5p 28n 0 1p
write aux_m25.raw outp_a outn_a outp_n outn_n
setplot ac2
alterparam a_gip = $&t_a_gip
alterparam a_gin = $&t_a_gin
alterparam a_aip = $&t_a_aip
alterparam a_ain = $&t_a_ain
alterparam a_gqp = $&t_a_gqp
alterparam a_gqn = $&t_a_gqn
alterparam a_aqp = $&t_a_aqp
alterparam a_aqn = $&t_a_aqn
alterparam a_if_ip = $&t_a_if_ip
alterparam a_if_in = $&t_a_if_in
alterparam a_if_qp = $&t_a_if_qp
alterparam a_if_qn = $&t_a_if_qn
alterparam a_i1cp = $&t_a_i1cp
alterparam a_i1cn = $&t_a_i1cn
alterparam a_q1cp = $&t_a_q1cp
alterparam a_q1cn = $&t_a_q1cn
alterparam a_i2cp = $&t_a_i2cp
alterparam a_i2cn = $&t_a_i2cn
alterparam a_q2cp = $&t_a_q2cp
alterparam a_q2cn = $&t_a_q2cn
alterparam n_gip = $&t_n_gip
alterparam n_gin = $&t_n_gin
alterparam n_aip = $&t_n_aip
alterparam n_ain = $&t_n_ain
alterparam n_gqp = $&t_n_gqp
alterparam n_gqn = $&t_n_gqn
alterparam n_aqp = $&t_n_aqp
alterparam n_aqn = $&t_n_aqn
alterparam n_if_ip = $&t_n_if_ip
alterparam n_if_in = $&t_n_if_in
alterparam n_if_qp = $&t_n_if_qp
alterparam n_if_qn = $&t_n_if_qn
alterparam n_i1cp = $&t_n_i1cp
alterparam n_i1cn = $&t_n_i1cn
alterparam n_q1cp = $&t_n_q1cp
alterparam n_q1cn = $&t_n_q1cn
alterparam n_i2cp = $&t_n_i2cp
alterparam n_i2cn = $&t_n_i2cn
alterparam n_q2cp = $&t_n_q2cp
alterparam n_q2cn = $&t_n_q2cn
alterparam ifamp = 0.0894
reset
* run 2: -20 dBm per tone per channel (IM3 slope)
save outp_a outn_a outp_n outn_n
tran 0.5p 28n 0 1p
write aux_m20.raw outp_a outn_a outp_n outn_n
.endc
.end
