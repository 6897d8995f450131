* ==================================================================================================
* benches/detstep.sp -- Detector and preamp settling after a 28-LSB step
* ==================================================================================================
* Circuit, stimulus, window and figures: the description of the benches, section 12.

.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/comparator.spice
.include ../models/ind.lib
.include lib/sources.sp
.param lsb=0.31m nstep=28 t0=5n flo=24.125e9
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* ---- bias currents of the detector and the I comparator -------------------------------------------
* from the bias block, as in the top netlist: its PTAT units move with
* rppd and temperature (a fixed 100 uA, as first built, hid the preamp's loss of gain at the crossings)
xbias vcc vdd 0 bt_lo1 bt_lo2 bt_re1 bt_re2 ibd bt_da1 bt_da2 ibc bt_cq bt_ok bias
xbt1 bt_lo1 0 0 rppd w=1u l=35u   ; unused outputs into kit resistors at their consumers' diode voltage
xbt2 bt_lo2 0 0 rppd w=1u l=35u
xbt3 bt_re1 0 0 rppd w=1u l=35u
xbt4 bt_re2 0 0 rppd w=1u l=35u
xbt5 bt_cq 0 0 rppd w=1u l=19u
xbt6 bt_da1 bt_da1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; the DACs' reference diodes
xbt7 bt_da2 bt_da2 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u
* ---- rf: amplitude step at t0, in phase with the I LO; DC at vcc through 25 ohm per leg ----------
brf rfe 0 v = (time > t0 ? nstep*lsb : 0) * cos(2*pi*flo*time)
erp rfpe vcc rfe 0 0.5
ern rfne vcc rfe 0 -0.5
rrp rfpe rfp 25
rrn rfne rfn 25
* ---- LO: lo_rep's outputs as generators with a DC return (0.43 Vpp at the gates, lo_rep's at tt) ---
xloi loip loin gen_diff amp=0.25 f={flo} phase=0 rs=75
xloq loqp loqn gen_diff amp=0.25 f={flo} phase=-90 rs=75
rl1  loip 0 10k
rl2  loin 0 10k
rl3  loqp 0 10k
rl4  loqn 0 10k
* ---- detector, the I comparator idle (clk and az low) on the I outputs ----------------------------
* The Q comparator, as first built, loaded only the Q outputs, which the bench does not read: without
* it, at tt, residue 0.0135 / 0.0047 LSB, tau_det 3.461 / 3.443 ns, det_gain 2.569 / 2.569, pre_gain
* 7.026 / 7.026, in 127 against 201 s (both runs side by side on a shared machine); the bias block
* since (for the currents) about doubles the time again
xd   vcc vdd 0 rfp rfn loip loin loqp loqn oip oin oqp oqn ibd vdd detector
xci  vdd 0 oip oin 0 0 cpi cni ibc comparator
.option method=gear reltol=1e-4
.control
save v(oip) v(oin) v(oqp) v(oqn) v(xci.pop) v(xci.pon)
* reltol 1e-3, 1 ps, 60 ns: against 1e-4, 0.5 ps, 75 ns (settled over 70..75 ns), at tt, residue
* 0.0047 / 0.0035 LSB, tau_det 3.44 / 3.46 ns, in 220 against 476 CPU-seconds
option reltol=1e-3
tran 0.5p 60n 0 1p
let ddet = v(oip)-v(oin)
let dpre = v(xci.pop)-v(xci.pon)
meas tran det0 avg ddet from=3n to=5n
meas tran pre0 avg dpre from=3n to=5n
* settled over 55..60 ns: 14 tau_det after the step
meas tran detend avg ddet from=55n to=60n
meas tran preend avg dpre from=55n to=60n
* t0 + 28 ns: the strobe of the first decision
meas tran pre28 avg dpre from=32.9n to=33.1n
let det63 = det0 + 0.632*(detend-det0)
meas tran t63 when ddet=det63 cross=1
let det_tau_ns = (t63 - 5n)*1e9
let step_residue_lsb = 28*abs(preend - pre28)/abs(preend - pre0)
let det_gain = abs(detend - det0)/(28*0.31e-3)
let pre_gain = abs(preend - pre0)/abs(detend - det0)
print det_tau_ns step_residue_lsb det_gain pre_gain
.endc
.end
