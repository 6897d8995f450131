model_leak -- the model's leakage vectors, DAC bit weights and mute ratio, one 24 GHz run
*
* Written by benches/model.py into the run folder, with the configuration's header (kit models,
* corner, seed) and cells (the netlist that signoff gives: the core extracted once drawn).
* Circuit: every block of the top netlist that touches the LO or rf+-: bias, lo_buf x2 (en from the
* logic's kit inverter), lo_rep x2 into the detector's gates, if_net x2 with the IF pads terminated
* in 50 ohm per leg (IF off), core, trim_dac x2 (an ammeter in each output line), the detector as
* the tap on rf+-, and the L-match load. Codes from bench sources through 1 kOhm into 20 fF per
* bit (20 ps edges, a logic output's; the DACs' own kit cells follow): kit buffers there, as first
* built, were 56 of the deck's 388 MOS devices and 15% of its CPU time for the same figures.
* 1. A DC sweep of vcode: code 0, then each bit alone (both DACs at once): the differential DAC
*    current I(outn) - I(outp) at each, from which the bit weights come (iris/params.py).
* 2. Transient, LO bin of the differential load voltage over 12 LO periods in each segment (the
*    core_offset bench's segments, and a fourth, muted); the edges (@TI@, @TQ@, @TM@ ns) and windows
*    are benches/model.py's LEAK_* constants:
*      L0     codes (0, 0)                       window 0.6 ns
*      L_I    I at +32 (b5) from 1.1 ns          window 1.5 ns
*      L_Q    I back to 0, Q at +32 from 2.0 ns  window 2.4 ns
*      L_M    Q back to 0 and en low (mute) from 2.9 ns: codes (0, 0) muted, window 3.3 ns
*    The LO generators start at their own zero crossings (gen_diff zstart=1). Started at its crest,
*    as first built, the I LO was at full swing in the operating point: lo_buf I's pair steered to
*    one side and its 200 fF couplings charged so, then bled through the core's 2 kOhm base bias
*    (0.5 ns): the code-zero LO bin fell from 938 uV (0.4 ns) to 190 uV at 2.6 ns, where L0 then
*    had to be read. From a zero crossing it is 187 / 181.5 / 179.6 uV at 0.4 / 0.6 / 1.0 ns (tt),
*    flat to 2.6 ns.
*             (the mute driver here is the top netlist's: with an inv_1 on lo_buf's tail
*             switches, en had not fallen when L_M was read, and the mute ratio read 0.54).
*    The load's envelope steps 0.1-0.2 ns after each bench edge (the DACs' own kit cells and
*    switches, the mute's driver); iris/params.py times each step from the envelope.
*    The detector's outputs over the whole record give its axes (iris/params.py: detector_axis):
*    the comparators load them, idle, as in operation.
* This timeline against the first build's (kit buffers, crest start, segments at 3.2 / 4.2 / 5.2 ns,
* 6.12 ns) and against 2 ns segments (edges at 3 / 5 / 7 ns, 8.1 ns), tt: |L0| 182.7 / 190.3 /
* 180.8 uV; d_i 397.5 / 397.9 / 397.6 uV at -163.79 / -163.73 / -163.78 degrees; d_q 397.7 / 397.9 /
* 398.0 uV at 105.96 / 105.91 / 106.30; h_i 3.08 / 2.89 / 3.30 at -162.8 / -164.0 / -165.4; h_q 3.15
* / 2.98 / 3.40 at 106.1 / 104.8 / 106.4 degrees; tau_det 2.17 / 2.06 / 2.46 ns; in 111 / 207 / 211
* CPU-seconds (scratch runs of this deck with the CI run's tt header and netlist).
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
xglo_i lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0 zstart=1
xglo_q lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90 zstart=1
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

* ---- mute through the top netlist's driver, kit buf_4 into inv_16 (en high = on): muted from @TM@ ns
vmute mute_src 0 pwl(0 0 @TM@n 0 @TME@n {vdd})
xbufm mute_d mute_src vdd 0 sg13g2_buf_4
xinvm lo_en mute_d vdd 0 sg13g2_inv_16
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

* ---- code bits: bench sources through 1 kOhm into 20 fF. vcode (DC only) selects code 0 (0) or one bit alone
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
vti5 ti5 0 pwl(0 0 @TI@n 0 @TIE@n {vdd} @TQ@n {vdd} @TQE@n 0)
vtq5 tq5 0 pwl(0 0 @TQ@n 0 @TQE@n {vdd} @TM@n {vdd} @TME@n 0)
rbi0 si0 bi0 1k
xwbi0 bi0 0 cparasitic c=20f
rbi1 si1 bi1 1k
xwbi1 bi1 0 cparasitic c=20f
rbi2 si2 bi2 1k
xwbi2 bi2 0 cparasitic c=20f
rbi3 si3 bi3 1k
xwbi3 bi3 0 cparasitic c=20f
rbi4 si4 bi4 1k
xwbi4 bi4 0 cparasitic c=20f
rbi5 si5 bi5 1k
xwbi5 bi5 0 cparasitic c=20f
rbi6 si6 bi6 1k
xwbi6 bi6 0 cparasitic c=20f
rbq0 sq0 bq0 1k
xwbq0 bq0 0 cparasitic c=20f
rbq1 sq1 bq1 1k
xwbq1 bq1 0 cparasitic c=20f
rbq2 sq2 bq2 1k
xwbq2 bq2 0 cparasitic c=20f
rbq3 sq3 bq3 1k
xwbq3 bq3 0 cparasitic c=20f
rbq4 sq4 bq4 1k
xwbq4 bq4 0 cparasitic c=20f
rbq5 sq5 bq5 1k
xwbq5 bq5 0 cparasitic c=20f
rbq6 sq6 bq6 1k
xwbq6 bq6 0 cparasitic c=20f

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
xdet vcc vdd 0 rfp rfn ri_p ri_n rq_p rq_n di_p di_n dq_p dq_n ib_det vdd detector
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
tran 0.5p @TEND@n 0 @STEP@p
write leak.raw outp outn di_p di_n dq_p dq_n
.endc
.end
