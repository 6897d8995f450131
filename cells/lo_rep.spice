* ==================================================================================================
* cells/lo_rep.spice -- Replica LO path for the leakage detector
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 3.

.include ../models/ind.lib
.subckt lo_rep vcc vss inp inn outp outn ib lval=350p cser=100f c_rf=60f ltc=0.89n

* ---- L-match phase at f_LO (reference for tuning ltc; theta_load = -atan(tlag) in radians) ----
.param w0 = {2*3.14159265*24.125e9}
.param rl_s = {w0*lval/10}
.param g_l = {rl_s/(rl_s*rl_s + w0*w0*lval*lval)}
.param b_l = {-w0*lval/(rl_s*rl_s + w0*w0*lval*lval)}
.param x_s = {1/(w0*cser)}
.param g_s = {50/(2500 + x_s*x_s)}
.param b_s = {x_s/(2500 + x_s*x_s)}
.param tlag = {(b_l + b_s + w0*c_rf)/(g_l + g_s)}

* ---- input bias (no termination) ---------------------------------------------------------
xrt1 inp vcm vss rppd w=0.5u l=9.5u  ; 5k: bias only, negligible against lo_buf's 50 ohm
xrt2 inn vcm vss rppd w=0.5u l=9.5u  ; 5k
xrc1 vcc vcm vss rppd w=0.5u l=85u   ; 14.3k: divider top, 20 uA
xrc2 vcm vss vss rppd w=0.5u l=420u  ; 70k: divider bottom, ratio 0.83 as lo_buf's
xccm vcm vss cap_cmim w=15u l=15u    ; 340 fF: holds vcm

* ---- 1. CML pair, lo_buf scaled ----------------------------------------------------------
* Nx=1 at a 0.7 mA tail (lo_buf: Nx=2 at 4 mA); load x2 lo_buf's against half the device and load
* capacitance: the same pole and peaking, a third of the swing (limiting at the 0 dBm LO).
xq1  cn inp ce  vss npn13G2 Nx=1    ; pair, leg p (collector cn: inverting, as lo_buf)
xq2  cp inn ce  vss npn13G2 Nx=1    ; pair, leg n
xqn1 cn inn inn vss npn13G2 Nx=1    ; neutralising dummy, as in lo_buf
xqn2 cp inp inp vss npn13G2 Nx=1    ; neutralising dummy
xrl1 vcc lp1 vss rppd w=2u l=1.55u  ; 220 ohm: 0.7 mA x 220 = 0.15 V per side
xrl2 vcc ln1 vss rppd w=2u l=1.55u  ; 220 ohm
xlp  lp1 cp vss ind_q10 l=600p      ; shunt peaking, x2 lo_buf's against half the C
xln  ln1 cn vss ind_q10 l=600p
xwc1 cp vss cparasitic c=4f         ; wiring, per side (estimate)
xwc2 cn vss cparasitic c=4f

* ---- tail: degenerated mirror of ib (as lo_buf) --------------------------------------------
* ib is PTAT (the bias block's, as the detector's): the CML swing (I x rppd) grows with T as the
* detector switches' subthreshold slope does, which sets the swing they need, and the tap copy's gm
* (I/Vt) holds, as the detector tap's
* I_ref*R_ref = I_tail*R_tail + dVbe: 100u*2k = 0.7m*200 + ~60 mV (Nx=1 both, density 7:1)
xqr  ib ib er vss npn13G2 Nx=1       ; reference diode
xrer er vss vss rppd w=0.5u l=3.75u  ; ~2k (0.2 V)
xrb  ib nbt vss rppd w=0.5u l=3u     ; ~1.6k base feed (as lo_buf; no mute here)
xqt  ce nbt et vss npn13G2 Nx=1      ; tail 0.7 mA
xret et vss vss rppd w=2u l=1.38u    ; ~200 ohm (0.14 V)

* ---- 2. tap-stage copy ---------------------------------------------------------------------
* input: the detector's 30 fF series coupling into the base, here from the CML collectors, with a
* 30 fF shunt MIM that divides the limited CML swing (0.26 Vpp differential at tt) to 0.11 Vpp
* differential at the bases, 28 mV peak per side (1.1 Vt: the fundamental about 12% under linear,
* 15% at fast_hot), so the output reaches 0.52 Vpp at tt and 0.41 at ss, 105 C, low supplies
xcc1 cp  tbp cap_cmim w=4.5u l=4.5u  ; 30 fF, as the detector's input coupling
xcc2 cn  tbn cap_cmim w=4.5u l=4.5u
xcs1 tbp vss cap_cmim w=4.5u l=4.5u  ; 30 fF shunt: the attenuator
xcs2 tbn vss cap_cmim w=4.5u l=4.5u
* base bias from ib's diode node (Vbe_ref + 0.2 V) through 5k, as the detector's 5k feeds
xrbt1 ib tbp vss rppd w=0.5u l=9.2u  ; 5k base bias, side p
xrbt2 ib tbn vss rppd w=0.5u l=9.2u  ; 5k base bias, side n
* pair: Nx=1 at 0.55 mA each (detector: 0.8 mA); resistive common tail (differential virtual ground)
xqa1 tcp tbp tte vss npn13G2 Nx=1  ; tap copy, side p (inverting, as the detector's xq1)
xqa2 tcn tbn tte vss npn13G2 Nx=1  ; tap copy, side n
xrtt tte vss vss rppd w=2u l=0.8u  ; ~125 ohm common tail: 1.1 mA at ~0.14 V
* cascodes, bases at vcc, as the detector's
xqa3 tap vcc tcp vss npn13G2 Nx=1  ; c b e: cascode, side p
xqa4 tan vcc tcn vss npn13G2 Nx=1  ; cascode, side n
* resonant load: ind_q10 as the detector's (1.1 nH there), here 0.89 nH: the node (cascode, wiring,
* gate network) resonates near 1.05 nH; 0.89 nH sets the replica's phase (see 3. above; the axis
* moves about 1.9 degrees per % of ltc). 2 kohm in parallel with the inductor's 1.35 kohm and the
* lossy gate network: loaded Q near 2
xltp vcc tap vss ind_q10 l={ltc}
xltn vcc tan vss ind_q10 l={ltc}
xrlp vcc tap vss rppd w=0.5u l=3.85u  ; 2 kohm
xrln vcc tan vss rppd w=0.5u l=3.85u
xw1  tap vss cparasitic c=5f          ; wiring, as the detector's tap node
xw2  tan vss cparasitic c=5f

* ---- 3. gate feed: 20 ohm per side (wiring isolation; the output tank's phase is in ltc) --------
xrsp tap outp vss rppd w=2u l=0.3u
xrsn tan outn vss rppd w=2u l=0.3u
.ends lo_rep
