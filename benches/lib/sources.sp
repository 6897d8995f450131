* ==================================================================================================
* benches/lib/sources.sp -- Bench sources and loads shared by the benches
* ==================================================================================================
* Conventions (LO, IF, load) and the IF generators' start: the description of the benches,
* section 1. Bench parts, not part of the IP.

* ---- differential generator: v(p)-v(n) = amp*cos(2 pi f t + phase), EMF amp, rs per leg ----------
.subckt gen_diff p n amp=0.894 f=24.125e9 phase=0 rs=50 zstart=0
* zstart=1: zero until the waveform's first zero crossing (ton < half a period), then the same
* sinusoid: the operating point sees no LO, so no coupling capacitor starts charged to one side
.param psi  = {(phase + 90) - 180*floor((phase + 90)/180)}
.param ton  = {zstart*((180 - psi) - 180*floor((180 - psi)/180))/360/f}
.param phon = {(phase + 90 + 360*f*ton) - 360*floor((phase + 90 + 360*f*ton)/360)}
vp  ep 0 dc 0 sin(0 {amp/2} {f} {ton} 0 {phon})
vn  en 0 dc 0 sin(0 {-amp/2} {f} {ton} 0 {phon})
rp  ep cp {rs}
rn  en cn {rs}
cbp cp p 3p  ; DC block: 2.2 ohm at f_LO, tau = 0.3 ns with the 100 ohm loop
cbn cn n 3p
.ends gen_diff

* ---- L-match load of one side: shunt L to vcc, series C into 50 ohm (lval, cser: core_cg's) ------
.subckt rf_load_side rf vcc vss out lval=350p cser=100f
xl rf vcc vss ind_q10 l={lval}
xc rf out cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}
rl out vss 50
.ends rf_load_side

* ---- IF generators: DC-coupled, each tone switched on at its first peak (design review R7) -------
* tau: if_net's NMOS gate branch with the core's gates as load (tt; 146 ns slow_cold, 53 ns fast_hot)

* One tone's EMF: v(a) - v(b) = amp cos(2 pi f t + phase) from its first peak t_on on, zero before.
.subckt if_emf a b amp=0.0447 f=100e6 phase=0 tau=92n
.param wt={2*3.14159265*f*tau}
.param ton={(180 - phase - 180*floor((180 - phase)/180))/(360*f)}
.param vpk={amp*cos(3.14159265*(360*f*ton + phase)/180)}
.param dc_left={-vpk/(1 + wt*wt)}
* the sine holds its value at t_on (the peak) before t_on; the PWL cancels it until then
vs a m sin(0 {amp} {f} {ton} 0 {360*f*ton + phase + 90})
vc m b pwl(0 {-vpk} {ton + 0.5p} {-vpk} {ton + 1.5p} {dc_left})
.ends if_emf

* One tone per channel: peak differential EMF amp, v(p) - v(n) = amp cos(2 pi f t + phase).
.subckt gen_if p n amp=0.0894 f=100e6 phase=0 rs=50 tau=92n
xep ep 0 if_emf amp={amp/2} f={f} phase={phase} tau={tau}
xen en 0 if_emf amp={-amp/2} f={f} phase={phase} tau={tau}
rp ep p {rs}
rn en n {rs}
.ends gen_if

* Two tones per channel (the two-tone test), each of peak differential EMF amp.
.subckt gen_2t p n amp=0.0159 f1=200e6 f2=250e6 phase=0 rs=50 tau=92n
xep1 ep mp if_emf amp={amp/2} f={f1} phase={phase} tau={tau}
xep2 mp 0 if_emf amp={amp/2} f={f2} phase={phase} tau={tau}
xen1 en mn if_emf amp={-amp/2} f={f1} phase={phase} tau={tau}
xen2 mn 0 if_emf amp={-amp/2} f={f2} phase={phase} tau={tau}
rp ep p {rs}
rn en n {rs}
.ends gen_2t

* ---- quad-base load: a stand-in for one Gilbert cell's quad bases on lo_buf's outputs -------------
.subckt quad_bases qp qn vcc vss
* Vbe replica for the quad bases: 1.5 mA per Nx=2 device
xqrep  qb qb erep vss npn13G2 Nx=2
xrerep erep vss vss rppd w=4u l=5.1u        ; 333 ohm: replica emitter at 0.5 V
xrfeed vcc qb vss rppd w=4u l=4.3u          ; 280 ohm feed from vcc
xcqb   qb vss cap_cmim w=115u l=115u        ; 20 pF: AC ground of the base bias
xrb1   qb qp vss rppd w=1u l=7.7u           ; 2k base bias, side p
xrb2   qb qn vss rppd w=1u l=7.7u           ; 2k base bias, side n
* quads: pair A (qp, qn) on e1, pair B (qn, qp) on e2, 3 mA per pair
xqa    vcc qp e1 vss npn13G2 Nx=2
xqb    vcc qn e1 vss npn13G2 Nx=2
xqc    vcc qn e2 vss npn13G2 Nx=2
xqd    vcc qp e2 vss npn13G2 Nx=2
xre1   e1 vss vss rppd w=4u l=2.57u         ; 167 ohm tail, pair A (e ~ 0.5 V)
xre2   e2 vss vss rppd w=4u l=2.57u         ; 167 ohm tail, pair B
xw1    qp vss cparasitic c=10f              ; wiring, per side
xw2    qn vss cparasitic c=10f
.ends quad_bases
