* ==================================================================================================
* benches/core_offset.sp -- Core's code-zero LO leakage in DAC LSB
* ==================================================================================================
* Circuit, stimulus, windows and figures: the description of the benches, section 10.
* Figures: benches/post_core_offset.py, from core_offset.raw. One mismatch sample a run.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../models/ind.lib
.include lib/sources.sp

.param lval=350p cser=100f

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- bias; unused outputs into kit resistors at their consumers' diode voltage -------------------
xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri  ib_repi 0 0 rppd w=1u l=35u
xtrq  ib_repq 0 0 rppd w=1u l=35u
xtdt  ib_det  0 0 rppd w=1u l=35u
xtci  ib_cmpi 0 0 rppd w=1u l=19u
xtcq  ib_cmpq 0 0 rppd w=1u l=19u

* ---- LO: 0 dBm per phase into lo_buf (en high), each from its zero crossing ----------------------
xglo_i  lo_ip lo_in gen_diff amp=0.894 f=24.125e9 phase=0 zstart=1
xglo_q  lo_qp lo_qn gen_diff amp=0.894 f=24.125e9 phase=-90 zstart=1
xlobi   vcc 0 lo_ip lo_in bi_p bi_n hi ib_loi lo_buf
xlobq   vcc 0 lo_qp lo_qn bq_p bq_n hi ib_loq lo_buf
xw_bi_p bi_p 0 cparasitic c=10f
xw_bi_n bi_n 0 cparasitic c=10f
xw_bq_p bq_p 0 cparasitic c=10f
xw_bq_n bq_n 0 cparasitic c=10f

* ---- IF off: pads terminated in 50 ohm per leg (the generators at zero amplitude) ----------------
xgi  if_ip if_in gen_diff amp=0 f=100e6 phase=0
xgq  if_qp if_qn gen_diff amp=0 f=100e6 phase=90
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net

* ---- core, DACs through kit buffers, load --------------------------------------------------------
vhi    hi 0 {vdd}
vsi    si 0 pwl(0 0 1.1n 0 1.14n {vdd} 2.0n {vdd} 2.04n 0)  ; I at +32 from 1.1 ns to 2.0 ns
vsq    sq 0 pwl(0 0 2.0n 0 2.04n {vdd})                     ; Q at +32 from 2.0 ns
xtlo   blo 0  vdd 0 sg13g2_buf_1
xti    b5i si vdd 0 sg13g2_buf_1
xtq    b5q sq vdd 0 sg13g2_buf_1
* b0..b6: +32 is b5 alone
xdaci  vcc vdd 0 blo blo blo blo blo b5i blo eip ein ib_daci trim_dac
xdacq  vcc vdd 0 blo blo blo blo blo b5q blo eqp eqn ib_dacq trim_dac
xcore  vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xw_eip eip 0 cparasitic c=5f
xw_ein ein 0 cparasitic c=5f
xw_eqp eqp 0 cparasitic c=5f
xw_eqn eqn 0 cparasitic c=5f
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
xlp    rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln    rfn vcc 0 outn rf_load_side lval={lval} cser={cser}

.control
* reltol 1e-3 and 12-period windows 0.4 ns after each change: against 24 periods 0.5 ns after at 1e-4,
* the worst of ten samples (tt, seed 5) moved from (-33.49, -14.78) to (-34.00, -14.75) LSB, in 40
* against 120 CPU-seconds
option reltol=1e-3
save outp outn
tran 0.5p 2.92n 0 1p
write core_offset.raw outp outn
.endc
.end
