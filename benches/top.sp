top -- the whole iris_upmix on transistors: up-conversion, ripple spur, power, LO leakage
* The whole circuit (cells/iris_upmix.spice: every analog block as transistors, the calibration
* logic in d_cosim) with:
*   LO 24.125 GHz in quadrature, 0 dBm per phase from 50 ohm per leg (Q lags I by 90 degrees);
*   IF 100 MHz at -20 dBm per channel in quadrature from 50 ohm per leg (wanted sideband LO + IF);
*   the L-match load (Q = 10 shunt inductors to vcc, series MIM into 100 ohm differential);
*   vdd with a 20 mVpp, 250 MHz square ripple of 100 ps edges; vcc clean;
*   clock 250 MHz through a kit buffer; reset released; trim codes loaded through load_en
*   (code 0 on both axes until the model's calibration gives the codes at this corner).
* The IF coupling networks start at their steady state (design review R7): each channel's IF
* switches on at its first peak (gen_if in lib/sources.sp), which leaves both branches of if_net
* (one time constant, 87-89 ns at tt) settled; the gm gates' common mode and the HBTs' thermal nodes start at their
* LO-on values (the lines beside them). One analysis only: a d_cosim (Icarus) instance runs once per ngspice process.
* Window 3..23 ns (20 ns: coherent for LO +- k x 50 MHz, design review R8), after the Q channel's
* switch-on at 2.5 ns. The LO networks settle within 0.5 ns (core_cg: the conversion gain of 10 ns
* windows starting at 0.5 and 8 ns agreed within 0.003 dB); load_en applies the codes
* combinationally from the operating point on. post_top.py prints
*   cg_db      wanted sideband into 100 ohm over one IF channel's available power (-20 dBm)
*   spur_dbc   larger of LO +- 250 MHz, relative to the wanted sideband
*   power_mw   mean power drawn from vcc and vdd over the window
*   e_star_v, dac_headroom_v   the mean emitter node farthest from 0.5 V; vdd less the highest
*   leak0_dbc  the LO bin with code 0 loaded (not the calibrated leakage), and its two halves
*              lo_bin_a_dbc / lo_bin_b_dbc (must agree within 0.5 dB)
.include ../cells/iris_upmix.spice
.include lib/sources.sp

* the L-match of the core_cg bench (350 pH shunt, 100 fF series: about 100 ohm per side; see there)
.param flo=24.125e9 fif=100e6 ifamp=0.0894 lval=350p cser=100f

vcc vcc 0 {vcc}
* 1.2 V rail with its ripple: 20 mVpp square at 250 MHz, 100 ps edges
vdd vdd 0 dc {vdd} pulse({vdd-0.01} {vdd+0.01} 0 100p 100p 1.9n 4n)

xloi lo_ip lo_in gen_diff amp=0.894 f={flo} phase=0
xloq lo_qp lo_qn gen_diff amp=0.894 f={flo} phase=-90
xifi if_ip0 if_in0 gen_if amp={ifamp} f={fif} phase=0 tau=92n
xifq if_qp0 if_qn0 gen_if amp={ifamp} f={fif} phase=90 tau=92n
* The gm gates' common mode at its LO-on value (design review R7): the LO's start lifts the four gm
* gates by 0.52 mV over 0.2 ns (tt; through the gm devices' capacitances as e* starts to swing),
* which if_net's gate network (92 ns) then bleeds off through the window: -61 uV on the 10 ns mean
* of gip over 1..23 ns, about -300 ppm of the sideband over 10 ns (tt, vdd clean, thermal nodes
* preset). A common-mode step of -0.55 mV on the IF pads at the LO's start (through the 2.5 pF
* coupling, 0.96 of it reaches the gates) cancels the lift; the pads keep it as DC, which the
* coupling blocks. The PMOS gates (no lift) take -0.53 mV, 1% of the aux devices' current. With the
* step, the gm gates' 10 ns means over 3..23 ns hold within 10 uV, 18 uV over the operating point at
* tt and 7 uV at fast_hot (signoff sim, drawn core).
.param gstep=-0.55m
vsip if_ip if_ip0 pwl(0 0 0.5p 0 1.5p {gstep})
vsin if_in if_in0 pwl(0 0 0.5p 0 1.5p {gstep})
vsqp if_qp if_qp0 pwl(0 0 0.5p 0 1.5p {gstep})
vsqn if_qn if_qn0 pwl(0 0 0.5p 0 1.5p {gstep})

* clock and control inputs through kit cells on vdd (real source impedance and edges)
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
xbclk clk clk_src vdd 0 sg13g2_buf_2
vhi hi 0 {vdd}
xtie_rst rst_n hi vdd 0 sg13g2_buf_1
xtie_len load_en hi vdd 0 sg13g2_buf_1
* trim codes for load_en (two's complement, bit k of code + 128): 0 and 0 unless the run sets
* code_i and code_q (design review R3: codes +-60 with `--at code_i=60 --at code_q=-60`)
.param code_i=0 code_q=0
.func bitof(c, k) {floor((c + 128)/pwr(2, k)) - 2*floor((c + 128)/pwr(2, k + 1))}
vli6 sli6 0 {vdd*bitof(code_i, 6)}
vli5 sli5 0 {vdd*bitof(code_i, 5)}
vli4 sli4 0 {vdd*bitof(code_i, 4)}
vli3 sli3 0 {vdd*bitof(code_i, 3)}
vli2 sli2 0 {vdd*bitof(code_i, 2)}
vli1 sli1 0 {vdd*bitof(code_i, 1)}
vli0 sli0 0 {vdd*bitof(code_i, 0)}
vlq6 slq6 0 {vdd*bitof(code_q, 6)}
vlq5 slq5 0 {vdd*bitof(code_q, 5)}
vlq4 slq4 0 {vdd*bitof(code_q, 4)}
vlq3 slq3 0 {vdd*bitof(code_q, 3)}
vlq2 slq2 0 {vdd*bitof(code_q, 2)}
vlq1 slq1 0 {vdd*bitof(code_q, 1)}
vlq0 slq0 0 {vdd*bitof(code_q, 0)}
xtli6 li6 sli6 vdd 0 sg13g2_buf_1
xtli5 li5 sli5 vdd 0 sg13g2_buf_1
xtli4 li4 sli4 vdd 0 sg13g2_buf_1
xtli3 li3 sli3 vdd 0 sg13g2_buf_1
xtli2 li2 sli2 vdd 0 sg13g2_buf_1
xtli1 li1 sli1 vdd 0 sg13g2_buf_1
xtli0 li0 sli0 vdd 0 sg13g2_buf_1
xtlq6 lq6 slq6 vdd 0 sg13g2_buf_1
xtlq5 lq5 slq5 vdd 0 sg13g2_buf_1
xtlq4 lq4 slq4 vdd 0 sg13g2_buf_1
xtlq3 lq3 slq3 vdd 0 sg13g2_buf_1
xtlq2 lq2 slq2 vdd 0 sg13g2_buf_1
xtlq1 lq1 slq1 vdd 0 sg13g2_buf_1
xtlq0 lq0 slq0 vdd 0 sg13g2_buf_1

xdut vcc vdd 0 lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn rf_p rf_n clk rst_n
+ load_en li6 li5 li4 li3 li2 li1 li0 lq6 lq5 lq4 lq3 lq2 lq1 lq0
+ cal_done ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0 iris_upmix

* load: L-match per side into 50 ohm (100 ohm differential)
xlp rf_p vcc 0 outp rf_load_side lval={lval} cser={cser}
xln rf_n vcc 0 outn rf_load_side lval={lval} cser={cser}

* HBT thermal nodes at their LO-on steady state (design review R7). The operating point has the LO
* off; with it on, lo_buf's pair runs 2.8 K cooler and its tail 1.2 K warmer (rth x cth = 5-6 ns
* for Nx = 2), lo_rep's devices 0.1-0.8 K off (7-16 ns); the detector's tap is unbiased here (load_en
* high) and starts at ambient. Left to settle from the
* operating point, lo_buf's drift turned the sideband's phase by 25 mdeg between 10 ns fits at 3
* and 13 ns, and the LO bin's halves read 0.61 dB apart (tt, vdd clean, this measure); preset,
* 13 mdeg and 0.37 dB (scratch runs of this deck, drawn core). .ic holds these nodes through the operating point and frees them at t = 0.
* Values: tt, IF on, vdd clean, the final value of an exponential plus the IF's tone fitted to each
* node over 1..23 ns; at the other corners they start the nodes nearer, not at, their steady state.
.ic v(xdut.xlobi.xq1.t)=9.150 v(xdut.xlobi.xq2.t)=9.119 v(xdut.xlobi.xqt.t)=7.407
.ic v(xdut.xlobq.xq1.t)=9.132 v(xdut.xlobq.xq2.t)=9.115 v(xdut.xlobq.xqt.t)=7.408
.ic v(xdut.xrepi.xq1.t)=3.388 v(xdut.xrepi.xq2.t)=3.386 v(xdut.xrepi.xqt.t)=4.324
.ic v(xdut.xrepi.xqa3.t)=4.803 v(xdut.xrepi.xqa4.t)=4.810
.ic v(xdut.xrepq.xq1.t)=3.389 v(xdut.xrepq.xq2.t)=3.389 v(xdut.xrepq.xqt.t)=4.324
.ic v(xdut.xrepq.xqa3.t)=4.807 v(xdut.xrepq.xqa4.t)=4.807
.ic v(xdut.xcore.xqrep.t)=1.304

.control
save v(outp) v(outn) i(vcc) i(vdd) v(vdd) v(vcc) v(xdut.eip) v(xdut.ein) v(xdut.eqp) v(xdut.eqn)
+ v(xdut.gip) v(xdut.gin) v(xdut.gqp) v(xdut.gqn) v(xdut.xlobi.xq1.t) v(xdut.xlobi.xqt.t)
* reltol 1e-3 here (the configuration sets 1e-4 for the blocks): half the time points of the
* 1e-4 run on this 24 GHz circuit (4756 against 10625 points in 3 ns, 100 s against 194 s at tt)
option reltol=1e-3
tran 0.5p 23n 0 1p
write top.raw v(outp) v(outn) i(vcc) i(vdd) v(vdd) v(vcc) v(xdut.eip) v(xdut.ein) v(xdut.eqp) v(xdut.eqn)
+ v(xdut.gip) v(xdut.gin) v(xdut.gqp) v(xdut.gqn) v(xdut.xlobi.xq1.t) v(xdut.xlobi.xqt.t)
.endc
