aux -- OIP3 of the core with its PMOS auxiliary devices against the same core with them off
*
* Two chains of the blocks the figure needs: bias (it feeds lo_buf), lo_buf x2 (on), if_net x2,
* core, the L-match load per side (lib/sources.sp rf_load_side, lval 350 pH, cser 100 fF as in
* core_cg). Both chains use the same `core` subcircuit (the one signoff gives: the extracted core
* once it is drawn). Chain a: the core as it is. Chain n: a second instance of `core` with its four
* aux gates tied to vcc (Vsg = 0: the aux devices off), its if_net's aux outputs left on their own
* bias network. So the two chains differ only by the aux devices' share of gm and of IM3.
* LO: gen_diff 0 dBm per phase (I = cos, Q = sin). IF: gen_2t (lib/sources.sp), two tones per channel at
* 200 and 250 MHz in quadrature (I = cos, Q = -sin), each tone's EMF ifamp (peak differential)
* from 50 ohm per leg into the high-impedance input.
* Run 1: ifamp 28.3 mV (-30 dBm per tone per channel); run 2: 50.3 mV (-25 dBm) for the IM3 slope.
* Levels: at -35 dBm the aux chain's weaker product sat at -109 to -114 dBm, within 10 dB of bins
* that carry no product (LO, image: -104 to -122 dBm at reltol 1e-4), and the 1e-3 and 1e-4 runs
* disagreed by 1.5 dB on its OIP3; at -30 dBm the products are -86 to -103 dBm, and the bins that
* carry none (LO, both tones' images, the products' images) -122 to -132 dBm (tt, this deck).
* Against reltol 1e-4 at -30 dBm (tt, these sizes): OIP3 with aux 18.91 against 19.97 dBm, without
* 12.38 against 13.26, gain 6.53 against 6.71 dB; the aux chain's single products moved by up to
* 8 dB (its two sides swap), and at 1e-4 the empty bins rise to -107..-109 dBm (the adaptive step
* breaks the I/Q symmetry that the 1 ps step keeps), 1-9 dB under the aux chain's products, which
* sit 20-30 dB over the empty bins at 1e-3. So the aux chain's OIP3 is known to about 1 dB; the
* gain agrees within 0.2 dB between the two tolerances.
* Start: each tone switches on at its own first peak (lib/sources.sp: gen_2t, if_emf), which puts
* every IF coupling branch at its steady state whatever its time constant (design review R7). The
* LO networks settle in the 8 ns lead-in (20 ns windows from 4, 6, 8, 10 and 12 ns gave OIP3s
* within 0.3 dB); window: the last 20 ns (every tone on the 50 MHz grid after demodulation by
* exactly f_LO).
* benches/post_aux.py prints oip3_dbm, oip3_noaux_dbm, oip3_gain_db, cg_aux_db, cg_noaux_db,
* im3_slope, im3_slope_noaux, and each side's intercept.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../models/ind.lib
.include lib/sources.sp

.param ifamp=0.028275
.csparam ifamp={ifamp}


vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ======== chain a: the core with its aux devices ==================================================
* bias; the outputs not used here end in kit resistors near their consumers' diode voltage
xbias_a vcc vdd 0 iloi_a iloq_a irpi_a irpq_a idet_a idci_a idcq_a icpi_a icpq_a ok_a bias
xtri_a irpi_a 0 0 rppd w=1u l=35u
xtrq_a irpq_a 0 0 rppd w=1u l=35u
xtdt_a idet_a 0 0 rppd w=1u l=35u
xtci_a icpi_a 0 0 rppd w=1u l=19u
xtcq_a icpq_a 0 0 rppd w=1u l=19u
xtdi_a vdd idci_a 0 rppd w=1u l=31u
xtdq_a vdd idcq_a 0 rppd w=1u l=31u
xglo_ia lo_ip_a lo_in_a gen_diff amp=0.894 f=24.125e9 phase=0
xglo_qa lo_qp_a lo_qn_a gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi_a vcc 0 lo_ip_a lo_in_a bi_p_a bi_n_a vdd iloi_a lo_buf
xlobq_a vcc 0 lo_qp_a lo_qn_a bq_p_a bq_n_a vdd iloq_a lo_buf
xwbip_a bi_p_a 0 cparasitic c=10f
xwbin_a bi_n_a 0 cparasitic c=10f
xwbqp_a bq_p_a 0 cparasitic c=10f
xwbqn_a bq_n_a 0 cparasitic c=10f
xgi_a if_ip_a if_in_a gen_2t amp={ifamp} phase=0
xgq_a if_qp_a if_qn_a gen_2t amp={ifamp} phase=90
xifi_a vcc 0 if_ip_a if_in_a gip_a gin_a aip_a ain_a if_net
xifq_a vcc 0 if_qp_a if_qn_a gqp_a gqn_a aqp_a aqn_a if_net
xcore_a vcc 0 gip_a gin_a aip_a ain_a gqp_a gqn_a aqp_a aqn_a bi_p_a bi_n_a bq_p_a bq_n_a
+ eip_a ein_a eqp_a eqn_a rfp_a rfn_a core
xweip_a eip_a 0 cparasitic c=5f
xwein_a ein_a 0 cparasitic c=5f
xweqp_a eqp_a 0 cparasitic c=5f
xweqn_a eqn_a 0 cparasitic c=5f
xwrfp_a rfp_a 0 cparasitic c=10f
xwrfn_a rfn_a 0 cparasitic c=10f
xlp_a rfp_a vcc 0 outp_a rf_load_side lval=350p cser=100f
xln_a rfn_a vcc 0 outn_a rf_load_side lval=350p cser=100f

* ======== chain n: the same core, its aux gates at vcc ============================================
xbias_n vcc vdd 0 iloi_n iloq_n irpi_n irpq_n idet_n idci_n idcq_n icpi_n icpq_n ok_n bias
xtri_n irpi_n 0 0 rppd w=1u l=35u
xtrq_n irpq_n 0 0 rppd w=1u l=35u
xtdt_n idet_n 0 0 rppd w=1u l=35u
xtci_n icpi_n 0 0 rppd w=1u l=19u
xtcq_n icpq_n 0 0 rppd w=1u l=19u
xtdi_n vdd idci_n 0 rppd w=1u l=31u
xtdq_n vdd idcq_n 0 rppd w=1u l=31u
xglo_in lo_ip_n lo_in_n gen_diff amp=0.894 f=24.125e9 phase=0
xglo_qn lo_qp_n lo_qn_n gen_diff amp=0.894 f=24.125e9 phase=-90
xlobi_n vcc 0 lo_ip_n lo_in_n bi_p_n bi_n_n vdd iloi_n lo_buf
xlobq_n vcc 0 lo_qp_n lo_qn_n bq_p_n bq_n_n vdd iloq_n lo_buf
xwbip_n bi_p_n 0 cparasitic c=10f
xwbin_n bi_n_n 0 cparasitic c=10f
xwbqp_n bq_p_n 0 cparasitic c=10f
xwbqn_n bq_n_n 0 cparasitic c=10f
xgi_n if_ip_n if_in_n gen_2t amp={ifamp} phase=0
xgq_n if_qp_n if_qn_n gen_2t amp={ifamp} phase=90
xifi_n vcc 0 if_ip_n if_in_n gip_n gin_n aip_n ain_n if_net
xifq_n vcc 0 if_qp_n if_qn_n gqp_n gqn_n aqp_n aqn_n if_net
xcore_n vcc 0 gip_n gin_n vcc vcc gqp_n gqn_n vcc vcc bi_p_n bi_n_n bq_p_n bq_n_n
+ eip_n ein_n eqp_n eqn_n rfp_n rfn_n core
xweip_n eip_n 0 cparasitic c=5f
xwein_n ein_n 0 cparasitic c=5f
xweqp_n eqp_n 0 cparasitic c=5f
xweqn_n eqn_n 0 cparasitic c=5f
xwrfp_n rfp_n 0 cparasitic c=10f
xwrfn_n rfn_n 0 cparasitic c=10f
xlp_n rfp_n vcc 0 outp_n rf_load_side lval=350p cser=100f
xln_n rfn_n vcc 0 outn_n rf_load_side lval=350p cser=100f

.control
* reltol 1e-3 (the configuration sets 1e-4): compared at -30 dBm per tone on this bench (window
* 8..28 ns, the core of the first cut's sizes), OIP3 with aux 15.84 against 16.04 dBm at 1e-4,
* without 12.44 against 12.79 dBm, gain 3.40 against 3.25 dB; CPU for both levels 324 s at 1e-3
* against about 1020 s at 1e-4. A maximum step of 2 ps instead of 1 ps (36% fewer points) moved
* the OIP3s by 0.9 to 1.4 dB and lifted the LO and image bins from -117..-133 to -85..-95 dBm:
* kept 1 ps.
option reltol=1e-3
* run 1: -30 dBm per tone per channel (window: the last 20 ns)
save outp_a outn_a outp_n outn_n
tran 0.5p 28n 0 1p
write aux_m30.raw outp_a outn_a outp_n outn_n
* run 2: -25 dBm per tone per channel
alterparam ifamp = 0.050281
reset
* reset reloads the configuration's options: set reltol again
option reltol=1e-3
save outp_a outn_a outp_n outn_n
tran 0.5p 28n 0 1p
write aux_m25.raw outp_a outn_a outp_n outn_n
.endc
.end
