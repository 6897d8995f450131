* Bench sources and loads shared by the iris_upmix benches. Not part of the IP.
*
* Conventions (every bench):
*   LO: 24.125 GHz, 0 dBm available per phase from 50 ohm per leg (100 ohm differential):
*       EMF 0.894 V peak differential, so 0.447 V peak differential across a matched 100 ohm.
*       The Q phase lags the I phase by 90 degrees: lo_i = cos(wLO t), lo_q = sin(wLO t).
*   IF: per channel, from 50 ohm per leg; amp is the peak differential EMF
*       (-20 dBm: 89.4 mV, -30 dBm: 28.3 mV, -10 dBm: 283 mV). At the high-impedance IF input
*       the whole EMF appears. if_i = cos(wIF t), if_q = -sin(wIF t): with the LO above and the
*       I and Q collector currents summed on rf+-, the wanted sideband is LO + IF.
*   Load: per side, a shunt inductor (Q = 10, models/ind.lib) from rf to vcc carries the DC,
*       a series MIM capacitor into 50 ohm (100 ohm differential). That is the L-match.
*
* The sources' DC blocks are part of the source (a real generator is AC-coupled); 3 pF is
* 2.2 ohm at f_LO and, with the 100 ohm loop, settles its start-up offset with tau = 0.3 ns.

* Differential sinusoidal generator, EMF amp (peak differential), 50 ohm per leg, AC-coupled.
* phase in degrees of a cosine: v(p)-v(n) = amp*cos(2 pi f t + phase).
.subckt gen_diff p n amp=0.894 f=24.125e9 phase=0 rs=50
vp ep 0 dc 0 sin(0 {amp/2} {f} 0 0 {phase+90})
vn en 0 dc 0 sin(0 {-amp/2} {f} 0 0 {phase+90})
rp ep cp {rs}
rn en cn {rs}
cbp cp p 3p
cbn cn n 3p
.ends gen_diff

* L-match load for one side: shunt L to vcc, series C into 50 ohm to ground.
* lval and cser are set by the design of the match (see the core's notes).
.subckt rf_load_side rf vcc vss out lval=350p cser=100f
xl rf vcc vss ind_q10 l={lval}
xc rf out cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}
rl out vss 50
.ends rf_load_side

* IF generators: DC-coupled (the IF pads hold their own DC reference), 50 ohm per leg. They start
* the IF coupling networks at their steady state (design review R7) whatever their time constants.
* Each tone's EMF is zero in the operating point and until t_on, the first peak of its cosine
* (t_on = 0 for phase 0, a quarter period for phase 90), and switches on there with a 1 ps edge. At
* a peak the waveform has no slope, so each gate, which gets the switch-on edge through its coupling
* capacitor, lands on its steady-state value bias + Re(H V): H = j w tau / (1 + j w tau) (times the
* capacitive divider) is the high-pass of the gate network, and at a peak Re(H V) = V (w tau)^2 /
* (1 + (w tau)^2). The edge is that value; a DC of V / (1 + (w tau)^2) stays at the pad, where it is
* blocked. A branch whose tau differs from the given one starts off by V / (w tau)^2 at most (13 uV
* per leg at 100 MHz, -20 dBm, tau 92 ns), against V / (w tau) (0.8 mV) for a switch-on at a zero
* crossing, the first cut's start, which left a decaying offset on the gates of the branch whose tau
* differed from the preset (design review R7). tau: 92 ns, the time constant of if_net's NMOS gate
* branch with the core's gates as load (tt, from an AC run; 146 ns slow_cold, 53 ns fast_hot); its
* PMOS branch's is 360 ns (570, 206), where the start is off by V / (w tau)^2 < 1 uV.
* Runs on core_cg's circuit with the IF at -20 dBm (28 ns, reltol 1e-3, schematic), LO bin of 10 ns
* least-squares fits sliding by 2 ns over 4..28 ns: tt (if_net's first 2 pF, preset 75 ns): 134-152
* uV with no trend (139 uV steady with the IF at zero), the gates' differential DC within 2 uV (gm)
* and 38 uV (aux, steady); with the first cut's start it fell from 775 to 622 uV, the Q gates off
* by 386 -> 327 uV (gm) and 1.85 mV (aux). fast_hot (this if_net and preset): 206-266 uV, the gm
* gates 42 -> 34 uV off (V / (w tau)^2 at tau 53 ns). What still moves in the window: the gm gates'
* common mode, kicked through Cgd when the LO starts and e* rises, decays with the gate network's
* tau (-130 uV over 12 ns at tt, -243 uV at fast_hot, the same with the IF at zero); it moves the
* gain by 0.03-0.08% over the window, and that drift of the sideband leaks into 10 ns fits of the
* LO bin 60 dB below it.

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
