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

* IF generator: DC-coupled (the IF pads hold their own DC reference), 50 ohm per leg.
* It starts the IF coupling networks at their steady state (design review R7). The operating point
* leaves each coupling capacitor charged to the source's value at t = 0 with the gate at its bias;
* the steady state wants the gate at bias + Re(H V) instead, where H = j w tau / (1 + j w tau) (times
* the capacitive divider) is the high-pass of the gate network. A step of that size per leg, 1 ps
* after t = 0, moves each gate to its steady-state value and leaves each capacitor at its own: for a
* first-order network the two agree. tau is the gate networks' time constant R_b (C_c + C_g) of
* if_net (both of its branches are built to the same tau); a constant added at the pad is blocked.
.subckt gen_if p n amp=0.0894 f=100e6 phase=0 rs=50 tau=61n
.param wt={2*3.14159265*f*tau}
.param step={0.5*amp*(wt*wt*cos(phase*3.14159265/180) - wt*sin(phase*3.14159265/180))/(1 + wt*wt)}
vp ep sp dc 0 sin(0 {amp/2} {f} 0 0 {phase+90})
vn en sn dc 0 sin(0 {-amp/2} {f} 0 0 {phase+90})
vsp sp 0 dc 0 pwl(0 0 1p {step})
vsn sn 0 dc 0 pwl(0 0 1p {-step})
rp ep p {rs}
rn en n {rs}
.ends gen_if
