* ==================================================================================================
* benches/det_axis.sp -- Detector axes against the leakage they detect
* ==================================================================================================
* Circuit, stimulus, window and figures: the description of the benches, section 11.

.include ../cells/lo_buf.spice
.include ../cells/lo_rep.spice
.include ../cells/detector.spice
.include ../models/ind.lib
.include lib/sources.sp
* gleak: leakage current per V at the quad bases; lval, cser: core_cg's L-match (not final)
.param flo=24.125e9 gleak=120u lval=350p cser=100f
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- quad-base load of one Gilbert cell (the lo_buf bench's estimate) ----------------------------
.subckt quadload qp qn vcc vss
xqrep qb qb erep vss npn13G2 Nx=2  ; Vbe replica for the quad bases
rerep erep vss 333
rfeed vcc qb 280
cqb   qb vss 20p
rb1   qb qp 2k
rb2   qb qn 2k
xqa   vcc qp e1 vss npn13G2 Nx=2
xqb   vcc qn e1 vss npn13G2 Nx=2
xqc   vcc qn e2 vss npn13G2 Nx=2
xqd   vcc qp e2 vss npn13G2 Nx=2
re1   e1 vss 167
re2   e2 vss 167
xw1   qp vss cparasitic c=10f
xw2   qn vss cparasitic c=10f
.ends quadload

* ---- one whole detector path; leakage from the I (gi) or Q (gq) quad bases, or none --------------
.subckt path vcc vdd gi=0 gq=0
xgi  lip lin gen_diff amp=0.894 f={flo} phase=0
xgq  lqp lqn gen_diff amp=0.894 f={flo} phase=-90
ibi  vcc ibi 100u
ibq  vcc ibq 100u
iri  vcc iri 100u
irq  vcc irq 100u
ibd  vcc ibd 100u
xbi  vcc 0 lip lin bip bin vdd ibi lo_buf
xbq  vcc 0 lqp lqn bqp bqn vdd ibq lo_buf
xli  bip bin vcc 0 quadload
xlq  bqp bqn vcc 0 quadload
vccr vccr 0 {vcc}
xri  vccr 0 lip lin rip rin iri lo_rep lval={lval} cser={cser} c_rf=60f
xrq  vccr 0 lqp lqn rqp rqn irq lo_rep lval={lval} cser={cser} c_rf=60f
xw1  rip 0 cparasitic c=8f  ; the top netlist's wiring
xw2  rin 0 cparasitic c=8f
xw3  rqp 0 cparasitic c=8f
xw4  rqn 0 cparasitic c=8f
* rf+-: L-match per side and the core's collector capacitance (estimate)
xlp  rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln  rfn vcc 0 outn rf_load_side lval={lval} cser={cser}
xcp  rfp 0 cparasitic c=45f  ; quads and wiring, per side (estimate)
xcn  rfn 0 cparasitic c=45f
* leakage current (stands for the quads' commutated offset): into rfp, out of rfn
gli  rfn rfp bip bin {gi}
glq  rfn rfp bqp bqn {gq}
vccd vccd 0 {vcc}
xd   vccd vdd 0 rfp rfn rip rin rqp rqn oip oin oqp oqn ibd vdd detector
.ends path
xa vcc vdd path gi={gleak} gq=0  ; I leakage
xb vcc vdd path gi=0 gq={gleak}  ; Q leakage
xc vcc vdd path gi=0 gq=0        ; none: the detector's own offset

.option method=gear reltol=1e-4
.control
save v(xa.oip) v(xa.oin) v(xa.oqp) v(xa.oqn) v(xb.oip) v(xb.oin) v(xb.oqp) v(xb.oqn) v(xc.oip) v(xc.oin) v(xc.oqp) v(xc.oqn) v(xa.rfp) v(xa.rfn) v(xb.rfp) v(xb.rfn) v(xa.xd.gip) v(xa.xd.gin) v(xa.bip) v(xa.bin) i(v.xa.vccr) i(v.xa.vccd)
* detector outputs averaged over 14-16 ns, peak-to-peak readings over 15-16 ns
tran 0.5p 16n 0 0.5p
let dai = v(xa.oip)-v(xa.oin)
let daq = v(xa.oqp)-v(xa.oqn)
let dbi = v(xb.oip)-v(xb.oin)
let dbq = v(xb.oqp)-v(xb.oqn)
let dci = v(xc.oip)-v(xc.oin)
let dcq = v(xc.oqp)-v(xc.oqn)
let drfa = v(xa.rfp)-v(xa.rfn)
let drfb = v(xb.rfp)-v(xb.rfn)
let dga = v(xa.xd.gip)-v(xa.xd.gin)
let dba = v(xa.bip)-v(xa.bin)
meas tran ai avg dai from=14n to=16n
meas tran aq avg daq from=14n to=16n
meas tran bi avg dbi from=14n to=16n
meas tran bq avg dbq from=14n to=16n
meas tran ci avg dci from=14n to=16n
meas tran cq avg dcq from=14n to=16n
meas tran rfa_pp pp drfa from=15n to=16n
meas tran rfb_pp pp drfb from=15n to=16n
meas tran ga_pp pp dga from=15n to=16n
meas tran ba_pp pp dba from=15n to=16n
meas tran irep avg i(v.xa.vccr) from=14n to=16n
meas tran idet avg i(v.xa.vccd) from=14n to=16n
* leakage vectors in the detector's output plane, the detector's own offset removed
let li = ai - ci
let lq = aq - cq
let mi = bi - ci
let mq = bq - cq
* I leakage against the I axis; Q leakage against the Q axis; folded to -90..90
let rot_i_deg = 180/pi*atan(lq/li)
let rot_q_deg = 180/pi*atan(mi/mq)
let sign_i = li/abs(li)
let sign_q = mq/abs(mq)
let det_gain_i = sqrt(li*li + lq*lq)/(rfa_pp/2)
let det_gain_q = sqrt(mi*mi + mq*mq)/(rfb_pp/2)
let rf_amp_mv = 1e3*rfa_pp/2
let lo_gate_vpp = ga_pp
let lo_base_vpp = ba_pp
let icc_rep_ma = -1e3*irep/2
let icc_det_ma = -1e3*idet
let offset_i_mv = 1e3*ci
let offset_q_mv = 1e3*cq
print rot_i_deg rot_q_deg det_gain_i det_gain_q sign_i sign_q rf_amp_mv lo_gate_vpp lo_base_vpp icc_rep_ma icc_det_ma offset_i_mv offset_q_mv
.endc
.end
