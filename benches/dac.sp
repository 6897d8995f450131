* ==================================================================================================
* benches/dac.sp -- Trim DAC: IF-referred LSB, range, output current
* ==================================================================================================
* Circuit, stimulus and figures: the description of the benches, section 9.
* DC and AC only: about 20-40 s of CPU a corner.

.include ../cells/bias.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../models/ind.lib
.include lib/sources.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- bias; unused outputs into kit resistors at their consumers' diode voltage -------------------
xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtli ib_loi  0 0 rppd w=1u l=35u
xtlq ib_loq  0 0 rppd w=1u l=35u
xtri ib_repi 0 0 rppd w=1u l=35u
xtrq ib_repq 0 0 rppd w=1u l=35u
xtd  ib_det  0 0 rppd w=1u l=35u
xtci ib_cmpi 0 0 rppd w=1u l=19u
xtcq ib_cmpq 0 0 rppd w=1u l=19u

* ---- IF: no sine (DC); the I channel's AC set in .control ----------------------------------------
xgi  if_ip if_in gen_diff amp=0 f=100e6 phase=0
xgq  if_qp if_qn gen_diff amp=0 f=100e6 phase=0
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net

* ---- core; quad bases: I steered, Q balanced (2k to the base-bias node inside the core) ----------
xcore   vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xsp     bi_p vcc 0 rppd w=1u l=30.8u  ; 8k from vcc: bi_p ~ bb + 0.1 V
xsn     bi_n 0   0 rppd w=1u l=92.3u  ; 24k to vss: bi_n ~ bb - 0.1 V
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f

* ---- DACs into the emitter nodes: I from bench bit sources, Q at code 0 --------------------------
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vb6 b6 0 dc 0
xdaci vcc vdd 0 b0 b1 b2 b3 b4 b5 b6 eip ein ib_daci trim_dac
xdacq vcc vdd 0 0 0 0 0 0 0 0 eqp eqn ib_dacq trim_dac
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f

* ---- load: ammeters in the collector lines, L-match per side -------------------------------------
vmp    rfp rfpl 0
vmn    rfn rfnl 0
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp    rfpl vcc 0 outp rf_load_side lval=350p cser=100f
xln    rfnl vcc 0 outn rf_load_side lval=350p cser=100f

* ---- DAC 3 on bench sources (R3), its own bias block ---------------------------------------------
xbias3 vcc vdd 0 u1 u2 u3 u4 u5 ib_dac3 u6 u7 u8 ok3 bias
xtu1   u1 0 0 rppd w=1u l=35u
xtu2   u2 0 0 rppd w=1u l=35u
xtu3   u3 0 0 rppd w=1u l=35u
xtu4   u4 0 0 rppd w=1u l=35u
xtu5   u5 0 0 rppd w=1u l=35u
xtu7   u7 0 0 rppd w=1u l=19u
xtu8   u8 0 0 rppd w=1u l=19u
xpu6   u6 u6 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; ib_dacq's load: trim_dac's md1
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc 0
vc6 c6 0 dc 0
xdac3 vcc vdd 0 c0 c1 c2 c3 c4 c5 c6 o3p o3n ib_dac3 trim_dac
vm3p o3p vo 0
vm3n o3n vo 0
vsw  vo  0  dc 0.5

.control
set num_threads=1
* ---- code 0 --------------------------------------------------------------------------------------
op
let vh = v(vdd)
let d = i(vmp) - i(vmn)
let em = (v(eip) + v(ein))/2
set p0 = $curplot
* ---- code +63 (b5..b0 high) ----------------------------------------------------------------------
alter vb0 dc = {$p0}.vh
alter vb1 dc = {$p0}.vh
alter vb2 dc = {$p0}.vh
alter vb3 dc = {$p0}.vh
alter vb4 dc = {$p0}.vh
alter vb5 dc = {$p0}.vh
op
let d = i(vmp) - i(vmn)
set pp = $curplot
* ---- code -64 (b6 high only) ---------------------------------------------------------------------
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vb6 dc = {$p0}.vh
op
let d = i(vmp) - i(vmn)
set pn = $curplot
* ---- code 0, AC at 100 MHz: the core's transconductance from the IF pads -------------------------
alter vb6 dc = 0
alter @v.xgi.vp[acmag] = 0.5
alter @v.xgi.vn[acmag] = 0.5
alter @v.xgi.vn[acphase] = 180
ac lin 1 100e6 100e6
let gd = (i(vmp) - i(vmn))/(v(if_ip) - v(if_in))
let gd_ms = real(gd)*1e3
let gd_phase_deg = 180/pi*cph(gd)
* ---- figures -------------------------------------------------------------------------------------
let slope = ({$pp}.d - {$pn}.d)/127
let lsb_mv = 1e3*slope/real(gd)
let up_mv = 1e3*({$pp}.d - {$p0}.d)/real(gd)
let dn_mv = -1e3*({$pn}.d - {$p0}.d)/real(gd)
let range_mv = up_mv
if dn_mv < up_mv
  let range_mv = dn_mv
end
let i_lsb_ua = slope*1e6
let e_static_v = {$p0}.em
set pac = $curplot
* ---- R3: DAC 3's current against output voltage at 0, +63, -64 -----------------------------------
dc vsw 0.35 0.70 0.005
let id0 = i(vm3n) - i(vm3p)
let ip0 = i(vm3p)
meas dc id0_05 find id0 at=0.5
meas dc ip0_05 find ip0 at=0.5
let e_d0 = vecmax(abs(id0 - id0_05))
let e_s0 = vecmax(abs(ip0 - ip0_05))
set pd0 = $curplot
alter vc0 dc = {$p0}.vh
alter vc1 dc = {$p0}.vh
alter vc2 dc = {$p0}.vh
alter vc3 dc = {$p0}.vh
alter vc4 dc = {$p0}.vh
alter vc5 dc = {$p0}.vh
dc vsw 0.35 0.70 0.005
let idp = i(vm3n) - i(vm3p)
let inp = i(vm3n)
meas dc idp_05 find idp at=0.5
meas dc inp_05 find inp at=0.5
let e_dp = vecmax(abs(idp - idp_05))
let e_sp = vecmax(abs(inp - inp_05))
set pdp = $curplot
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = {$p0}.vh
dc vsw 0.35 0.70 0.005
let idn = i(vm3n) - i(vm3p)
let ipn = i(vm3p)
meas dc idn_05 find idn at=0.5
meas dc ipn_05 find ipn at=0.5
let e_dn = vecmax(abs(idn - idn_05))
let e_sn = vecmax(abs(ipn - ipn_05))
let lsb3 = ({$pdp}.idp_05 - idn_05)/127
let ed0 = {$pd0}.e_d0
let edp = {$pdp}.e_dp
let es0 = {$pd0}.e_s0
let esp = {$pdp}.e_sp
let ed = e_dn
if ed0 > ed
  let ed = ed0
end
if edp > ed
  let ed = edp
end
let es = e_sn
if es0 > es
  let es = es0
end
if esp > es
  let es = esp
end
let dac_iv_err_lsb = ed/lsb3
let iv_se_err_lsb = es/lsb3
let lsb3_ua = lsb3*1e6
let lsb_mv = {$pac}.lsb_mv
let range_mv = {$pac}.range_mv
let up_mv = {$pac}.up_mv
let dn_mv = {$pac}.dn_mv
let gd_ms = {$pac}.gd_ms
let gd_phase_deg = {$pac}.gd_phase_deg
let i_lsb_ua = {$pac}.i_lsb_ua
let e_static_v = {$pac}.e_static_v
let iv_err_m64_lsb = e_dn/lsb3
let iv_err_0_lsb = ed0/lsb3
let iv_err_p63_lsb = edp/lsb3
print lsb_mv range_mv up_mv dn_mv gd_ms gd_phase_deg i_lsb_ua e_static_v dac_iv_err_lsb iv_err_m64_lsb iv_err_0_lsb iv_err_p63_lsb iv_se_err_lsb lsb3_ua
.endc
.end
