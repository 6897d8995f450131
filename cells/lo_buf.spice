* ==================================================================================================
* cells/lo_buf.spice -- 24.125 GHz CML LO buffer with mute
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 2.

.include ../models/ind.lib
.subckt lo_buf vcc vss inp inn outp outn en ib

* ---- input: on-chip 50 ohm per leg to an AC-grounded common mode --------------------------
* vcm = 0.83 vcc (1.49 V tt): keeps the tail's Vce at 0.36 V at slow_cold (measured; 0.45 V was the aim) while the pair's
* peak forward Vbc stays <= 0.35 V (collector at vcc - I*R on the on side).
xrt1 inp vcm vss rppd w=4u   l=0.5u  ; 50 ohm termination, leg p (w=4u for 2 mA pulses of base current and EM)
xrt2 inn vcm vss rppd w=4u   l=0.5u  ; 50 ohm termination, leg n
xrc1 vcc vcm vss rppd w=0.5u l=17u   ; 2.9k: divider top, 100 uA across the divider
xrc2 vcm vss vss rppd w=0.5u l=85u   ; 14.3k: divider bottom (ratio 0.83)
xccm vcm vss cap_cmim w=30u l=30u    ; 1.35 pF: AC ground of the terminations, |Z| = 5 ohm at f_LO

* ---- switching pair -----------------------------------------------------------------------
* Nx=2: 2 mA per emitter at the peak of the 4 mA tail, just below the fT peak (2-3 mA/emitter).
xq1 cn inp ce vss npn13G2 Nx=2  ; pair device, leg p (collector drives outn: inverting)
xq2 cp inn ce vss npn13G2 Nx=2  ; pair device, leg n
* neutralisation: same device, emitter tied to base (never conducts), so its Cbc tracks the pair's
* Cbc over corners and bias; base on the opposite input cancels the feed-through in mute and the
* Miller capacitance when on.
xqn1 cn inn inn vss npn13G2 Nx=2  ; dummy: Cbc from inn onto cn cancels xq1's inp->cn
xqn2 cp inp inp vss npn13G2 Nx=2  ; dummy: Cbc from inp onto cp cancels xq2's inn->cp

* ---- loads: R with series shunt-peaking L ------------------------------------------------
* R = 110 ohm: 4 mA x 110 ohm = 0.44 V differential peak at the collectors (hard-switched);
* L = 300 pH against ~75 fF per side (coupled load, pair and dummy Ccs/Cbc, L and R parasitics):
* m = L/(R^2 C) ~ 0.33, flat to ~30 GHz.
xrl1 vcc lp1 vss rppd w=4u l=1.4u  ; 110 ohm load, side p (w=4u: 4 mA peak, EM)
xrl2 vcc ln1 vss rppd w=4u l=1.4u  ; 110 ohm load, side n
xlp  lp1 cp vss ind_q10 l=300p     ; shunt peaking, side p (estimate, models/ind.lib)
xln  ln1 cn vss ind_q10 l=300p     ; shunt peaking, side n
xwc1 cp vss cparasitic c=8f        ; wiring, collector to coupling cap, per side (estimate)
xwc2 cn vss cparasitic c=8f

* ---- output coupling into the quad bases -----------------------------------------------
* 200 fF against ~50 fF of quad bases and wiring: 80% of the collector swing reaches the bases;
* with the core's base-bias resistor the high-pass corner sits far below f_LO.
xcc1 cp outp cap_cmim w=11.5u l=11.5u  ; 200 fF coupling, side p
xcc2 cn outn cap_cmim w=11.5u l=11.5u  ; 200 fF coupling, side n

* ---- tail: degenerated mirror of ib ------------------------------------------------------
* Reference 100 uA in Nx=1 (density 0.1 mA/emitter), tail 4 mA in Nx=4 (1 mA/emitter):
* I_ref*R_ref = I_tail*R_tail + dVbe (+ base-feed drop): 100u*2k = 4m*24 + 85 mV (dVbe from the
* model at these densities, incl. emitter resistance). The resistors are one type; dVbe is PTAT and
* takes a share of the reference drop, which the bias's mix of CTAT and PTAT units allows for: the
* swing at the quad bases, not I x R_load, is what the mix holds (0.856 / 0.864 / 0.817 Vpp diff at
* tt / slow_cold / fast_hot, lo_buf bench).
xqr  ib ib er vss npn13G2 Nx=1       ; reference diode; ib pin sits near 0.95 V (tt)
xrer er vss vss rppd w=0.5u l=3.75u  ; ~2k reference degeneration (0.2 V)
xrb  ib nbt vss rppd w=0.5u l=3u     ; ~1.6k base feed: drops the tail's base current as xrer
                                     ; drops the reference's
xqt  ce nbt et vss npn13G2 Nx=4     ; tail, 4 mA = 1 mA/emitter, Vce 0.36 V at slow_cold (measured)
xret et ets vss rppd w=10u l=0.5u   ; ~21 ohm tail degeneration, w=10u for 4 mA; with the switch's
                                    ; Ron below it the tail keeps its 24 ohm current (3.96 mA, tt)
* mute: en (vdd logic level, high = on) gates an NMOS switch under the tail's degeneration; en low
* opens the tail's emitter, which leaves the tail nothing but the switch's leakage at every corner
* (a PMOS pulling the tail base down stops at |Vtp| plus overdrive, 0.64 V at ss 105 C, where the
* tail still passed ~40 uA). The base network stays biased in mute, so the unmute waits only for
* the gate's edge (the top's mute driver is sized for this gate).
* 160 um: Ron ~3 ohm, an eighth of the degeneration, so the tail moves within 1.6% of the
* switchless mirror over the corners and crossings (lo_buf bench); gate ~0.4 pF, the load the
* top's mute driver is sized for.
xmt ets en vss vss sg13_lv_nmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.88u pd=330.88u
.ends lo_buf
