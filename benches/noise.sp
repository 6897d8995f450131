noise -- detector and comparator preamp, noise referred to the detector input (rf+-): an estimate
* ngspice has no periodic noise analysis, so this is an estimate from .noise:
*  1. .noise of detector + preamp (circuit n) with the passive mixers held in one LO phase: the I
*     switches at the LO peak (gates at their bias +- 0.09 V, the peak that lo_rep gives them), the Q
*     switches at their bias. Output: the I preamp's differential output, integrated from 1 MHz to
*     20 GHz (the preamp's pole sets the band that the latch sees).
*  2. a transient of the same circuit with its LO running (circuits a, b) for the conversion gain from
*     the LO-frequency amplitude at rf+- to the preamp output; the noise divided by it is vin_uv.
* Folded noise from around f_LO and its harmonics (the tap's own noise) is not in a static .noise;
* the figure is the estimate that the specification names.
* The transient runs at reltol 1e-3 with a 1 ps largest step: at fast_hot, against 1e-4 and 0.5 ps,
* vin_uv 44.20 / 43.57 uV, in 229 CPU-seconds against about 790 s (both on a loaded machine).
* Prints vin_uv (rms, uV at rf+-), det_gain (V/V), the I and Q axis angles (degrees, detector output
* against the phase of the LO at loip/loin and loqp/loqn), and out_noise_uv at the preamp output.
.include ../cells/detector.spice
.include ../cells/comparator.spice
.include ../models/ind.lib
.include lib/sources.sp
.param flo=24.125e9 arf=10m
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- circuit n: static switches for .noise; rf+- at vcc through 25 ohm (the source's impedance)
vrfn rfcm vcc dc 0 ac 1
rnp rfcm nrfp 25
rnn vcc nrfn 25
* LO pins held by 10 kohm to ground (as the lo_rep outputs' DC return); the gates are moved off their
* bias by noiseless currents through the detector's 19 kohm gate resistors: +-0.09 V on the I gates
inp1 nlip 0 0
xdn vcc vdd 0 nrfp nrfn nlip nlin nlqp nlqn noip noin noqp noqn nibd detector
rn1 nlip 0 10k
rn2 nlin 0 10k
rn3 nlqp 0 10k
rn4 nlqn 0 10k
ign1 0 xdn.gip 4.6u
ign2 xdn.gin 0 4.6u
ibdn vcc nibd 100u
ibcn vdd nibc 100u
xcn vdd 0 noip noin 0 0 ncpi ncni nibc comparator

* ---- circuits a (rf in phase with the I LO) and b (rf in phase with the Q LO): conversion gain
* LO: lo_rep's outputs as generators, 0.44 V peak-to-peak differential EMF from 150 ohm differential:
* about 0.35 Vpp at the gates, what lo_rep delivers in det_axis at tt
.subckt detpre vcc vdd rfph=0
brf rfe 0 v = {arf}*cos(2*pi*{flo}*time + {rfph}*pi/180)
erp rfpe vcc rfe 0 0.5
ern rfne vcc rfe 0 -0.5
rrp rfpe rfp 25
rrn rfne rfn 25
xloi loip loin gen_diff amp=0.22 f={flo} phase=0 rs=75
xloq loqp loqn gen_diff amp=0.22 f={flo} phase=-90 rs=75
rl1 loip 0 10k
rl2 loin 0 10k
rl3 loqp 0 10k
rl4 loqn 0 10k
ibd vcc ibd 100u
ibc vdd ibc 100u
xd vcc vdd 0 rfp rfn loip loin loqp loqn oip oin oqp oqn ibd detector
xc vdd 0 oip oin 0 0 cpi cni ibc comparator
.ends detpre
xa vcc vdd detpre rfph=0
xb vcc vdd detpre rfph=-90

.option method=gear reltol=1e-4
.control
noise v(xcn.pop,xcn.pon) vrfn dec 20 1e6 2e10
setplot noise2
let out_noise_uv = 1e6*onoise_total
save v(xa.oip) v(xa.oin) v(xa.oqp) v(xa.oqn) v(xb.oip) v(xb.oin) v(xb.oqp) v(xb.oqn) v(xa.xc.pop) v(xa.xc.pon)
option reltol=1e-3
tran 0.5p 24n 0 1p
let dai = v(xa.oip)-v(xa.oin)
let daq = v(xa.oqp)-v(xa.oqn)
let dbi = v(xb.oip)-v(xb.oin)
let dbq = v(xb.oqp)-v(xb.oqn)
let dpre = v(xa.xc.pop)-v(xa.xc.pon)
meas tran ai avg dai from=20n to=24n
meas tran aq avg daq from=20n to=24n
meas tran bi avg dbi from=20n to=24n
meas tran bq avg dbq from=20n to=24n
meas tran apre avg dpre from=20n to=24n
let det_gain = sqrt(ai*ai + bi*bi)/10m
let det_gain_q = sqrt(aq*aq + bq*bq)/10m
let gain_pre_rf = abs(apre)/10m
* out(phi) = G cos(phi - axis): a = G cos(axis), b = out(-90) = -G sin(axis)
let zi = ai + j(-bi)
let zq = aq + j(-bq)
let axis_i_deg = 180/pi*ph(zi)
let axis_q_deg = 180/pi*ph(zq) + 90
let vin_uv = noise2.out_noise_uv/gain_pre_rf
print noise2.out_noise_uv det_gain det_gain_q gain_pre_rf axis_i_deg axis_q_deg vin_uv
.endc
.end
