* ==================================================================================================
* benches/noise.sp -- Detector and preamp noise referred to rf+- (estimate)
* ==================================================================================================
* Method, circuits, windows and figures: the description of the benches, section 13.

.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/comparator.spice
.include ../models/ind.lib
.include lib/sources.sp
.param flo=24.125e9 arf=10m
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ---- circuit n: static switches for .noise; rf+- at vcc through 25 ohm (the source's impedance) --
vrfn rfcm vcc dc 0 ac 1
rnp  rfcm nrfp 25
rnn  vcc nrfn 25
inp1 nlip 0 0
xdn  vcc vdd 0 nrfp nrfn nlip nlin nlqp nlqn noip noin noqp noqn nibd detector
rn1  nlip 0 10k         ; LO pins: the lo_rep outputs' DC return
rn2  nlin 0 10k
rn3  nlqp 0 10k
rn4  nlqn 0 10k
ign1 0 xdn.gip 4.6u     ; noiseless: +-0.09 V on the I gates through the 19 kohm gate resistors
ign2 xdn.gin 0 4.6u
xcn  vdd 0 noip noin 0 0 ncpi ncni nibc comparator
* the detector's and the comparator's currents from the bias block, as in the top netlist: its PTAT
* units move with rppd and temperature, and the detector's output common mode with them (a fixed
* 100 uA here read the preamp's gain 1.7 at ff MOS with wcs passives, where the bias block gives 4.2
* to the cell before its bleed; 5.7 against 0.8 at ss, 105 C, low supplies)
xbn  vcc vdd 0 nlo1 nlo2 nre1 nre2 nbd nda1 nda2 nbc nic2 nok bias
vmbd nbd nibd 0                 ; ammeters: circuits a and b take copies of these two currents
vmbc nbc nibc 0
xtn1 nlo1 0 0 rppd w=1u l=35u   ; unused outputs into kit resistors at their consumers' diode voltage
xtn2 nlo2 0 0 rppd w=1u l=35u
xtn3 nre1 0 0 rppd w=1u l=35u
xtn4 nre2 0 0 rppd w=1u l=35u
xtn5 nic2 0 0 rppd w=1u l=19u
xpn1 nda1 nda1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; the DACs' reference diodes
xpn2 nda2 nda2 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u

* ---- circuits a and b: conversion gain with the LO running ---------------------------------------
.subckt detpre vcc vdd ibd ibc rfph=0
brf  rfe 0 v = {arf}*cos(2*pi*{flo}*time + {rfph}*pi/180)
erp  rfpe vcc rfe 0 0.5
ern  rfne vcc rfe 0 -0.5
rrp  rfpe rfp 25
rrn  rfne rfn 25
* LO: lo_rep's outputs as generators (about 0.35 Vpp at the gates, as lo_rep in det_axis at tt)
xloi loip loin gen_diff amp=0.22 f={flo} phase=0 rs=75
xloq loqp loqn gen_diff amp=0.22 f={flo} phase=-90 rs=75
rl1  loip 0 10k
rl2  loin 0 10k
rl3  loqp 0 10k
rl4  loqn 0 10k
xd   vcc vdd 0 rfp rfn loip loin loqp loqn oip oin oqp oqn ibd detector
xc   vdd 0 oip oin 0 0 cpi cni ibc comparator
.ends detpre
* the bias block's two currents at this corner, copied: a bias block in each circuit took 395
* CPU-seconds at tt, the copies 238 (192 with the fixed 100 uA), signoff sim on a shared machine
fda vcc ida vmbd 1
fca vcc ica vmbc 1
fdb vcc idb vmbd 1
fcb vcc icb vmbc 1
xa vcc vdd ida ica detpre rfph=0    ; rf in phase with the I LO
xb vcc vdd idb icb detpre rfph=-90  ; rf in phase with the Q LO

.option method=gear reltol=1e-4
.control
* the I preamp's output from 1 MHz to 20 GHz (its pole sets the band that the latch sees)
noise v(xcn.pop,xcn.pon) vrfn dec 20 1e6 2e10
setplot noise2
let out_noise_uv = 1e6*onoise_total
save v(xa.oip) v(xa.oin) v(xa.oqp) v(xa.oqn) v(xb.oip) v(xb.oin) v(xb.oqp) v(xb.oqn) v(xa.xc.pop) v(xa.xc.pon)
* reltol 1e-3, 1 ps: at fast_hot, against 1e-4 and 0.5 ps, vin_uv 44.20 / 43.57 uV, in 229
* CPU-seconds against about 790 s (both on a loaded machine)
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
