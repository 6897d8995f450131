model_gain -- the IF path's transconductance and odd nonlinearity, through statically steered quads
*
* Written by benches/model.py into the run folder with the configuration's header and cells.
* Circuit: bias, if_net x2 (pads from gen_diff, 50 ohm per leg), core, trim_dac x2 (an ammeter in
* each output line), the L-match load per side with an ammeter in each collector line. No LO: one
* cell's quad bases are steered by bench currents of 60 uA through the core's 2 kOhm base
* resistors (+-0.12 V about the base bias), so that cell's e+ current leaves on rfp and its e- current
* on rfn; the other cell's bases stay balanced (no differential). The collector difference
* c = i(vmp) - i(vmn) then carries the steered cell's e+ minus e- current, times the quads' alpha.
* Between if_net and the core's gates, a bench VCVS in series with each gate adds a share of one
* sweep source (zero in AC): eta/2 on the + gate and -eta/2 on the - gate, eta the gate-to-pad ratio
* of that branch from the AC run, so the sweep variable is the differential IF voltage at the pads
* that the gates would see at 100 MHz, for the NMOS and the PMOS auxiliary gates together.
* Per cell (I, then Q):
*   op at code 0 and at +32 (b5): K = dc/d(DAC I(outn) - I(outp)), the collector difference per
*        unit of the DAC's differential current (a DAC current into e- acts as a higher e+ current);
*   ac at 100 MHz from that channel's pads: Gd = c / (v(if_p) - v(if_n)) and the gates' ratios;
*   dc sweep of the gate sources, pad-equivalent -0.45..0.45 V (past the 1 dB compression of the IF path, about 0.4 V): c(x), from which iris/params.py fits
*        the odd part to x + k3 x^3 + k5 x^5.
* The transconductance into the emitter nodes is Gd / K (the DAC's differential current as its
* unit): the model's gain is that times the quads' conversion of emitter current to envelope volts
* at the load, which the leakage run gives per unit of the same DAC current.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/sources.sp"
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
* the outputs not used here end in kit resistors at their consumers' diode voltage (dac bench)
xtli ib_loi 0 0 rppd w=1u l=35u
xtlq ib_loq 0 0 rppd w=1u l=35u
xtri ib_repi 0 0 rppd w=1u l=35u
xtrq ib_repq 0 0 rppd w=1u l=35u
xtd ib_det 0 0 rppd w=1u l=35u
xtci ib_cmpi 0 0 rppd w=1u l=19u
xtcq ib_cmpq 0 0 rppd w=1u l=19u

* ---- IF: gen_diff at zero amplitude (AC set in .control) ----------------------------------------
xgi if_ip if_in gen_diff amp=0 f=100e6 phase=0
xgq if_qp if_qn gen_diff amp=0 f=100e6 phase=0
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net
* sweep sources (bench): gate = if_net's output + share of xs (I) or xq (Q); gains set in .control
vxs xs 0 dc 0
vxq xq 0 dc 0
egip cgip gip xs 0 0
egin cgin gin xs 0 0
eaip caip aip xs 0 0
eain cain ain xs 0 0
egqp cgqp gqp xq 0 0
egqn cgqn gqn xq 0 0
eaqp caqp aqp xq 0 0
eaqn caqn aqn xq 0 0
xw_gip cgip 0 cparasitic c=5f
xw_gin cgin 0 cparasitic c=5f
xw_gqp cgqp 0 cparasitic c=5f
xw_gqn cgqn 0 cparasitic c=5f

* ---- core; quad bases steered by bench currents (I first) --------------------------------------
xcore vcc 0 cgip cgin caip cain cgqp cgqn caqp caqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
isip 0 bi_p dc 60u
isin bi_n 0 dc 60u
isqp 0 bq_p dc 0
isqn bq_n 0 dc 0
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f

* ---- DACs into the emitter nodes, both at the same code from bench bit sources -----------------
vb5 b5 0 dc 0
xdaci vcc vdd 0 0 0 0 0 0 b5 0 dip din ib_daci trim_dac
xdacq vcc vdd 0 0 0 0 0 0 b5 0 dqp dqn ib_dacq trim_dac
vmip dip eip 0
vmin din ein 0
vmqp dqp eqp 0
vmqn dqn eqn 0
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f

* ---- load: ammeters in the collector lines, L-match per side ------------------------------------
vmp rfp rfpl 0
vmn rfn rfnl 0
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp rfpl vcc 0 outp rf_load_side lval=350p cser=100f
xln rfnl vcc 0 outn rf_load_side lval=350p cser=100f

.control
let vh = @VDD@
* ================= I cell steered =================
op
let i_c0 = i(vmp) - i(vmn)
let i_d0 = i(vmin) - i(vmip)
print i_c0 i_d0
alter vb5 dc = @VDD@
op
let i_c32 = i(vmp) - i(vmn)
let i_d32 = i(vmin) - i(vmip)
print i_c32 i_d32
alter vb5 dc = 0
alter @v.xgi.vp[acmag] = 0.5
alter @v.xgi.vn[acmag] = 0.5
alter @v.xgi.vn[acphase] = 180
ac lin 1 100e6 100e6
let x = v(if_ip) - v(if_in)
let gd = (i(vmp) - i(vmn))/x
let eg = (v(gip) - v(gin))/x
let ea = (v(aip) - v(ain))/x
let i_gd_re = real(gd)
let i_gd_im = imag(gd)
let i_eta_g = mag(eg)
let i_eta_a = mag(ea)
print i_gd_re i_gd_im i_eta_g i_eta_a
let hg = i_eta_g/2
let ha = i_eta_a/2
let mhg = -hg
let mha = -ha
alter egip gain = $&hg
alter egin gain = $&mhg
alter eaip gain = $&ha
alter eain gain = $&mha
alter @v.xgi.vp[acmag] = 0
alter @v.xgi.vn[acmag] = 0
dc vxs -0.45 0.45 0.01
write gain_dc_i.raw i(vmp) i(vmn)
alter egip gain = 0
alter egin gain = 0
alter eaip gain = 0
alter eain gain = 0
* ================= Q cell steered =================
alter isip dc = 0
alter isin dc = 0
alter isqp dc = 60u
alter isqn dc = 60u
op
let q_c0 = i(vmp) - i(vmn)
let q_d0 = i(vmqn) - i(vmqp)
print q_c0 q_d0
alter vb5 dc = @VDD@
op
let q_c32 = i(vmp) - i(vmn)
let q_d32 = i(vmqn) - i(vmqp)
print q_c32 q_d32
alter vb5 dc = 0
alter @v.xgq.vp[acmag] = 0.5
alter @v.xgq.vn[acmag] = 0.5
alter @v.xgq.vn[acphase] = 180
ac lin 1 100e6 100e6
let x = v(if_qp) - v(if_qn)
let gd = (i(vmp) - i(vmn))/x
let eg = (v(gqp) - v(gqn))/x
let ea = (v(aqp) - v(aqn))/x
let q_gd_re = real(gd)
let q_gd_im = imag(gd)
let q_eta_g = mag(eg)
let q_eta_a = mag(ea)
print q_gd_re q_gd_im q_eta_g q_eta_a
let hg = q_eta_g/2
let ha = q_eta_a/2
let mhg = -hg
let mha = -ha
alter egqp gain = $&hg
alter egqn gain = $&mhg
alter eaqp gain = $&ha
alter eaqn gain = $&mha
alter @v.xgq.vp[acmag] = 0
alter @v.xgq.vn[acmag] = 0
dc vxq -0.45 0.45 0.01
write gain_dc_q.raw i(vmp) i(vmn)
* the I path's response over IF frequency, for the datasheet's plot (no figure of the bench)
alter egqp gain = 0
alter egqn gain = 0
alter eaqp gain = 0
alter eaqn gain = 0
alter isqp dc = 0
alter isqn dc = 0
alter isip dc = 60u
alter isin dc = 60u
alter @v.xgi.vp[acmag] = 0.5
alter @v.xgi.vn[acmag] = 0.5
alter @v.xgi.vn[acphase] = 180
ac dec 10 1e6 3e9
write gain_ac_i.raw i(vmp) i(vmn) v(if_ip) v(if_in)
.endc
.end
