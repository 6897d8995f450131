model_det -- the detector's settled axes: the check run behind the leakage run's fitted axes
*
* Not run by the model bench (17 CPU-minutes at tt): the run that leak.sp's comments compare with,
* at T1 = 6, T2 = 18, TEND = 30 ns, RELTOL 1e-4, STEP 0.5 ps, with the configuration's header and
* cells substituted for @HEADER@ and @NETLIST@ (as benches/model.py writes them) and ngspice run in
* that folder. The settled levels (the last ns of each segment) give h = the two equations
* Re{conj(h) A_k} = v_k - v_0 of the two injections.
* The det_axis bench's circuit, one path: LO I and Q from gen_diff (0 dBm per phase, 50 ohm per
* leg) into lo_buf x2 (en high; its estimated quad-base load, det_axis's quadload) and lo_rep x2 in
* parallel, lo_rep into the detector's gates; rf+-: the L-match load per side with the quads'
* collector capacitance estimated as 45 fF per side; the detector's outputs into both comparators,
* idle (clk and az low), as in operation; every ib from the bias block.
* Leakage stand-in: a bench current into rf+-, proportional to the differential voltage at lo_buf's
* I outputs from T1 = @T1@ ns, then at its Q outputs from T2 = @T2@ ns (none before T1).
* The detector axes are taken against the envelope of the differential load voltage (outp - outn),
* the model's A, measured in this run, so the stand-in's own phase and the estimated collector
* capacitance fall out: only the detector's response to A counts.
* Saved: the load, rf+-, the detector's outputs and the I comparator's preamp outputs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/lib/sources.sp"
.param flo=24.125e9 gleak=120u lval=350p cser=100f
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- quad-base load of one Gilbert cell (det_axis's estimate) ------------------------------------
.subckt quadload qp qn vcc vss
xqrep qb qb erep vss npn13G2 Nx=2
rerep erep vss 333
rfeed vcc qb 280
cqb qb vss 20p
rb1 qb qp 2k
rb2 qb qn 2k
xqa vcc qp e1 vss npn13G2 Nx=2
xqb vcc qn e1 vss npn13G2 Nx=2
xqc vcc qn e2 vss npn13G2 Nx=2
xqd vcc qp e2 vss npn13G2 Nx=2
re1 e1 vss 167
re2 e2 vss 167
xw1 qp vss cparasitic c=10f
xw2 qn vss cparasitic c=10f
.ends quadload

xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
* the DACs' references end in a diode-connected PMOS as in trim_dac (the dac bench's stand-in)
xpdi ib_daci ib_daci vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u
xpdq ib_dacq ib_dacq vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u

xgi lo_ip lo_in gen_diff amp=0.894 f={flo} phase=0
xgq lo_qp lo_qn gen_diff amp=0.894 f={flo} phase=-90
xlobi vcc 0 lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq vcc 0 lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf
xli bi_p bi_n vcc 0 quadload
xlq bq_p bq_n vcc 0 quadload
xrepi vcc 0 lo_ip lo_in ri_p ri_n ib_repi lo_rep
xrepq vcc 0 lo_qp lo_qn rq_p rq_n ib_repq lo_rep
xw_ri_p ri_p 0 cparasitic c=8f
xw_ri_n ri_n 0 cparasitic c=8f
xw_rq_p rq_p 0 cparasitic c=8f
xw_rq_n rq_n 0 cparasitic c=8f

* ---- rf+-: L-match per side, the core's collector capacitance (estimate), wiring ----------------
xlp rfp vcc 0 outp rf_load_side lval={lval} cser={cser}
xln rfn vcc 0 outn rf_load_side lval={lval} cser={cser}
xcp rfp 0 cparasitic c=45f
xcn rfn 0 cparasitic c=45f
xw_rfp rfp 0 cparasitic c=10f
xw_rfn rfn 0 cparasitic c=10f
* leakage stand-in (bench stimulus): into rfp, out of rfn
vsi si 0 pwl(0 0 @T1@n 0 {@T1@n + 20p} 1 @T2@n 1 {@T2@n + 20p} 0)
vsq sq 0 pwl(0 0 @T2@n 0 {@T2@n + 20p} 1)
bleak rfn rfp i = {gleak}*(v(si)*(v(bi_p) - v(bi_n)) + v(sq)*(v(bq_p) - v(bq_n)))

* ---- detector into both comparators, idle --------------------------------------------------------
xdet vcc vdd 0 rfp rfn ri_p ri_n rq_p rq_n di_p di_n dq_p dq_n ib_det vdd detector
xw_di_p di_p 0 cparasitic c=5f
xw_di_n di_n 0 cparasitic c=5f
xw_dq_p dq_p 0 cparasitic c=5f
xw_dq_n dq_n 0 cparasitic c=5f
xcmpi vdd 0 di_n di_p 0 0 ci_p ci_n ib_cmpi comparator
xcmpq vdd 0 dq_n dq_p 0 0 cq_p cq_n ib_cmpq comparator

.control
option reltol=@RELTOL@
save outp outn rfp rfn di_p di_n dq_p dq_n xcmpi.pop xcmpi.pon
tran 0.5p @TEND@n 0 @STEP@p
write det.raw outp outn rfp rfn di_p di_n dq_p dq_n xcmpi.pop xcmpi.pon
.endc
.end
