model_cmp -- both comparators' trip points after auto-zero (the cmp_offset bench's search, shortened)
*
* Written by benches/model.py into the run folder with the configuration's header and cells.
* Each comparator's inputs come from a model of the detector's outputs (cmp_offset's: 100 ohm per
* side, 0.5 pF across and 0.1 pF per side to ground, common mode 0.65 V, a differential offset vos of
* 5 mV present during az, so the stored offset includes it, as in the calibration).
* Sequence (250 MHz cycles of 4 ns; az and clk never high together):
*   4-36 ns    az high for 8 cycles
*   48 ns on   a successive-approximation search for each trip point: 10 decisions, one every 8 cycles
*              (strobe high for one cycle), each step half the last from 0.5 mV (range +-1 mV,
*              resolution 1 uV); the step is added 5-6 ns after the strobe rises, down when outp is
*              high, up when it is low. The last decision is 304 ns after az ends (the calibration's
*              last is 288 ns after it), so the storage nodes' droop is inside the figure.
* Prints trip_i_mv, trip_q_mv: the differential input at the trip point less the input during az.
* ib: each comparator's current from the bias block, as in the top netlist.
* Largest step 100 ps (cmp_offset's 20 ps): at tt, trip 0.01400 against 0.01367 mV (within the search's
* 1 uV resolution), in 13 against 49 CPU-seconds; both at the configuration's reltol 1e-4.
.include "@HEADER@"
.include "@NETLIST@"
.param vcm=0.65 vos=5m tp=32n t0=48n nsearch=10 w0=0.5m
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* the comparators' currents from the bias block, as in the top netlist: its PTAT units move with
* rppd and temperature (a fixed 100 uA, as first built, hid the preamp's loss of gain at the crossings)
xbias vcc vdd 0 bt_lo1 bt_lo2 bt_re1 bt_re2 bt_det bt_da1 bt_da2 ibi ibq bt_ok bias
xbt1 bt_lo1 0 0 rppd w=1u l=35u   ; unused outputs into kit resistors at their consumers' diode voltage
xbt2 bt_lo2 0 0 rppd w=1u l=35u
xbt3 bt_re1 0 0 rppd w=1u l=35u
xbt4 bt_re2 0 0 rppd w=1u l=35u
xbt5 bt_det 0 0 rppd w=1u l=35u
xbt6 bt_da1 bt_da1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; the DACs' reference diodes
xbt7 bt_da2 bt_da2 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u

vgw gw 0 pulse(0 1 {t0+5n} 100p 100p 0.9n {tp})
baci 0 acci i = (time < {t0 + nsearch*tp - 10n} ? 1 : 0) * v(gw) * 1e-3
+ * 2 * {w0} * pow(0.5, max(0, floor((time - {t0})/{tp}))) * (v(outpi) > 0.5*{vdd} ? -1 : 1)
caci acci 0 1p
raci acci 0 1e15
bacq 0 accq i = (time < {t0 + nsearch*tp - 10n} ? 1 : 0) * v(gw) * 1e-3
+ * 2 * {w0} * pow(0.5, max(0, floor((time - {t0})/{tp}))) * (v(outpq) > 0.5*{vdd} ? -1 : 1)
cacq accq 0 1p
racq accq 0 1e15

bspi srcpi 0 v = {vcm} + 0.5*({vos} + v(acci))
bsni srcni 0 v = {vcm} - 0.5*({vos} + v(acci))
rspi srcpi inpi 100
rsni srcni inni 100
cdi inpi inni 0.5p
cdpi inpi 0 0.1p
cdni inni 0 0.1p
bspq srcpq 0 v = {vcm} + 0.5*({vos} + v(accq))
bsnq srcnq 0 v = {vcm} - 0.5*({vos} + v(accq))
rspq srcpq inpq 100
rsnq srcnq innq 100
cdq inpq innq 0.5p
cdpq inpq 0 0.1p
cdnq innq 0 0.1p

vaz az 0 pwl(0 0 4n 0 4.05n {vdd} 36n {vdd} 36.05n 0)
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p 3.95n {tp})

xci vdd 0 inpi inni clk az outpi outni ibi comparator
xcq vdd 0 inpq innq clk az outpq outnq ibq comparator

.control
save v(acci) v(accq) v(outpi) v(outpq)
tran 2p 370n 0 100p
meas tran acc_i find v(acci) at=365n
meas tran acc_q find v(accq) at=365n
let trip_i_mv = 1e3*acc_i
let trip_q_mv = 1e3*acc_q
print trip_i_mv trip_q_mv
.endc
.end
