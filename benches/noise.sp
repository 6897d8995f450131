* ==================================================================================================
* benches/noise.sp -- Detector and preamp noise referred to rf+- (estimate)
* ==================================================================================================
* Method, circuits, windows and figures: the description of the benches, section 13.
* Figures: benches/post_noise.py, from noise_out.raw and noise_tran.raw.

.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/lo_rep.spice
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
xdn  vcc vdd 0 nrfp nrfn nlip nlin nlqp nlqn noip noin noqp noqn nibd vdd detector
rn1  nlip 0 10k         ; LO pins: the lo_rep outputs' DC return
rn2  nlin 0 10k
rn3  nlqp 0 10k
rn4  nlqn 0 10k
ign1 0 xdn.gip 5.4u     ; noiseless: +-0.106 V on the I gates through the 19 kohm gate resistors
ign2 xdn.gin 0 5.4u
xcn  vdd 0 noip noin 0 0 ncpi ncni nibc comparator
* the detector's and the comparator's currents from the bias block, as in the top netlist: its PTAT
* units move with rppd and temperature, and the detector's output common mode with them (a fixed
* 100 uA here read the preamp's gain 1.7 at ff MOS with wcs passives, where the bias block gives 4.2
* to the cell before its bleed; 5.7 against 0.8 at ss, 105 C, low supplies)
xbn  vcc vdd 0 nlo1 nlo2 nre1 nre2 nbd nda1 nda2 nbc nic2 nok bias
vmbd nbd nibd 0                 ; ammeters: circuits a and b take copies of these currents and the four below
vmbc nbc nibc 0
* the LO path's four currents, for circuits a and b, into kit resistors at their consumers' diode
* voltage through ammeters; the Q comparator's current into one as well
vml1 nlo1 nlo1m 0
vml2 nlo2 nlo2m 0
vmr1 nre1 nre1m 0
vmr2 nre2 nre2m 0
xtn1 nlo1m 0 0 rppd w=1u l=35u
xtn2 nlo2m 0 0 rppd w=1u l=35u
xtn3 nre1m 0 0 rppd w=1u l=35u
xtn4 nre2m 0 0 rppd w=1u l=35u
xtn5 nic2 0 0 rppd w=1u l=19u
xpn1 nda1 nda1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u  ; the DACs' reference diodes
xpn2 nda2 nda2 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u

* ---- circuits a and b: conversion gain with the LO running ---------------------------------------
* The LO path as the top netlist wires it: I and Q LO at 0 dBm per phase from 50 ohm per leg on the
* LO lines, lo_buf (on, its quad-base stand-in on the outputs) and lo_rep in parallel on each line,
* lo_rep's outputs with the top's 8 fF of wiring into the detector's gates.
.subckt detpre vcc vdd ibd ibc ilo1 ilo2 ire1 ire2 rfph=0
brf  rfe 0 v = {arf}*cos(2*pi*{flo}*time + {rfph}*pi/180)
erp  rfpe vcc rfe 0 0.5
ern  rfne vcc rfe 0 -0.5
rrp  rfpe rfp 25
rrn  rfne rfn 25
xgi  lip lin gen_diff amp=0.894 f={flo} phase=0
xgq  lqp lqn gen_diff amp=0.894 f={flo} phase=-90
xbi  vcc 0 lip lin bip bin vdd ilo1 lo_buf
xbq  vcc 0 lqp lqn bqp bqn vdd ilo2 lo_buf
xqli bip bin vcc 0 quad_bases
xqlq bqp bqn vcc 0 quad_bases
xri  vcc 0 lip lin loip loin ire1 lo_rep
xrq  vcc 0 lqp lqn loqp loqn ire2 lo_rep
xw1  loip 0 cparasitic c=8f
xw2  loin 0 cparasitic c=8f
xw3  loqp 0 cparasitic c=8f
xw4  loqn 0 cparasitic c=8f
xd   vcc vdd 0 rfp rfn loip loin loqp loqn oip oin oqp oqn ibd vdd detector
xc   vdd 0 oip oin 0 0 cpi cni ibc comparator
.ends detpre
* the bias block's currents at this corner, copied (CCCS on circuit n's ammeters): a bias block in
* each circuit took 395 CPU-seconds at tt, the copies 238 (before the LO path was in a and b)
fda vcc ida vmbd 1
fca vcc ica vmbc 1
fla1 vcc ila1 vml1 1
fla2 vcc ila2 vml2 1
fra1 vcc ira1 vmr1 1
fra2 vcc ira2 vmr2 1
fdb vcc idb vmbd 1
fcb vcc icb vmbc 1
flb1 vcc ilb1 vml1 1
flb2 vcc ilb2 vml2 1
frb1 vcc irb1 vmr1 1
frb2 vcc irb2 vmr2 1
xa vcc vdd ida ica ila1 ila2 ira1 ira2 detpre rfph=0    ; rf in phase with the I LO
xb vcc vdd idb icb ilb1 ilb2 irb1 irb2 detpre rfph=-90  ; rf in phase with the Q LO

.option method=gear reltol=1e-4
.control
* the I preamp's output from 1 MHz to 20 GHz (its pole sets the band that the latch sees)
noise v(xcn.pop,xcn.pon) vrfn dec 20 1e6 2e10
setplot noise2
write noise_out.raw onoise_total
save v(xa.oip) v(xa.oin) v(xa.oqp) v(xa.oqn) v(xb.oip) v(xb.oin) v(xb.oqp) v(xb.oqn) v(xa.xc.pop) v(xa.xc.pon)
+ v(xb.xc.pop) v(xb.xc.pon) v(xa.loip) v(xa.loin) v(xa.loqp) v(xa.loqn) v(xa.xd.gip) v(xa.xd.gin)
* reltol 1e-3, 1 ps: at fast_hot, against 1e-4 and 0.5 ps, vin_uv 44.20 / 43.57 uV, in 229
* CPU-seconds against about 790 s (both on a loaded machine)
option reltol=1e-3
tran 0.5p 24n 0 1p
write noise_tran.raw v(xa.oip) v(xa.oin) v(xa.oqp) v(xa.oqn) v(xb.oip) v(xb.oin) v(xb.oqp) v(xb.oqn)
+ v(xa.xc.pop) v(xa.xc.pon) v(xb.xc.pop) v(xb.xc.pon) v(xa.loip) v(xa.loin) v(xa.loqp) v(xa.loqn)
+ v(xa.xd.gip) v(xa.xd.gin)
.endc
.end
