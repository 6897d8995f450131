model_noise -- the detector's and I preamp's output noise: the noise bench's .noise part
*
* Written by benches/model.py into the run folder with the configuration's header and cells.
* The noise bench's circuit n, as it is there: detector + comparator preamp with the passive mixers
* held in one LO phase (the I switches at their LO peak, gates at bias +- 0.106 V from noiseless
* currents through the detector's gate resistors; the Q switches at their bias), rf+- at vcc
* through 25 ohm, the detector's and the I comparator's currents from the bias block. Output: the
* I preamp's differential output, integrated from 1 MHz to 20 GHz, and the preamp's own gain at
* 1 MHz (an AC run of the same circuit). ngspice has no periodic noise analysis: an estimate, as the noise bench's. The output
* noise over the preamp's gain is the noise at the comparator's input (the detector's output), which
* iris/params.py refers to the envelope at the load through the detector's gain |h_i|.
.include "@HEADER@"
.include "@NETLIST@"
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vrfn rfcm vcc dc 0 ac 1
rnp rfcm nrfp 25
rnn vcc nrfn 25
inp1 nlip 0 0
xdn vcc vdd 0 nrfp nrfn nlip nlin nlqp nlqn noip noin noqp noqn nibd vdd detector
rn1 nlip 0 10k
rn2 nlin 0 10k
rn3 nlqp 0 10k
rn4 nlqn 0 10k
ign1 0 xdn.gip 5.4u
ign2 xdn.gin 0 5.4u
* from the bias block, as in the top netlist: its PTAT units move with
* rppd and temperature (a fixed 100 uA, as first built, hid the preamp's loss of gain at the crossings)
xbias vcc vdd 0 bt_lo1 bt_lo2 bt_re1 bt_re2 nibd bt_da1 bt_da2 nibc bt_cq bt_ok bias
xbt1 bt_lo1 0 0 rppd w=1u l=35u   ; unused outputs into kit resistors at their consumers' diode voltage
xbt2 bt_lo2 0 0 rppd w=1u l=35u
xbt3 bt_re1 0 0 rppd w=1u l=35u
xbt4 bt_re2 0 0 rppd w=1u l=35u
xbt5 bt_cq 0 0 rppd w=1u l=19u
xbt6 bt_da1 bt_da1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; the DACs' reference diodes
xbt7 bt_da2 bt_da2 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u
xcn vdd 0 noip noin 0 0 ncpi ncni nibc comparator

* itl1 1000 (ngspice's default 100): at tt, fixed-seed sample 9, the operating point's direct Newton
* stopped at 100 iterations and gmin, source and transient stepping then failed (NaN in an HBT's
* thermal limit); 1000 iterations of the direct Newton converge there
.option method=gear reltol=1e-4 itl1=1000
.control
noise v(xcn.pop,xcn.pon) vrfn dec 20 1e6 2e10
setplot noise2
let out_noise_uv = 1e6*onoise_total
print out_noise_uv
* the preamp's gain at 1 MHz, its output over its input (the detector's output)
ac lin 1 1e6 1e6
let pre_gain = mag((v(xcn.pop) - v(xcn.pon))/(v(noip) - v(noin)))
print pre_gain
.endc
.end
