model_leak -- the model's leakage vectors, DAC bit weights and mute ratio, one 24 GHz run
*
* Written by benches/model.py into the run folder, with the configuration's header (kit models,
* corner, seed) and cells (the netlist that signoff gives: the core extracted once drawn).
* Circuit: every block of the top netlist that touches the LO or rf+-: bias, lo_buf x2 (en from the
* logic's kit inverter), lo_rep x2 into the detector's gates, if_net x2 with the IF pads terminated
* in 50 ohm per leg (IF off), core, trim_dac x2 (an ammeter in each output line), the detector as
* the tap on rf+-, and the L-match load. Codes through kit buffers, one a bit, from bench sources.
* 1. A DC sweep of vcode: code 0, then each bit alone (both DACs at once): the differential DAC
*    current I(outn) - I(outp) at each, from which the bit weights come (iris/params.py).
* 2. Transient, LO bin of the differential load voltage over 12 LO periods in each segment (the
*    core_offset bench's segments, and a fourth, muted):
*      L0     codes (0, 0)                       window 2.6 ns
*      L_I    I at +32 (b5) from 3.2 ns          window 3.6 ns
*      L_Q    I back to 0, Q at +32 from 4.2 ns  window 4.6 ns
*      L_M    Q back to 0 and en low (mute) from 5.2 ns: codes (0, 0) muted, window 5.6 ns
*    L0 waits 2.6 ns for the LO's start: at tt the code-zero LO bin falls from 1007 uV (0.4 ns)
*    with a 0.63 ns time constant to 193 uV (settled from 4.3 ns; the whole circuit reads 181-183
*    uV); read at 0.8 ns, as first built, it was 643 uV, and the model's codes (-1, -1) left the
*    whole circuit at -47.4 dBc where it predicted -57.2.
*             (the muted LO drops within 0.3 ns and then has a slow tail: the mute bench reads it
*             settled to 10% only 2 ns after en falls; mute x l0 stays below 1e-3 LSB here).
*    The load's envelope steps 0.15-0.2 ns after each bench edge (kit buffers, the DACs' own
*    buffers and switches, the mute's inverter); iris/params.py times each step from the envelope.
*    The detector's outputs over the whole record give its axes (iris/params.py: detector_axis):
*    the comparators load them, idle, as in operation.
* reltol 1e-3, 1 ps largest step. Against 1e-4 and 0.5 ps at tt: |L0| 643.2 / 645.0 uV, d_i
* 389.2 / 390.4 uV at -162.37 / -160.91 degrees (both DAC vectors turn 1.46 degrees together),
* h_i 3.393 at 19.57 / 3.464 at 19.95 degrees, h_q at -74.47 / -74.21 degrees, tau_det 2.47 /
* 2.51 ns, rot_deg 1.94 / 0.86 degrees, in 176 against 371 CPU-seconds (4422 against 9547 points).
* The detector's axes against a 30 ns run of det_axis's circuit (det.sp: one path, lo_buf x2 on the
* estimated quad load, lo_rep x2, the detector into both comparators, stand-in leakage steps at 6
* and 18 ns, reltol 1e-4, 17 CPU-minutes), settled: h_i 4.08 at 15.3 degrees, h_q 4.14 at -72.1
* degrees, 63% of a step in 3.2 ns with a slower tail (+10% between 6 and 12 ns after the step).
* The 1-ns segments here see the main pole: |h| 17-24% low and tau_det 2.2-2.5 ns; the axes' angles
* 2.4-4.3 degrees apart (different LO loading and estimated collector load there).
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/sources.sp"

.param lval=350p cser=100f
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias

* ---- LO: 0 dBm per phase into lo_buf and lo_rep in parallel ----------------------------------
xglo_i lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0
xglo_q lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi vcc 0 lo_ip lo_in bi_p bi_n lo_en ib_loi lo_buf
xlobq vcc 0 lo_qp lo_qn bq_p bq_n lo_en ib_loq lo_buf
xrepi vcc 0 lo_ip lo_in ri_p ri_n ib_repi lo_rep
xrepq vcc 0 lo_qp lo_qn rq_p rq_n ib_repq lo_rep
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f
xw_ri_p ri_p 0 cparasitic c=8f
xw_ri_n ri_n 0 cparasitic c=8f
xw_rq_p rq_p 0 cparasitic c=8f
xw_rq_n rq_n 0 cparasitic c=8f

* ---- mute through the top netlist's kit inverter (en high = on): muted from 3.4 ns --------------
vmute mute_src 0 pwl(0 0 5.2n 0 5.24n {vdd})
xinvm lo_en mute_src vdd 0 sg13g2_inv_1
xw_lo_en lo_en 0 cparasitic c=10f

* ---- IF off: pads terminated in 50 ohm per leg ------------------------------------------------
xgi if_ip if_in gen_diff amp=0 f=100e6 phase=0
xgq if_qp if_qn gen_diff amp=0 f=100e6 phase=90
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net
xw_gip gip 0 cparasitic c=5f
xw_gin gin 0 cparasitic c=5f
xw_gqp gqp 0 cparasitic c=5f
xw_gqn gqn 0 cparasitic c=5f

* ---- code bits: kit buffers from bench sources. vcode (DC only) selects code 0 (0) or one bit alone
* (k + 1) on both DACs for the operating-point sweep; b5 is also stepped in time for the segments.
vcode code 0 dc 0
bis0 si0 0 v = {vdd}*(abs(v(code) - 1) < 0.5 ? 1 : 0)
bis1 si1 0 v = {vdd}*(abs(v(code) - 2) < 0.5 ? 1 : 0)
bis2 si2 0 v = {vdd}*(abs(v(code) - 3) < 0.5 ? 1 : 0)
bis3 si3 0 v = {vdd}*(abs(v(code) - 4) < 0.5 ? 1 : 0)
bis4 si4 0 v = {vdd}*(abs(v(code) - 5) < 0.5 ? 1 : 0)
bis5 si5 ti5 v = {vdd}*(abs(v(code) - 6) < 0.5 ? 1 : 0)
bis6 si6 0 v = {vdd}*(abs(v(code) - 7) < 0.5 ? 1 : 0)
bqs0 sq0 0 v = {vdd}*(abs(v(code) - 1) < 0.5 ? 1 : 0)
bqs1 sq1 0 v = {vdd}*(abs(v(code) - 2) < 0.5 ? 1 : 0)
bqs2 sq2 0 v = {vdd}*(abs(v(code) - 3) < 0.5 ? 1 : 0)
bqs3 sq3 0 v = {vdd}*(abs(v(code) - 4) < 0.5 ? 1 : 0)
bqs4 sq4 0 v = {vdd}*(abs(v(code) - 5) < 0.5 ? 1 : 0)
bqs5 sq5 tq5 v = {vdd}*(abs(v(code) - 6) < 0.5 ? 1 : 0)
bqs6 sq6 0 v = {vdd}*(abs(v(code) - 7) < 0.5 ? 1 : 0)
vti5 ti5 0 pwl(0 0 3.2n 0 3.24n {vdd} 4.2n {vdd} 4.24n 0)
vtq5 tq5 0 pwl(0 0 4.2n 0 4.24n {vdd} 5.2n {vdd} 5.24n 0)
xbi0 bi0 si0 vdd 0 sg13g2_buf_1
xbi1 bi1 si1 vdd 0 sg13g2_buf_1
xbi2 bi2 si2 vdd 0 sg13g2_buf_1
xbi3 bi3 si3 vdd 0 sg13g2_buf_1
xbi4 bi4 si4 vdd 0 sg13g2_buf_1
xbi5 bi5 si5 vdd 0 sg13g2_buf_1
xbi6 bi6 si6 vdd 0 sg13g2_buf_1
xbq0 bq0 sq0 vdd 0 sg13g2_buf_1
xbq1 bq1 sq1 vdd 0 sg13g2_buf_1
xbq2 bq2 sq2 vdd 0 sg13g2_buf_1
xbq3 bq3 sq3 vdd 0 sg13g2_buf_1
xbq4 bq4 sq4 vdd 0 sg13g2_buf_1
xbq5 bq5 sq5 vdd 0 sg13g2_buf_1
xbq6 bq6 sq6 vdd 0 sg13g2_buf_1

* ---- core, DACs (ammeters in the output lines), detector tap, load ------------------------------
xcore vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xdaci vcc vdd 0 bi0 bi1 bi2 bi3 bi4 bi5 bi6 dip din ib_daci trim_dac
xdacq vcc vdd 0 bq0 bq1 bq2 bq3 bq4 bq5 bq6 dqp dqn ib_dacq trim_dac
vmip dip eip 0
vmin din ein 0
vmqp dqp eqp 0
vmqn dqn eqn 0
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f
xdet vcc vdd 0 rfp rfn ri_p ri_n rq_p rq_n di_p di_n dq_p dq_n ib_det detector
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
* the detector's outputs into both comparators, idle (clk and az low), as in operation
xw_di_p di_p 0 cparasitic c=5f
xw_di_n di_n 0 cparasitic c=5f
xw_dq_p dq_p 0 cparasitic c=5f
xw_dq_n dq_n 0 cparasitic c=5f
xcmpi vdd 0 di_n di_p 0 0 ci_p ci_n ib_cmpi comparator
xcmpq vdd 0 dq_n dq_p 0 0 cq_p cq_n ib_cmpq comparator
xlp rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln rfn vcc 0 outn rf_load_side lval={lval} cser={cser}

.control
* 1. the DACs' differential currents at code 0 and at each bit alone (vcode 0..7), both DACs at once
dc vcode 0 7 1
let dac_i = i(vmin) - i(vmip)
let dac_q = i(vmqn) - i(vmqp)
let dac_i_0 = dac_i[0]
let dac_q_0 = dac_q[0]
let dac_i_1 = dac_i[1]
let dac_q_1 = dac_q[1]
let dac_i_2 = dac_i[2]
let dac_q_2 = dac_q[2]
let dac_i_3 = dac_i[3]
let dac_q_3 = dac_q[3]
let dac_i_4 = dac_i[4]
let dac_q_4 = dac_q[4]
let dac_i_5 = dac_i[5]
let dac_q_5 = dac_q[5]
let dac_i_6 = dac_i[6]
let dac_q_6 = dac_q[6]
let dac_i_7 = dac_i[7]
let dac_q_7 = dac_q[7]
print dac_i_0 dac_q_0 dac_i_1 dac_q_1 dac_i_2 dac_q_2 dac_i_3 dac_q_3 dac_i_4 dac_q_4 dac_i_5 dac_q_5 dac_i_6 dac_q_6 dac_i_7 dac_q_7
* 2. the leakage segments
option reltol=@RELTOL@
save outp outn di_p di_n dq_p dq_n
tran 0.5p 6.12n 0 @STEP@p
write leak.raw outp outn di_p di_n dq_p dq_n
.endc
.end
