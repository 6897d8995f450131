* ==================================================================================================
* benches/cmp_offset.sp -- Comparator trip point, gain and decision time
* ==================================================================================================
* Circuit, sequence and figures: the description of the benches, section 14.
* One mismatch sample a run.

.include ../cells/comparator.spice
* mc_mm_switch marks a deck that needs the kit's statistical models (the models do not read it)
.param mc_mm_switch=1
* vos: the detector's own offset, present during az; tp: one decision, 8 cycles of 4 ns
.param vcm=0.65 vos=5m tp=32n t0=128n nsearch=12
vdd   vdd 0 {vdd}
vbb   vbb 0 {vdd}
ibias vbb ib 100u  ; ib, as the bias block sources it (not in vdd's current)

* ---- search accumulator (bench only): 1 pF integrator, one charge packet of +-w_k per decision
* w_k = 2 mV / 2^k; the packet flows 5-6 ns after the k-th strobe rises (clk low, SR latch holding)
vgw gw 0 pulse(0 1 {t0+5n} 100p 100p 0.9n {tp})
bacc 0 acc i = (time < {t0 + nsearch*tp - 10n} ? 1 : 0) * v(gw) * 1e-3
+ * 2e-3 * pow(0.5, max(0, floor((time - {t0})/{tp}))) * (v(outp) > 0.5*{vdd} ? -1 : 1)
cacc acc 0 1p
racc acc 0 1e15
* gain steps and the three checks at the trip point, differential, volts
vstp stp 0 pwl(0 0 40n 0 40.05n 0.1m 56n 0.1m 56.05n -0.1m 72n -0.1m 72.05n 0
+ {t0+nsearch*tp-12n} 0 {t0+nsearch*tp-11.9n} 30u {t0+nsearch*tp+18n} 30u {t0+nsearch*tp+18.1n} -30u
+ {t0+nsearch*tp+50n} -30u {t0+nsearch*tp+50.1n} 30u)

* ---- the detector's outputs: 100 ohm per side, 0.5 pF across, 0.1 pF per side, vcm 0.65 V
bsp srcp 0 v = {vcm} + 0.5*({vos} + v(acc) + v(stp))
bsn srcn 0 v = {vcm} - 0.5*({vos} + v(acc) + v(stp))
rsp srcp inp 100
rsn srcn inn 100
cd  inp inn 0.5p
cdp inp 0 0.1p
cdn inn 0 0.1p

* ---- controls, 50 ps edges (the kit's buffers): az 8 cycles; clk high for one cycle in eight
vaz az 0 pwl(0 0 4n 0 4.05n {vdd} 36n {vdd} 36.05n 0)
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p 3.95n {tp})

xc vdd 0 inp inn clk az outp outn ib comparator

.option method=gear reltol=1e-4
.control
save v(vdd) v(acc) v(outp) v(outn) v(clk) i(vdd) v(xc.pop) v(xc.pon) v(xc.q3p) v(xc.q3n)
tran 2p 584n 0 20p
let d1 = v(xc.pop) - v(xc.pon)
let d2 = v(xc.q3p) - v(xc.q3n)
meas tran g1a find d1 at=55.5n
meas tran g1b find d1 at=71.5n
meas tran g2a find d2 at=55.5n
meas tran g2b find d2 at=71.5n
meas tran g2z find d2 at=39.9n
let cmp_gain1 = (g1a - g1b)/0.2m
let cmp_gain = (g2a - g2b)/0.2m
let d63 = g2z + 0.632*(g2a - g2z)
meas tran t63 when d2=d63 cross=1 td=40n
let cmp_tau_ns = 1e9*(t63 - 40.025n)
meas tran accend find v(acc) at=500n
let trip_mv = 1e3*accend
* checks: strobes at 512 ns (trip + 30 uV), 544 ns (trip - 30 uV: outp falls) and 576 ns
* (trip + 30 uV: outp rises)
meas tran outlo find v(outp) at=547.9n
meas tran outhi find v(outp) at=579.9n
let vh = 0.5*v(vdd)[0]
meas tran tda trig v(clk) val=$&vh rise=1 td=542n targ v(outn) val=$&vh rise=1 td=542n
meas tran tdb trig v(clk) val=$&vh rise=1 td=574n targ v(outp) val=$&vh rise=1 td=574n
let t_dec_ns = 1e9*max(tda, tdb)
let vlo = 0.25*v(vdd)[0]
let vhi = 0.75*v(vdd)[0]
let check_ok = (outlo lt vlo) * (outhi gt vhi)
meas tran iavg avg i(vdd) from=160n to=192n
let idd_ua = -1e6*iavg
print trip_mv cmp_gain cmp_gain1 cmp_tau_ns t_dec_ns check_ok idd_ua
.endc
.end
