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
.subckt rf_load_side rf vcc vss out lval=400p cser=60f
xl rf vcc vss ind_q10 l={lval}
xc rf out cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}
rl out vss 50
.ends rf_load_side
