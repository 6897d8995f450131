* lo_rep -- replica LO path for the detector (I or Q), IHP SG13G2, vcc rail.
*
* The detector's LO passes every stage that the leakage passes, so that its axis follows the
* leakage over corners:
*   1. a scaled copy of lo_buf: npn13G2 CML pair, rppd load with series shunt peaking, same
*      degenerated tail mirror and neutralising dummies, at 1 mA (lo_buf: 4 mA), no mute;
*   2. a copy of the detector's tap stage (stand-in until the detector lands: an npn13G2 pair with
*      resistive load and resistive tail, ~10 dB at f_LO; it must follow the detector's tap);
*   3. an RC copy of the output tank's phase at f_LO (series rppd, shunt MIM; it must follow the
*      core's L-match once that is drawn).
* The outputs drive the passive mixer gates (sg13_lv, ~30 fF per side) through the detector's
* coupling caps; their DC is the detector's (constant-Ron replica).
* Inputs sit in parallel with lo_buf's on the LO lines: no termination here, only a 5k bias to a
* common mode that copies lo_buf's (0.83 vcc), so the 50 ohm match is lo_buf's alone.
*
* Ports: vcc vss  inp inn (LO, in parallel with lo_buf)  outp outn (to the detector's gate caps)
*        ib (100 uA in, diode near 0.95 V)
* Supply (tt): 1.0 mA CML tail + 1.0 mA tap + 0.1 mA reference + 20 uA divider.
.include ../models/ind.lib
.subckt lo_rep vcc vss inp inn outp outn ib

* ---- input bias (no termination) ---------------------------------------------------------
xrt1 inp vcm vss rppd w=0.5u l=9.5u      ; 5k: bias only, negligible against lo_buf's 50 ohm
xrt2 inn vcm vss rppd w=0.5u l=9.5u      ; 5k
xrc1 vcc vcm vss rppd w=0.5u l=85u       ; 14.3k: divider top, 20 uA
xrc2 vcm vss vss rppd w=0.5u l=420u      ; 70k: divider bottom, ratio 0.83 as lo_buf's
xccm vcm vss cap_cmim w=15u l=15u        ; 340 fF: holds vcm

* ---- CML pair, lo_buf scaled ---------------------------------------------------------------
* Nx=1 at a 1 mA tail: 1 mA/emitter at the peak, as lo_buf's 4 mA in Nx=2 ... (2 mA/emitter);
* load scaled x2 against half the device and load capacitance: same pole, half the swing.
xq1 cn inp ce vss npn13G2 Nx=1           ; pair, leg p
xq2 cp inn ce vss npn13G2 Nx=1           ; pair, leg n
xqn1 cn inn inn vss npn13G2 Nx=1         ; neutralising dummy, as in lo_buf
xqn2 cp inp inp vss npn13G2 Nx=1         ; neutralising dummy
xrl1 vcc lp1 vss rppd w=2u l=1.55u       ; 220 ohm: 1 mA x 220 = 0.22 V diff peak
xrl2 vcc ln1 vss rppd w=2u l=1.55u       ; 220 ohm
xlp lp1 cp vss ind_q10 l=600p            ; shunt peaking, x2 lo_buf's against half the C
xln ln1 cn vss ind_q10 l=600p
xwc1 cp vss cparasitic c=4f              ; wiring, per side (estimate)
xwc2 cn vss cparasitic c=4f
xcc1 cp tbp cap_cmim w=8u l=8u           ; ~100 fF coupling into the tap copy
xcc2 cn tbn cap_cmim w=8u l=8u

* ---- tail: degenerated mirror of ib (as lo_buf) --------------------------------------------
* I_ref*R_ref = I_tail*R_tail + dVbe: 100u*2k = 1m*130 + ~70 mV (Nx=1 both, density 10:1)
xqr ib ib er vss npn13G2 Nx=1            ; reference diode
xrer er vss vss rppd w=0.5u l=3.75u      ; ~2k (0.2 V)
xrb ib nbt vss rppd w=0.5u l=3u          ; ~1.6k base feed (as lo_buf; no mute here)
xqt ce nbt et vss npn13G2 Nx=1           ; tail 1 mA
xret et vss vss rppd w=2u l=0.85u        ; ~130 ohm (0.13 V)

* ---- tap-stage copy ------------------------------------------------------------------------
* npn pair, 0.5 mA per side, resistive common tail (differential virtual ground, no bypass cap).
* Bases biased from ib's diode (Vbe_ref + 0.2 V) through 4k: Vbe(0.5 mA) + 1 mA*R_tt = that.
* Gain gm*Rc = 19 mS x 250 ohm = 4.8 (13.6 dB) at low frequency, ~10 dB at f_LO with the load.
xrbt1 ib tbp vss rppd w=0.5u l=7.6u      ; 4k base bias, side p
xrbt2 ib tbn vss rppd w=0.5u l=7.6u      ; 4k base bias, side n
xqa1 tcn tbp tte vss npn13G2 Nx=1        ; tap copy, side p (collector drives outn)
xqa2 tcp tbn tte vss npn13G2 Nx=1        ; tap copy, side n
xrtt tte vss vss rppd w=2u l=1.2u        ; ~170 ohm common tail: 1 mA at ~0.17 V
xrc3 vcc tcp vss rppd w=1u l=0.85u       ; 250 ohm load
xrc4 vcc tcn vss rppd w=1u l=0.85u       ; 250 ohm load

* ---- RC copy of the output tank ------------------------------------------------------------
* Series 60 ohm, shunt 20 fF per side (tau 1.2 ps, 10 deg at f_LO): placeholder for the tank's
* phase at f_LO until the core's L-match is drawn.
xrt3 tcp outp vss rppd w=2u l=0.3u       ; ~60 ohm
xrt4 tcn outn vss rppd w=2u l=0.3u
xct1 outp vss cap_cmim w=3.65u l=3.65u   ; 20 fF
xct2 outn vss cap_cmim w=3.65u l=3.65u
.ends lo_rep
