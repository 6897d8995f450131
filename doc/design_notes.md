# Design notes

## LO path and bias

- **Reference started ~0.9 us late on a ramping vcc (bias).** Cause: the start-up NMOS (W/L 1/0.5 um,
  gate at vcc/2) pulled only a few uA from a mirror gate loaded by ~3 pF of output PMOS gates, and
  the gate's capacitance to vcc kept the PMOS off while vcc rose. Fix: divider at 0.75 vcc and a
  2/0.13 um injector (~100 uA); the core is up by vcc ~1.3 V in every order (`startup`).
- **bias_ok never rose at slow_cold within 4 us.** Cause: the Schmitt trigger's rising threshold sat
  near 0.9 vdd (feedback NMOS as strong as the input stack) on top of rhigh's +45% at -40 C wcs.
  Fix: input stack 1 um, feedback devices 0.3/0.5 um (thresholds ~0.35/0.65 vdd); delay now
  ~0.15 us (fast_hot) to ~0.6 us (slow_cold) after vcc crosses its threshold.
- **vcc threshold spread 1.44-1.70 V over corners (bias).** Cause: threshold Vbe + 0.4 I0 Rv was
  mostly PTAT (0.8 V of PTAT against a 0.74 V Vbe). Fix: Rb from the Vbe node to vss adds a
  (1 + Rv/Rb) Vbe share and the PTAT share drops to 0.5 V, so the slopes cancel: 1.58-1.62 V
  (all rppd, ratios only).
- **Reference check tripped at 88% of nominal (bias).** Cause: pull-up sized for a 0.72 V drop at
  70%, but the inverter threshold is ~0.55 V, not vdd/2 of the drop. Fix: Rpu 170k -> 210k
  (trip ~75% tt, ~80% slow_cold, ~76% fast_hot, estimated from the nominal drop).
- **lo_buf tail 2.6 mA instead of 4 mA.** Cause: dVbe between the 0.1 mA/emitter reference and the
  tail at 1 mA/emitter is ~80 mV in the model (emitter resistance), not Vt ln 10 = 60 mV. Fix:
  reference degeneration 2k (0.2 V), tail 24 ohm: 3.9 mA tt.
- **Open: the reference is PTAT/rppd (constant-gm), so every ib spans 0.70x (slow_cold) to 1.41x
  (fast_hot).** lo_buf then swings 0.62 Vpp at slow_cold (limit 0.5) but draws 6.0 mA with a
  0.48 V forward pair Vbc at fast_hot; the bias draws 1.21 mA at fast_hot (0.86 mA tt). Either
  consumers degenerate against it or a CTAT share is added to the outputs.
- **The tap copy in lo_rep ran in limiting (since replaced by a copy of the detector's tap; see "Detector and replica LO")** (0.34 Vpp in, -1.3 dB "gain"), so its phase is
  a limiter's, not the small-signal tap's; and 0.2 Vpp differential reaches the estimated mixer
  gates. Both wait for the detector's tap and gate drive (R1, R2).
- **Bench note (since fixed: the DC blocks are 3 pF, tau = 0.3 ns):** gen_diff starts at a cosine peak, so its 10 pF DC blocks settled with tau = 1 ns
  into the terminations; figures taken before ~4 ns carried a 14% differential offset.

- **e* 0.439-0.615 V and 70.3 mW at fast_hot (core_cg, top).** Cause: lo_buf's tail followed the
  PTAT reference (0.70-1.41x), and the core's base-bias divider (Thevenin 0.9k) raised its node
  99 mV from slow_cold to fast_hot. Fix: a Vbe/R1 current in bias (an npn at I0 with an NMOS
  follower; the loop broken at the follower's gate gives 50-59 dB, unity gain at 98-145 MHz, 91
  degrees of phase margin at the three corners) feeding lo_buf and lo_rep at 7/8 of it plus 1/8
  PTAT: LO swing 0.851 / 0.846 / 0.823 Vpp (slow_cold / tt / fast_hot, schematic). Divider
  Thevenin cut to 0.45k: e* 0.479 / 0.499 / 0.520 V (core_cg, schematic); top at fast_hot 60.6 mW.
- **A flat I x R_load gave no flat swing (lo_buf).** Cause: the pair's switching and the peaking
  load's response at 24 GHz improve at fast_hot, so 28% PTAT left -7.4% / +8.6%. Fix: the PTAT
  share set from the swing itself (13%).
- **Reference off at slow_cold in a plain operating point (bias).** Cause: the start-up shut-off
  NMOS sensed vb, which rested at 0.58 V with nA of current and already held the injector off.
  Fix: it senses a PMOS copy of I0 into 100k rhigh.
- **Output current fell as the mirror grew (bias).** Cause: fingers of 7.25 and 19.75 um against a
  12.5 um diode (the kit's PMOS threshold depends on finger width). Fix: 12.5 um fingers, half units
  as single 6.25 um fingers.
- **Open: the bias block draws 1.63 mA from vcc at tt (1.37 slow_cold, 1.96 fast_hot)** against the
  plan's 1.2 mA; 0.8 mA of it is the DAC reference (replica bias, step, pair, mirrors).
- **Open: e* still follows vcc through the core's divider** (about 38 mV from 1.71 to 1.89 V); a
  bandgap-derived replica node would need a port on the core.

## Detector, comparators and logic

- **Tap cascodes wired base-for-emitter (detector).** Cause: `npn13G2 c b e bn` written as c, e, b;
  the pair saturated and self-heating drove the operating point into a transient start. Fix: port
  order checked against the kit's subcircuit; the cascode bases sit on vcc.
- **Detector gain 0.48 V/V, then 0.22 V/V (detector).** Cause: first the tap's output pole (300 ohm
  against about 40 fF: 40-50 degrees of lag and half the gain), then gates biased below threshold to
  force square-wave commutation: the switches' mean resistance rose so far that the 1.5 pF output
  had not settled in 12 ns. Fix: tap current 1.2 -> 1.6 mA, mixer coupling 150 -> 80 fF, gates
  biased just above threshold by a diode-connected copy of one switch at 4 A/m (Vgs about 0.57 V
  over the mixer's DC level): 1.0 V/V with C_d = 1.5 pF.
- **tau_det 8 ns, step residue 0.92 LSB at the strobe (detstep, tt).** Cause: the switches' mean
  resistance over an LO period with 0.14 V of gate swing is several times their peak Ron; with
  1.5 pF across the outputs and 700 ohm per side the detector pole was 8 ns. Fix: switches 3 -> 5 um,
  R_f 700 -> 400 ohm, C_d 1.5 -> 0.75 pF: tau_det 3.3 ns, residue 0.005 LSB; the detector gain fell
  to 0.69 V/V because the mixers now load the tap harder.
- **NAND SR latch on the StrongARM outputs gave about 10 mV of hysteresis (comparator).** Cause: the
  NAND inputs' capacitance depends on the latch's state, so oa and ob were loaded unequally and the
  previous decision won. Fix: equal inverters on oa and ob (both high when clk rises) into a NOR SR
  latch: trip point within 0.05 mV of zero on the schematic.
- **Preamp gain 4.4 instead of 10 (comparator).** Cause: L = 0.13 um pair with gm/gds about 18
  loaded the 4.7 kohm load with its own output resistance. Fix: pair 100/0.3 um.
- **Noise 95.7 uV, since fixed (noise bench, tt; see "Detector and replica LO": 29.4 uV now).** vin_uv = 95.7 uV with C_d = 1.5 pF and det_gain 1.0 (limit
  50 uV). The output capacitance's kT/C alone is 52 uV at the detector output, which the detector
  gain refers to rf+- nearly 1:1; 0.75 pF makes it worse. The gain from rf+- to the detector output
  has to rise to about 3 (tap current, gate swing from lo_rep, or a resonant tap load) before the
  capacitance can be large enough at tau_det <= 4 ns.
- **Comparator offset after auto-zero, since fixed (6 mismatch samples, tt; see "Comparator").** Trip points spread
  -2.8..+1.8 mV differential at the preamp input (sigma 1.8 mV), against an estimate of 0.14 mV from
  the latch pair alone. The StrongARM pair's gate capacitance kicks the floating storage nodes down
  by about 0.28 V at each strobe, so the latch decides with its input pair near cut-off and the
  cross-coupled devices' mismatch dominates. Candidate fixes: a second preamp stage, a smaller latch
  pair behind the storage caps with a larger vref, or kickback isolation.
- **Gate drive (since reworked in lo_rep; see "Detector and replica LO").** The detector's benches assume 0.56 Vpp differential at the gates from a
  0.65 Vpp, 150 ohm source; lo_rep now delivers about 0.2 Vpp at its estimated gate load.

## Detector and replica LO

- **Detector gain 0.7 V/V with a resistive tap load (detector).** Cause: the 300 ohm tap load with
  the mixers' input (the coupling caps into the switches' mean resistance, about 0.35 kohm per
  side) gave 1.2x from rf+- to the tap, and the output pole lagged. A series output resistor of
  400 ohm only added loss: the switches' mean resistance sets the mixers' input. Fix: tap load
  ind_q10 1.1 nH (the resonance of the tap node, found by sweeping 0.3-1.4 nH) in parallel with
  2 kohm (loaded Q near 2), R_f 400 -> 100 ohm: tap gain 5.4, detector gain 3.1 V/V at tt with the
  former 0.52 Vpp gate drive; noise (tt) 105.7 -> 23.4 uV at rf+-.
- **tau_det 4.9 ns at tt with C_d = 1.0 pF (detstep).** Cause: C_d raised for kT/C before the
  settling was checked; the mean switch resistance, not R_f, sets tau. Fix: C_d 0.6 pF (kT/C
  referred to rf+- is still 27 uV through 3 V/V): tau_det 3.4 ns, residue 0.01 LSB at tt.
- **lo_rep tap copy 4x short of its gain: 0.03 Vpp at the gates (det_axis, tt).** Cause: the copy's
  inductor was the detector's 1.1 nH but its node carried 60 fF of RC-copy shunt capacitance more
  than the detector's tap node, so it sat far below resonance. Fix: the RC copy's shunt MIM
  removed (the gate network is its capacitance), tank re-tuned by sweeping.
- **Gate swing stuck near 0.3 Vpp differential (lo_rep).** Cause: the detector's gate network is
  lossy (100 fF coupling into 25 fF of switch gates whose channel is partly on), and the series
  RC lag added little of that loss; the tap copy at 1.1 mA gives about 4.5x from its base. Not
  fixed within lo_rep's 2 mA: with the tank tuned (below) 0.32-0.35 Vpp reaches the gates at tt and the
  detector gives 2.7 V/V instead of 3.1. The detector benches (noise, detstep) now drive the gates
  with that swing; C_d was cut 0.6 -> 0.5 pF because the switches' mean resistance rose
  (tau_det 4.1 -> 3.5 ns at tt); noise estimate 29.9 uV at tt.
- **A lag on the CML copy's collectors rotates the axis the wrong way (det_axis, tt).** Cause: at tt
  the replica already lagged the leakage by about 27 degrees (the leakage is injected from lo_buf's
  output, so lo_buf's own lag is in both paths; the copy's tank and the RC copy add lag that the
  leakage path does not have). 40 fF on the CML collectors gave -43 degrees and halved the gate
  swing. Fix: the copy's tank is tuned instead (ltc 1.1 -> 0.97 nH: the axis moves about 2 degrees
  per % of L there, as the detector's own tap tank does, same sign): rot 2.9 degrees at tt, gate
  swing up to 0.35 Vpp. lval, cser and c_rf stand as parameters of lo_rep; ltc must be re-tuned in
  det_axis when the core's L-match is final.
- **Rotation +18.5 / -19.3 degrees at slow_cold / fast_hot with the first L-match (det_axis).**
  Cause: the first match (500 pH, 35 fF: about 380 ohm per side, loaded Q near 5) lagged 21 degrees
  at tt and its phase moved with the corners' capacitance, which nothing in lo_rep copies. Fix: the
  core's match is now 350 pH / 100 fF (about 100 ohm per side, phase near 0, low Q); ltc re-tuned
  0.97 -> 0.89 nH: rot_i 0.3 (tt), 5.3 (slow_cold), -6.0 (fast_hot) degrees, within the plan's 10.
- **Open: what det_axis leaves out.** The injected leakage follows lo_buf's output, so the quads'
  own delay (about 0.5-1 ps, 4-9 degrees, partly fixed and trimmable by ltc) is outside the bench;
  the ib sources are ideal 100 uA at every corner (the bias block spans 0.70-1.41x); the quads'
  collector capacitance is an estimate (45 fF per side). ltc must be re-tuned with the real core.
- **Gain at fast_hot (det_axis).** det_gain 1.8 V/V in det_axis at fast_hot (2.6 tt, 3.0 slow_cold):
  lo_rep's swing falls to 0.27 Vpp and the switches' threshold bias follows temperature but not
  the swing. A constant-Ron gate bias (the plan's) or more gate swing would hold it. Mended with
  lo_rep's PTAT bias (next entry).
- **Detector noise 78.8 uV at ss, 105 C, low supplies: lo_rep's swing halved when hot (noise,
  lo_rep, bias).** Case: the noise bench drove the detector's gates from generators set to lo_rep's
  swing at tt at every corner. With lo_buf and lo_rep on the LO lines as in the top netlist (and the
  preamp's gain read along the I axis, the magnitude of the 0 and -90 degree readings: the LO path
  turns the axis by about 30 degrees against the generator), the new row noise_hot_low (105 C, vcc
  1.71 V, vdd 1.14 V on each corner's devices) read 59.7 / 78.8 / 47.2 uV at tt / ss / ff, the
  locked corners 30.3 / 21.6 / 45.2 uV (runs/noise_lo_path_before.txt). Cause: ib_rep was lo_buf's
  bandgap share (7/8 CTAT), so the CML copy's I x R and the tap copy's gm (I/Vt) both fell with T:
  lo_rep's output went from 0.40 Vpp at tt to 0.19 there, while the switches, biased at the edge of
  conduction, need a swing in proportion to n kT/q; the detector's gain fell from 2.58 to 1.14 V/V
  and the noise at the preamp output stayed near 0.5 mV. Tried at ss, 105 C, low supplies (noise
  bench, schematic): ib_rep of 4 PTAT units alone, lo_rep 0.34 Vpp (a probe deck); with the tap copy
  also at the detector's 0.8 mA a side, 0.37 Vpp and 46.6 uV (1 mA more a lo_rep); PTAT with the
  attenuator's shunt 45 -> 30 fF, 0.41 Vpp and 43.3 uV; all three, 0.46 Vpp and 40.9 uV. Fix: the
  third, which costs no current: ib_rep 4 PTAT units (as ib_det), shunt 30 fF. With the noise
  circuits' gate offsets following (below): noise 26.4 / 23.4 / 29.1 uV at tt / slow_cold /
  fast_hot and noise_hot_low 35.2 / 42.9 / 30.3 uV at tt / ss / ff (runs/noise_lo_path_after.txt);
  lo_rep's output 0.52 / 0.31 / 0.85 Vpp (it now falls at slow_cold, where n kT/q is smallest). At tt the model bench's leakage (-49.48 dBc), rotation (2.18 degrees)
  and top's leakage (-47.6 dBc) stand. The stand-ins followed lo_rep: detstep's LO generators 0.22 ->
  0.25 V (0.43 Vpp at the gates, lo_rep's at tt; residue 0.036 LSB, tau_det 3.26 ns at tt) and the
  noise circuits' static gate offset +-0.09 -> +-0.106 V.
- **The model's noise block failed its operating point at tt sample 9 (benches/model/noise.sp).**
  Cause: with lo_rep's currents on PTAT units the bias block's outputs start the Newton iteration
  elsewhere; the direct Newton stopped at ngspice's 100 iterations, and gmin, source and transient
  stepping then failed (NaN in an HBT's thermal limit). Fix: itl1 1000 in that deck; the direct
  Newton converges (out_noise 562 uV against 560 uV with the former bias).
- **The aux devices' OIP3 gain 0.66 dB with the core loaded as in the top netlist (aux, detector).**
  Case: the aux bench built its chains without the trim DACs on the emitter nodes and without the
  detector on rf+-; loaded as the top netlist loads the core (both DACs at code 0, the detector with
  lo_rep's LO, lo_rep on the LO lines, the top's wire estimates) the gain read 0.66 dB at tt against
  the specification's 4 dB (runs/aux_loaded_before.txt, extracted core). Cause: the detector's tap
  pair, biased and AC-coupled to rf+- through 30 fF, is a nonlinear load: its base-emitter
  junctions carry the sideband at about Vt and put third-order products on the load near -85 dBm,
  20 dB over the aux-cancelled core's. Scratch variants (runs/aux_loaded_variants.txt): without the
  detector 6.18 dB; the detector present but wholly unbiased 6.00 dB; the detector biased and no
  DACs 0.26 dB. Fix: the detector's tap is biased only while the calibration runs: en (vdd logic)
  gates an 80/0.13 um NMOS under its tail resistor (r_tail 1.88 um against 2.0, the tail's
  current within 1% at the corners), and the top drives en from a kit nor2_1 of cal_done and
  load_en. With the tail open the pair's emitters float to 0.5-0.7 V at nA. oip3_aux 6.05 dB at tt
  (runs/aux_loaded_after.txt); at tt core_cg's cg 9.03 dB (9.06 before), top's leakage -47.64 dBc
  with the codes of the model's calibration, which ran with the tap biased (the tap's own LO feed
  onto rf+- is too small to move it), power 46.39 mW (49.48), noise 26.4 uV (signoff sim of this
  tree). The DACs' share (2.3 dB at tt: 8.49 dB with ideal DC currents in their place, 6.18 with
  the DACs, both without the detector) was not mended. 350 and 700 ohm in series with each output
  gave 7.57 and 7.00 dB. A 100 fF shunt at the DAC side of 350 ohm gave 6.36, so it is the load's
  capacitance at the emitter nodes, not the DAC's own nonlinearity. A series resistor drops up to
  0.12 V at full code, which the DAC's headroom budget (design review R3: outputs up to vdd -
  0.45 V, row dac_iv over 0.35-0.70 V) does not hold. Re-tuning the aux current with the DACs on
  (if_net's rbp) gave 4.72 / 6.05 / 6.41 / 5.22 dB at 0.7x / 1x / 1.44x / 2x, a flat optimum that
  moves the LSB and the aux device's |Vds|: not changed.

## Core, IF networks and DACs

- **Aux devices drew 1/80 of the intended current (core, if_net).** Cause: the kit's sg13_lv PMOS
  threshold depends strongly on finger width: at the same Vsg, 320 um drawn as 8 fingers of 40 um
  carried 1.3 uA against 218 uA as 160 fingers of 2 um. The aux devices had been widened without
  keeping the replica's finger. Fix: every aux device, transconductor and DAC unit is drawn in the
  same 2 um finger as its replica or mirror reference.
- **First two-tone runs read IM3 20 dB high, with an image at -49 dBm (aux).** Cause: the IF coupling
  networks started from the operating point, off their steady state by the signal itself; their
  60 ns decay leaks into every bin of a 20 ns window. Fix: each network node starts at its
  operating point plus the real part of its AC phasor at each tone (.ic by alterparam and reset),
  as R7 asks; the image fell to -90 dBm.
- **LO bins of the two window halves 2.2 dB apart (core_cg, scratch drive).** Cause: the LO coupling
  into the quad bases (1 pF into 2 kOhm) was still settling from the source's cosine start at 4 ns.
  Fix: window 8..28 ns; with lo_buf the halves agree within 0.5 dB.
- **A 16 um aux device raised OIP3 by only 0.7 dB (aux, estimated LO drive of 0.57 Vpp, 380 ohm
  load).** Cause: the transconductor's gm3 is about 25 dB below what set the measured IM3; the
  quads' current-dependent switching at 24 GHz was the larger source. Fix then: the aux devices
  sized against the whole cell by a two-tone sweep (16-320 um at 2 um fingers): 240 um gave +7 dB.
- **Emitter nodes at 0.59 V and quad Vcb 1.66 V at IF -10 dBm (core_cg, first run with lo_buf).**
  Cause: lo_buf delivers 0.9 Vpp differential at the bases, not the 0.5 Vpp the base bias had been
  set with, and e* follows the higher base; and the first L-match (500 pH, 35 fF: 380 ohm per side)
  let the collectors swing +-0.94 V. Fix: divider rdb 1.5 -> 1.13 kOhm (nx 0.6 -> 0.5 V) and the
  load retuned to 350 pH / 100 fF (about 100 ohm per side), 3 dB less gain for a third of the swing.
- **The 240 um aux gave only +1.0 dB once lo_buf drove the bases (aux, tt).** Cause: with lo_buf's
  0.9 Vpp at the bases and the 100 ohm load, the quads switch harder and swing less, so the IM3 that
  the aux had been sized against shrank; 240 um over-corrects (IM3 rose 1-3 dB; the gain of the aux's
  own gm carried the OIP3). Fix (partial): re-swept with lo_buf and the final load, 56-240 um;
  112 um is best at +1.9 dB. **Open:** the row asks >= 4 dB. Neither W alone nor the estimated drive
  transfers; the aux's bias density (rbp) and the transconductor's gm/ID are the next knobs, each
  swept with lo_buf in place.
- **Open: e* over corners (core_cg, W = 240 um run).** e* = 0.442 V (slow_cold), 0.517 V (tt), 0.622 V
  (fast_hot), against 0.5 +- 0.05 V. Cause: e* follows the higher base, so it carries a share of the
  LO amplitude, which lo_buf scales with the PTAT bias (0.7x to 1.41x), on top of the divider's vcc
  share (+-25 mV). The replica sees no LO. Candidate fixes: sense the mean of e* (resistors from the
  four emitter nodes) against a vcc-divider 0.5 V and servo bb (a feedback loop, so with its
  stability shown), or a replica quad driven by the LO.
- **The aux bench ran over signoff's 30-minute default (aux).** Cause: two whole chains (lo_buf,
  detector, DACs, bias each) over two IF levels, 28 ns at <= 1 ps. Fix: the bench needs
  `minutes = 70` in its [[bench]] entry.

- **DAC LSB 0.227 / 0.249 / 0.262 mV with a flat replica step (dac).** Cause: the replica's
  gm x Vs does not track the core's transconductance from the IF pads (aux, coupling, quads). Fix:
  Vs from the Vbe/R1 current alone (CTAT): 0.265 / 0.269 / 0.257 mV; then 0.281 mV at tt once the
  aux devices moved to a quarter of their current (gm per side 21.8 to 20.4 mS).
- **Range 15.75 mV at the design LSB of 0.25 mV.** Cause: 63 x LSB. Fix: LSB about 0.26-0.28 mV;
  range at least 16 mV at every corner (row range_mv).
- **The IF start left a decaying offset on the branch whose time constant differed from the preset
  (top, a core_cg-like bench).** Cause: gen_if stepped every branch for 61 ns, but the gm branch is
  75 ns and the aux branch 360 ns; the Q gates started 0.4 mV (gm) and 1.9 mV (aux) off, and the
  code-zero LO bin fell 775 to 622 uV through the window. Fix: each tone switches on at its own
  peak, which leaves every branch settled whatever its time constant; the LO bin is flat at tt.
  Open: the gm gates' common mode still drifts 0.1-0.25 mV after the LO starts, which moves the gain
  by 0.03-0.08% and the halves figure by up to 1.4 dB at fast_hot.
- **The aux bench's -35 dBm level sat near the numerical floor.** Cause: the aux chain's products
  were within 10 dB of the empty bins, so reltol 1e-3 and 1e-4 differed by 1.5 dB. Fix: levels -30
  and -25 dBm (no-aux IM3 slope 3.04).
- **The aux devices at 78 uA over-cancelled the transconductor's gm3 (OIP3 +3.5 dB over no aux).**
  Fix: the bias sweep (the paper's OIP3-against-gate-bias method) peaks at a quarter of that
  current: +6.5 dB at tt (aux bench, schematic). A transconductor of 20 or 40 fingers at the same
  current gave no gain.
- **if_net's notes claimed 98% of the IF at the gm gates; measured 95.1% at fast_hot.** Fix:
  coupling 2.5 pF, 96.0%.

## Comparator

Budget for the offset left after auto-zero: 0.5 LSB at the detector input is 0.5 x 0.31 mV x the
detector gain at the comparator input: 0.42 mV at tt (det_gain 2.69 in `noise`), 0.45 mV at
slow_cold (2.91), 0.33 mV at fast_hot (2.14; 0.28 mV with det_axis's 1.8 V/V). Figures below are
from `cmp_offset` (fixed-seed mismatch samples, schematic).

- **Trip point spread -2.8..+1.8 mV after auto-zero (first cut).** Cause: the StrongARM pair hung on
  the floating storage nodes; its gate charge pulled them about 0.28 V down at each strobe, so the
  latch decided near cut-off and its own (unstored) offset reached the input divided by a gain of 7
  only. Fix: the latch moved behind a second resistively loaded stage, DC-coupled, so it kicks a
  driven node; that stage is auto-zeroed by PMOS switches from each gate to its own drain (the
  diode connection sets the storage nodes' common mode at every az and stores the stage's own
  offset but for 1/(1 + A2)).
- **Two stages: -0.27..+0.30 mV at tt (sigma 0.22 mV, 10 samples).** Cause: the latch's offset, about
  4 mV at its input, divided by only 23; runs with mismatch on one group of devices at a time put
  0.19 mV on the latch (most on its 4u x 0.5u cross-coupled pairs) and 0.035 mV on everything
  else. Its input pair sat at 0.95 V of gate with a strong 4u x 0.13u tail, in strong inversion,
  with too little gain over the cross-coupled pairs. Fix: cross-coupled pairs 12u (NMOS) and 6u
  (PMOS) x 0.5u, stage-2 load 2.6 -> 3.9 kohm (latch gates 0.8-0.9 V, gain 3.2 -> 4.1): sigma
  0.10 mV at tt.
- **Cross-coupled pairs at L = 1u: 2.8 ns to decide at 30 uV (tt).** Cause: their regeneration time
  constant grows with L squared. Fix: L = 0.5u and more width (above): 1.1 ns.
- **Two stages at fast_hot: -0.65..+0.45 mV (4 samples), gain 18.** Cause: the latch's offset grows
  at ff and 105 C (its input pair further into strong inversion) while the preamp's gain falls
  (gm/ID and rppd). Not the storage: with the strobes stopped, the two floating nodes drooped by
  0.7 mV together but by less than a few uV apart over 420 ns. Fix: a weak, current-limited latch
  tail (2u x 1u), and a third stage, a copy of the second with its own storage caps and switches:
  preamp gain 47 at fast_hot (97 tt, 192 slow_cold), latch contribution divided by about 3 more;
  +0.2 mA.
- **Three stages: step response 63 % time 2.36 ns at tt, 2.74 ns at slow_cold (target 2 ns).** Cause:
  40u stage-2/3 pairs and a 32u latch pair loading stage 3. Fix: 24u x 0.3u pairs with 3.4 kohm
  loads, latch pair 16u x 0.5u: 1.87 ns tt, 1.66 ns fast_hot, 2.13 ns slow_cold. Stage 1's
  200 fF stays (the chain's dominant pole, which the noise bench reads at pop/pon).
- **Bench: decision time not measured at slow_cold.** Cause: the first check strobe asked for the
  decision that the search had already left in the SR latch, so its output never moved. Fix: three
  checks (+30, -30, +30 uV about the trip point); the last two must flip the SR latch.
- Result (`cmp_offset`, schematic): trip point after auto-zero -0.022..+0.063 mV at tt (10 samples,
  sigma 0.023 mV, mean +0.016 mV), -0.067..+0.130 mV at fast_hot (10 samples, sigma 0.054 mV),
  -0.009..+0.065 mV at slow_cold (5 samples); decision 1.15-1.38 ns after clk at 30 uV; vdd
  0.62-0.70 mA. `noise` with this comparator: 29.4 uV (tt), 43.6 uV (fast_hot).
- **Open: step response 2.10-2.16 ns at slow_cold** against the 2 ns target, from stage 1's pole
  (1.47 ns alone); cutting its 200 fF widens the noise band that the noise bench integrates.
- **Open: a systematic +0.015..+0.04 mV** in the nominal trip point (tt, slow_cold), not traced.
- **Open: floating storage nodes in an operating point.** With az low the stage-2/3 gates have no
  DC path; an .op puts them where the switches' leakage leaves them (0.49 V seen against 0.82 V
  after az). Benches that read pop/pon (noise, detstep) are unaffected; anything reading q2/q3 must
  run az first. The noise bench leaves out stages 2 and 3 and the latch (divided by 7 or more).
- **Open: ib is an ideal 100 uA in cmp_offset;** the bias block's 0.70-1.41x over corners is not in
  the figures (more current at fast_hot raises the gains; stage 1's output falls to about 0.6 V).

## Start-up: the core's bias during the calibration

- **The start-up search ran on a core far from its bias (bias, if_net; startup_core).** Case: both
  rails from 0 V in 100 ns, reset with vdd, IF pads at 0 V from 50 ohm. The coupling capacitors of
  if_net start empty, so the gates start at 0 V: the aux gates (5 pF into 70.6 kOhm to vbp, 352 ns
  at tt) stood 428 / 366 / 409 mV low at the search's start (tt / slow_cold / fast_hot), their
  devices pulled e* 976 / 972 / 529 mV high, and the gm gates (2.5 pF into 35.6 kOhm, 87 ns) stood
  5.7-5.9 mV low; bias_ok's delay (Rd into 1 pF, 0.16-0.59 us) watched only the reference and vcc
  (runs/startup_core_before.txt: this tree's bench on the circuit before the mend). No bench looked
  at the core's bias during the search: the start-up benches judge the reference, bias_ok and vcc,
  and the model bench and top start the core at its operating point. What the errors cost: the
  leak block run at each fixed-seed sample with a bench current pulling the four aux gates down
  (about 30 mV), the gm gates down (5.4 mV) or e* up (15.6 mV) moved the nulling codes by at most
  0.0283, 0.412 and 0.0114 LSB per mV on the mended circuit (runs/startup_sens.txt;
  tools/startup_sens.py; 0.0238, 0.412 and 0.0116 before the mend, with 23 mV on the aux gates,
  runs/startup_sens_before.txt), so the rows give each error a third of an LSB: 11 mV, 0.8 mV and
  28 mV.
  Fix: the aux gates' bias resistors 17.7 kOhm (half the gm branch's for twice its capacitance:
  one time constant, 89 ns at tt, in both branches; the IF share at the gates and the high-pass
  corner, 1.8 MHz, are as the gm branch's, the differential input impedance at 100 MHz 13.8 against
  16.6 kOhm, runs/if_net_ac.txt), and bias_ok's Cd 2 pF, so that the search starts about 8 time
  constants of the gate networks after the ramp; both are rhigh into MIM, so the ratio holds over
  corners. Figures after the mend: the README's table (rows startup_aux_gates, startup_gm_gates,
  startup_e_star). Not taken: a shorter time constant in both branches with bias_ok's delay kept
  (the IF generators' preset, gen_if's one tau, would then miss the slow and fast corners' branches
  by 2-4 times more, on the windows of top and the aux bench), and a PMOS switch that precharges the
  aux gates from vbp while bias_ok is low (its gate needs a vcc-domain drive that keeps every
  terminal pair within 1.5 V with vbp up to 1.6 V, and through the switch the PMOS replica, at
  9 uA, still charges the pair's 10 pF with about 38 ns).
- **startup_core took a glitch of bias_ok for its rise on a 20 us ramp.** Cause: with vdd near
  0.5 V the kit cell that drives bias_ok follows vdd up through the final rail's vdd/2 for a while
  (reset still held low), and the first version of the bench counted the window from bias_ok's
  first rise (at 9.4 us at slow_cold, with vcc at 0.8 V). Fix: the window follows bias_ok's last
  rise, after which it must hold to the record's end, since a loss of bias_ok before cal_done
  restarts the sequence (iris/startup.py, with a test of a glitch before the rise).
- **Slow rails: the search can start while vcc still rises.** bias_ok asks vcc above its sense
  (1.58-1.62 V), not at its final value, and its delay covers the gate networks' settling, not a
  ramp: with rails ramped over 5 us the search at fast_hot starts before the ramp's end (aux gates
  135 mV, gm gates 14.9 mV from the final operating point), with 20 us at every corner
  (runs/startup_core_ramps.txt); 1 and 2 us ramps meet the rows. Stated as a condition of use: with
  rails slower than 2 us, reset is held until they have settled.

## Whole circuit and benches

- **A d_cosim (Icarus) instance runs once per ngspice process (top, startup).** Cause: a deck that
  ran `op` (or `ac`, or a second `tran`) before its transient got "This VVP simulation has already
  run and can not be reused", and the logic then had no ports; two logic instances in one deck
  failed the same way. Fix: every deck with the logic runs one analysis; the IF coupling networks
  are preset by a step in the IF generator (gen_if) instead of `op`/`ac`/`alterparam`, and the slow
  vcc ramp is a bench of its own (startup_slow).
- **.ic held the gates in `op` too (top, first try).** Cause: `.ic` applies to the operating point
  as well, so reading the gate bias after `op` read the .ic value (0 V), the transconductors were
  off and e* sat at 1.67 V, with 4.9 mA flowing back into vdd through the DAC. Fix: as above.
- **The whole-circuit run took 28 CPU-minutes (top, tt).** Cause: reltol = 1e-4 on a 24 GHz circuit
  with about 700 devices: 10,625 time points in 3 ns. Fix: reltol = 1e-3 in top alone (4,756
  points, half the time); the spur and leakage figures move by less than the differences between
  corners. 11.6 minutes at tt for 28 ns.
- **The planted fault in bias_ok went uncaught on a 1 us vcc ramp (startup_logic).** Cause: bias_ok's
  RC delay (0.15-0.6 us) alone outlasted a 1 us ramp, so the vcc sense was never the gate. Fix: a
  second bench with vcc over 6 us (startup_slow), where only the vcc sense holds bias_ok: 1.70 V at
  the search's start with it, 0.90 V without.
- **The logic's slow-corner setup missed by 37 ps (flow).** Cause: the comparator bit fed an add-and-
  saturate chain of about 11 gate levels into the code registers. Fix: both candidates of each step
  are registered every cycle and the comparator only selects one (+0.221 ns slow, +0.076 ns fast).
- **CI past its budget on a second machine (every 24 GHz bench).** Cause: windows longer than their
  figures needed (core_cg 28 ns + 18 ns, top 28 ns) at 0.3-0.6 CPU-minutes per ns under a full
  machine. Fix: core_cg's conversion gain from a least-squares fit over one IF period (1..11 ns; the
  gain of 10 ns windows starting at 0.5 and 8 ns agreed within 0.003 dB at tt), its Vcb and device
  voltages over 1..3.5 ns around the Q channel's peak, both at reltol 1e-3 (cg_db 9.350 against
  9.326 at 1e-4, 157 against 327 CPU-seconds); top on 2..22 ns; detstep 60 ns at reltol 1e-3.
- **A `.option` in the control section was undone by `reset` (core_cg).** Cause: `reset` reloads the
  circuit with the configuration's options, so reltol 1e-3 set before the operating point never
  reached the transients (the figures equalled the 1e-4 run's to the last digit). Fix: the control
  command `option reltol=1e-3` after each `reset`, checked by the figures and the time of the run.
- **top stepped at 0.57 ps where the same blocks without the logic stepped at 1 ps.** Measured on
  3 ns of top at tt: 4,787 time points with the calibration logic in d_cosim (Icarus or Verilator
  alike), 3,681 with the logic's dac_bridges alone (driven from constant inputs), 3,025 with the
  logic's outputs tied to sources. Cause: ngspice lowers the truncation-error tolerance from
  trtol = 7 to xtrtol = 1 whenever an XSPICE code model is in the circuit, so every 24 GHz node is
  held to a seven times tighter local error. Fix: `xtrtol=7` in the configuration's options, the
  tolerance of every bench without the logic: 3,044 points (104 against 194 CPU-seconds). The whole
  top run at tt (23 ns, signoff sim) against the one at xtrtol 1: cg 9.545 against 9.55 dB, spur
  -88.7 against -86.3 dBc, code-zero LO -58.1 against -57.9 dBc, power 49.25 against 49.3 mW, LO
  halves 4.82 against 4.81 dB; about 15 CPU-minutes against 29. startup_slow at tt: 1.703 V, as before.
- **The detector axis moves with reltol (det_axis).** At tt, reltol 1e-3 with a 1 ps step gave
  1.67 degrees of rotation against 0.29 at 1e-4 with 0.5 ps (0.16 ps of the LO period): the axis
  bench keeps 1e-4 and 0.5 ps, 10 CPU-minutes a run, and its mismatch run stays outside CI.
- **The core's code-zero offset spreads 17 LSB (sigma) over mismatch (core_offset, tt).** Ten fixed
  seeds gave -33.5..+18.4 LSB on I and -18.1..+24.5 LSB on Q (worst 33.5 LSB, 8.4 mV), the leakage
  before trim up to 16.5 mV at the load (-18.6 dBc at -20 dBm IF). The trim range (-64..+63 LSB)
  holds the worst sample with 47% to spare; the row holds it to 50 LSB (25% to spare).
- **top's LO-bin halves read 4.8 dB apart with the LO bin steady (R7, attempt 3).** Cause: the
  halves' 10 ns least-squares fits (241.25 LO cycles) held only the tones near f_LO, while the
  collectors carry the sideband's odd harmonics (3 f_LO - f_IF at -19 dBc, 5 f_LO + f_IF at -33 dBc),
  which then leak into a bin 58 dB under the sideband; with the IF off the LO bin of 2 ns fits held
  181-183 uV from 3 to 12 ns (tt). Fix: the halves fit h f_LO + k f_IF up to h = 5 (iris.measure):
  -56.21 / -61.03 became -58.34 / -58.45 dBc on the same record (signoff sim, tt, drawn core).
- **Two nodes of top started from the LO-off operating point (R7).** lo_buf's HBT thermal nodes
  sit 2.8 K (pair) and 1.2 K (tail) off their LO-on values and settle in 5-6 ns (rth x cth at
  Nx = 2), turning the sideband's phase 25 mdeg across the window; the gm gates' common mode is lifted
  0.52 mV as the LO starts and bleeds off through if_net's 92 ns. Fix: .ic on the thermal nodes (tt
  values) and a -0.55 mV common-mode step on the IF pads at t = 0: the gates' 10 ns means hold within
  10 uV (tt, fast_hot). Halves, with vdd clean: 0.61 dB before, 0.37 dB with the thermal preset.
- **Open: the vdd ripple's products of the sideband move 10 ns fits of the LO bin (top).** f_LO +
  f_IF + n 250 MHz (n odd) at about -72 dBc each sit 1.5-3.5 cycles off the LO in a half and 50 MHz
  from fitted tones, too close to fit in 10 ns: 10 ns fits sliding by 1 ns wander 2.2 dB (tt and
  fast_hot, presets in), 1.1 dB with vdd clean; the halves read 0.47 dB at tt and 0.65 dB at
  fast_hot (signoff sim, drawn core). slow_cold not run.

## Drawn core

- **Time-out on the first extracted core_cg.** Cause: Magic extracts each multi-finger MOS as one
  device a finger (336 for 8); core_cg at tt stopped at 30 minutes. Fix: layout/merge_fingers.py
  writes each finger group as one device with every capacitor kept (1310 against 1790+ CPU-s on the
  old deck).
- **V1.b and M2.b at the npn emitters.** Cause: the kit's npn13G2 has its own Via1 array under a
  Metal2 pin shape, which the deck counts as Metal2. Fix: the pin covered with Metal2, the B/C pads
  0.26 um from it.
- **pSD.b between side-by-side PMOS; Cnt.g/Cnt.h at the gate bars.** Fix: one pSD over both; the
  bar extended 0.1 um past the outer contacts.
- **LVS: a tap strip reached vcc only through the well; bb in four pieces.** Fix: the strips joined
  in Metal2; the bb bus drawn.
- **What extraction moved (core_cg on the old 28 ns deck, schematic without wire loads against
  extracted; tt / slow_cold / fast_hot):** cg 8.99 / 7.51 / 10.14 to 9.63 / 7.87 / 11.09 dB (the
  extracted collector capacitance, 12.7-13.9 fF, tunes the 350 pH tank; not run apart); e* 0.521 /
  0.445 / 0.624 to 0.506 / 0.434 / 0.604 V; LO swing at the bases 0.954 to 0.859 Vpp at tt (the base
  wiring, 7.5-8.1 fF and 2.7 fF between lo+ and lo-); code-zero LO bin 1-2.5 dB higher (-47.8 to
  -45.4 dBc at tt; cause not traced; left: lo+ and lo- couple 0.80-0.84 and 0.94-0.99 fF to each e
  node, rfp 7.0 and rfn 5.7 fF to vss). These runs predate the bias block's bandgap share.
- **Open: the code-zero segment of core_offset still drifts.** In the CI run's sample 1 at tt the LO
  bin over 6-period windows falls from 22.2 to 21.3 mV between 0.5 and 1.3 ns (the I and Q segments
  hold within 0.5%), so the first segment's 12-period window reads its offset to about 2%: 0.8 LSB
  at the worst sample's 39 LSB, against the row's 11 LSB of margin. Not traced (a bias node
  settling after the start is the likely cause).

## Crossings (runs/crossings.md)

- **LO left at the quad bases in mute, -32.2 dB at ss hot low supplies and -40.2 dB at ss MOS with
  bcs HBT (lo_buf).** Cause: the mute PMOS, gate at 0 V, pulls the tail base down only to |Vtp| plus
  overdrive (0.64 V at ss, 105 C), and the HBT tail still conducts about 40 uA there, so the pair
  keeps some gain. Fix (open): an NMOS switch (160/0.13 um) under the tail's degeneration gave -57
  to -72 dB, but its gate slowed the top's kit inverter's mute edges by 1.1-1.6 ns and the unmute no
  longer settled in R5's record; it needs a stronger mute driver or a smaller switch with the
  degeneration re-set, and R5 re-run (runs/lo_buf_tail_switch.txt).
- **Aux PMOS |Vds| over 1.5 V at vcc 1.89 V or with e* low (core).** Cause: the aux device sits
  between vcc and e*, so it takes every error of e*. Fix (open): R3's e* held over the crossings,
  or a cascode or a lower rail for the aux.
- **LSB 0.307 mV at ff MOS with wcs passives (trim_dac).** Cause, from the dac bench's operating
  points and a 100 MHz AC point at every corner and crossing: not the IF pads' loading. The 13.5 mS
  there is the quads' emitter impedance taking 30% of the transconductor's current away from the
  collectors (7-34% over the corners), but it takes the same share of the DAC's current, so it
  leaves only its DC-against-100 MHz difference (+1.9 to +6.7%, highest with wcs HBT, alike at
  ff_mos_wcs and ss_hot_low); if_net's coupling (0.966-0.974) and the aux devices (+-0.3%) are
  flat. What did not track was the DAC's own mirror: md1, a plain diode at its Vsg, fed units that
  sit at Vsd 0.2-0.3 V behind their cascodes, 3.4-4.7% under 1/35 at ff MOS and 5.7-6.0% at ss
  MOS: a 2.4% process spread between the two ends of the window, on top of the replica's drains
  against e* (+-1%) and the bias block's sink at the DAC's ib pin (+2.2% at ff_mos_wcs). Fix:
  md1 cascoded by md2 (wide-swing, gate on ib), the unit within 0.3% of 1/35; Rs/2 6.8 -> 6.3 um
  to re-centre: 0.255-0.299 mV over the corners and crossings (runs/dac_noise_crossings.md). The
  margin is thin (0.4% to 0.30 mV, 0.5% to range 16 mV); the bias block's sink at the DAC's pin
  voltage (-6 / +6% at slow_cold / fast_hot against tt, which the CTAT Vs balances) is the next spread to take
  out, with a flatter Vs.
- **Noise 57.3 uV at ff MOS with wcs passives (comparator; the bench too).** Cause: the preamp's
  first stage ran with its input pair at Vds 0.04-0.08 V. Its inputs sit at the detector's output
  common mode (20 uA x rhigh, 0.54-0.83 V) and its loads dropped the whole pair current (0.47-0.66
  V), so at ff MOS with wcs passives the pair left saturation: gain 1.73 with the bench's fixed
  100 uA, 4.16 with the bias block's PTAT current. The bench hid the worse case: with the bias
  block's current the stage gave 0.77 at ss, 105 C, low supplies (5.71 with the fixed 100 uA).
  Fix: the noise bench takes the detector's and the comparator's currents from the bias block, as
  the top netlist does; PMOS bleeds (0.45 ib a side) carry part of the pair's current, so the
  loads drop 0.25-0.45 V for the same gm x R: stage 1 gives 5.2-7.6 in the noise bench at the
  locked corners and the six crossings, and the noise reads 22.9-48.4 uV (34.1 at ff_mos_wcs).
- **The muted LO is still settling in mute's window (mute, tt).** Read from the CI run's waveform: en
  falls at 2.2 ns, the LO at the load drops from 34.1 mV to 38 uV within 0.3 ns and then decays
  slowly (20.1 uV at 3.5 ns, 18.1 uV at 4.5 ns, 12-period windows), so mute_conv_db (window from
  4.0 ns) reads about 0.5 dB on the high side of its settled value.
- **The tail switch's gates slowed the unmute past R5's record (top, mute bench at slow_cold).**
  Cause: the two 160 um switches (about 0.9 pF with the wire, estimate) hung on the top's kit
  inv_1, whose 1.1 um PMOS took 1.1-1.6 ns per edge. Fix: the top's mute driver is a kit buf_4
  into an inv_16 (en 10-90% in 0.25 ns at slow_cold); the mute PMOS on the tail base is gone, so
  the base network stays biased in mute and the unmute waits only for the gate; the tail's rppd
  degeneration is re-set to about 21 ohm so that with the switch's Ron it keeps the switchless
  mirror's current (3.96 against 3.97 mA at tt; within 1.6% at every crossing). Measured
  (schematic lo_buf; mute with the core extracted): lo_mute -56.7 dB at ss hot low supplies and
  -71.3 dB at ss MOS with bcs, s1_muted_leakage -70.7 and -70.5 dB there, R5's LO back within 1%
  0.42 ns after en rises (runs/lo_buf_mute_driver.txt). With the switch the muted LO at the load
  falls to 3-6 uV within 1 ns at tt; at fast_hot it still decays in the window (44 uV at 3.0 ns,
  16 uV at 4.0 ns), so mute_conv_db reads on the high side there.
- **Open: the model's leakage block run still mutes through an inv_1.** Its copy of the top's mute
  driver now hangs the two switches' gates on a kit inv_1, so its muted segment (en falling from
  5.2 ns, read from 5.6 ns) is read before en has fallen: the model bench at tt took a mute ratio
  of 0.54 + 0.08j where the mute bench gives -79.6 dB (cal_leakage still -48.5 dBc; signoff sim
  of the tree with the switch), and the top, whose codes come from the same block runs, leaves
  -45.8 dBc at fast_hot (-48.0 before). Fix: the block run carries the top's buf_4 and inv_16
  (tried outside the tree: mute ratio -0.0015 + 0.0070j, cal_leakage -49.55 dBc at tt).

## Model

- **OIP3 read 4.1 dB low (iris/model.py on model_lin).** Cause: the first cut took OIP3 at the
  two-tone level pair whose IM3 slope was nearest 3; with f(x) = x + k3 x^3 the slope is 3 at every
  level, so it took -10 dBm per tone, where the tones are already 2.7 dB compressed (factor
  1 + 9/4 k3 a^2 with both tones on the channel): +3.96 dBm against the analytic +8.06 dBm (k3 = -1.5,
  g = 1.2). Fix: the lowest pair whose IM3 stands above the reading floor and whose slope is within
  3 +- 0.3; now +8.06 dBm at -40 dBm per tone (tests/test_model.py).
- **A real number for a complex gain stopped the deck (iris/model.py).** Cause: ModelParams.as_spice
  writes name_re / name_im only for values that are Python complex, so g_i = 1.2 reached the deck as
  `g_i=1.2` and ngspice stopped on an undefined g_i_re. Fix: the runner turns every complex field
  into a complex before writing the block.
- **model_lin cost 27 CPU-s (limit 30).** Cause: 64 model instances at 1 ps steps over 20 ns, and
  ngspice's own threads. Fix: fixed 5 ps steps (the record is then uniform, so the 20 ns window reads
  no leakage between grid tones; IM3 read to the analytic 0.01 dB) and one thread: 2.3 CPU-s.

## Planted faults and the logic bench

- **The logic bench passed a search with a wrong weight (weight 10 for 12 in iris_cal's table).**
  Cause: the bench judged only the residue, and 28 16 10 8 5 3 2 1 still converges (worst residue
  2.12 LSB, within the 2.5 LSB bound); a weight of 4 for 5 failed only three fixed-code checks.
  Fix: in every grid and range case the bench replays the comparator decisions through the plan's
  search (28 16 12 8 5 3 2 1, saturated) and checks the codes after each decision. Run on copies
  with weights 10 for 12, 4 for 5, 1 for 2, 12 and 16 swapped, either clamp dropped and an
  unsigned step: each fails (`make logic-bench`).
- **Design review R1's second 25-degree case, (-14.5, -6.5) LSB, is trimmed.** With the
  sub-binary weights and no comparator noise it ends at residue 1.58 LSB (-47.1 dBc); the review
  worked its 13.7 LSB before those weights were chosen. The first case, (+6, -16) LSB, still
  misses: 4.24 LSB (-38.5 dBc). Both stay in tests/cases, printed by the logic bench apart from
  its failures.
- **The trim DAC's notes gave an LSB of 0.269 mV at tt; the dac bench gives 0.281 mV.** Cause: the
  figures were written before the aux devices' final bias (the bias block's notes had the newer
  one). Fix: the datasheet of the blocks gives both, each with its run.
## Datasheet

- **The two-tone record is not uniform (model_lin, read by tools/datasheet.py).** Cause: ngspice
  takes its start-up steps (50 fs doubling up to 5 ps) and ends on a short step at 20 ns, so the
  record has 4008 points, not 4001 on a 5 ps grid, and an FFT of the raw points is wrong. Fix: the
  envelope is read on a uniform 5 ps grid, linear between the record's points (as the model runner
  reads it), and each tone of the FFT must agree with the runner's reading within 0.05 dB.
- **The test run's folder was ignored by git (tests/cases/datasheet/run/spec).** Cause: the
  ignore pattern `spec/` (signoff's folders in the root) matches a folder of that name at any depth.
  Fix: that folder is named back in with a `!` line.
- **No datasheet from the clean-clone run (a5ef9a4, 2026-12-21).** Cause: `top` and `aux` ran past
  their allowances there and gave no figures (rows ripple_spur, power, function_tt, function,
  oip3_aux), the stretch rows irr and op1db and every model row have no bench yet, and the model
  bench's run folders do not exist. The generator lists each of them and writes nothing; the
  generated sections stay unwritten until a whole run of the tree with the model bench exists.
- **Open: conversion gain against IF frequency has no data.** The model bench's gain block run
  takes its AC analysis at 100 MHz alone and writes no sweep, so plot (a) fails with that message;
  it needs an AC sweep of the IF path written to the run folder (gain*.raw with gd, or the
  collector and pad vectors).
- **Open: the model bench does not print leak0_dbc.** The leakage before trim is read from the
  model's calibration log in the run folder (model/cal/model_cal.log), checked against the bench's
  leak_dbc and values.csv.
- **Open: iris/model.py's `_component` reads the envelope's DC bin at half its value.** Cause:
  `spectrum.fourier` returns the mean at f = 0 (not doubled), and `_component` halves every bin.
  No figure uses f = 0 (the leakage comes from the calibration deck); the datasheet's spectrum
  takes its own FFT.

## The benches' descriptions

- **The dac bench could not run in a fresh checkout: no extracted core.** Cause: the configuration
  replaces the core's schematic by build/extracted/core_merged.spice, which a checkout does not
  hold, so `signoff sim ... dac` reported every row as not measured. Fix: build it first (the
  steps of `make extracted`: layout/core.py, `signoff extract`, layout/merge_fingers.py); the
  netlist built matched an earlier build byte for byte.
- **post_core_offset.py's summary gave 24 LO periods a window; the deck and the code use 12.**
  Cause: the text kept the earlier window (24 periods 0.5 ns after each change, at reltol 1e-4),
  which the deck's comparison run replaced. Fix: the description of the benches, section 10, and
  the script's summary say 12.
- **det_axis's label named a parameter the path subcircuit does not have (leak = 0, 1, 2).**
  Cause: the path takes the leakage gains gi and gq. Fix: the label names them.
- **The decks' figure lists left out figures that they print** (core_cg's image_dbc, det_axis's
  lo_base_vpp, detstep's pre_gain, lo_buf's e_quad_v and pair voltages, logic_cosim's az_cycle and
  unmute_cycle, startup's per-case figures, the aux script's side intercepts). Fix: the description
  of the benches lists every printed figure with its definition.
## Model's block runs

Figures from `signoff sim signoff/iris_upmix.toml model` (benches/model.py and the decks of
benches/model/), schematic blocks with the drawn core extracted, unless a note says otherwise.

- **The detector's outputs never settle in the leakage run's 1-ns segments (leak.sp, tt).** Cause:
  the detector's main pole is about 2.3 ns, with a slower tail (a 30 ns run of det_axis's circuit at
  reltol 1e-4: 63% of a step in 3.2 ns, 10% more between 6 and 12 ns after it); a plain first-order
  fit from the bench's code edges ran its time constant to 8-30 ns, with |h| from 4.8 to 17 V/V.
  Fix: each step timed where the load's LO envelope crosses halfway (0.15-0.2 ns after the bench's
  edge: the kit buffers, the DAC's own buffers and switches, the mute's inverter), and a lag after a
  dead time: fit residual 80-100 uV on a 15 mV span, axes within 0.4 degrees of the same fit at
  reltol 1e-4 and 2.4-4.3 degrees of the 30 ns run's settled axes. |h| reads 17-24% low and tau_det
  2.2-2.5 ns (the main pole only); neither moves the search (the noise is injected as the .noise
  estimate at the comparator's input whatever |h| is, and the strobe comes 28 ns after a step).
- **Mismatch sample 6 at tt failed: the I output's fit ran tau to 30 ns (model bench).** Cause: a
  large code-zero leakage (26.8 LSB) rises with the LO's start together with the detector's offset,
  so on the I output alone tau, |h| and o traded against each other (residual 204-210 uV for any
  tau from 10 to 30 ns; the axis itself held within 2 degrees). Fix: both outputs fitted with one
  shared lag (the I and Q detectors are drawn alike): tau 1.8-3.4 ns over the ten samples, every
  sample fitted. The axes moved by up to 3 degrees against the separate fits in the samples with a
  large code-zero leakage: rot_deg is good to about 3 degrees there (1.6-6.2 degrees at tt over the
  nominal run and ten samples, against the row's 25).
- **A 24 GHz run with a separate detector run would not fit the budget.** The 30 ns run of
  det_axis's circuit took 17 CPU-minutes; the axes now come from the leakage run's own detector
  outputs, on the real core, load and LO loading, in the same mismatch draw as the leakage vectors.
  The idle comparators as the detector's load cost 55% more CPU in that run (177 against about 115
  CPU-seconds at tt); they stay, as the detector's next stage.
- **The quads see 92% of a DAC's current, not alpha (gain.sp, tt).** Cause: the emitter node shares
  the DAC's current with the transconductor's output conductance and the aux device. The model's gain
  therefore takes the IF path's transconductance in units of the DAC's current, both through the same
  steered quads (K = -0.923 at tt, -0.879 and -0.887 in two mismatch samples), never an assumed alpha.
- **The comparators' trip search cost 49 CPU-seconds (cmp.sp, tt).** Cause: cmp_offset's 20 ps
  largest step over 370 ns. Fix: 100 ps: 0.01400 against 0.01367 mV, within the search's 1 uV
  resolution, in 13 CPU-seconds.
- **The IF path compresses hard past 0.3 V at the pads (gain.sp, tt).** The steered cell's collector
  difference per pad volt falls from 18.1 mS near zero to 8.5 mS at 0.6 V, so no fifth-order odd
  polynomial fits a +-0.6 V sweep (k3 -0.84 to -2.5 /V^2 as the fitted range goes from 0.2 to
  0.6 V). Fix: the sweep spans +-0.45 V, just past the 1 dB compression of the IF path (about 0.4 V),
  where the model's OP1dB is taken.
- **Open: the detector's output is inverted against the DACs on transistors (leak.sp, tt).** A
  positive code moves its own detector output negative: Re{conj(h_i) d_i} = -1.32 mV per LSB, the
  axes about 180 degrees from the DAC vectors (folded: rot_i 0.8, rot_q -1.6 degrees). The
  logic steps a code down when its comparator is high (rtl/iris_cal.sv: a positive code must add
  positive leakage on its axis), and the top netlist wires di_p and dq_p to the comparators'
  positive inputs, so the search runs away: the model with these parameters ends at codes (63, 63),
  -11.2 dBc (-11.5 dBc at slow_cold, where the axes are 2.5 and 6.0 degrees off the reversed DAC vectors). The same
  parameters with the detector's outputs swapped (h, o and the trip points negated: what swapped
  comparator inputs give) calibrate to codes (-1, -1), -57.2 dBc at tt and -54.1 dBc at slow_cold
  (the model alone, run outside the bench). Fix (not in the model bench's files): swap the
  comparators' inputs (or the detector's output labels) in the top netlist and the benches that copy
  it, then run the model again.
- **Open: the model's OIP3 is 12.5 dB under the transistors' (model bench against aux, tt).** The
  model gives 9.07 dBm (IM3 slope 3.00) from k3 = -1.63 /V^2 and k5 = -1.65 /V^4; the aux bench
  gives 21.6 dBm on the transistors (12.4 dBm without the aux devices). Cause: k3 and k5 come from a
  DC sweep through statically steered quads, where the aux devices' pre-distortion has no switching
  distortion of the quads at 24 GHz to cancel, so it shows as distortion (the small-signal fit over
  +-0.2 V, k3 = -0.84 /V^2, would give about 12 dBm: the no-aux core's figure). The oip3 row
  (>= 4 dBm) is met on this pessimistic figure (9.07 / 6.88 dBm at tt / slow_cold); a faithful k3
  needs the quads switching, which a DC sweep cannot give.
- **A k3 taken with the quads switching tracked the transistors no better (crossing_oip3,
  attempt 2).** Tried: gain.sp with lo_buf x2 on and the I cell's pad-equivalent IF voltage ramped
  across -0.45..+0.45 V, c(x) from the collector difference's LO bin in each LO period. At tt the
  1.2 ns ramp (a 265 MHz sine's slope at 0.45 V) gave k3 = +0.16 /V^2, k5 = -5.7 /V^4 and a model
  OIP3 of 19.4 dBm (the transistors' two-tone, aux bench: 21.6 dBm; the static sweep's model 9.3);
  but a 2.4 ns ramp gave k3 = +1.00, and at ss, 105 C, low supplies the 1.2 ns ramp's model read
  13.2 dBm where the transistors' two-tone reads 6.0 dBm (aux bench at that crossing: 3.9 dBm without
  the aux devices, CG 4.7 dB) and the static sweep's model 3.7. Cause: the residue of the
  cancellation depends on the signal's rate (memory in the aux path), which no static polynomial
  holds; the static sweep stays on the pessimistic side at every point run, the ramp does not.
  Kept: the static sweep (signoff sim of the model bench at tt and at that crossing, scratch
  runs of gain.sp at tt; not committed).

## Calibration loop sign

- **The search ran every code to +63 (model bench, every corner and sample: -11 dBc after
  calibration).** Cause: on transistors a positive code drives its own detector output negative
  (Re{conj(h_i) d_i} = -1.32 mV per LSB at tt, from the leak block run), while iris_cal steps a code
  down when its comparator is high, which assumes the opposite sign; the top netlist fed di_p and
  dq_p to the comparators' positive inputs. Nothing had caught it: det_axis checks the detector's
  sign against the LO at the quad bases, not against the DAC codes, and the calibration had never
  run with parameters taken from the transistors. Fix: the comparators' inputs crossed in
  cells/iris_upmix.spice (and in the block runs that copy its wiring, benches/model/leak.sp and
  det.sp; the model bench reads the detector as each comparator sees it). The model bench then
  calibrates to -57.2 dBc at tt and -60.7 at fast_hot, and -58.3..-44.2 dBc over the ten tt samples
  (signoff sim, tree of that commit).
- **A printed figure was cut by an ngspice note (model bench, fast_hot sample 6).** Cause: the
  block runs wrote ngspice's stdout and stderr into one file, and "Note: Starting dynamic gmin
  stepping" landed inside the line "q_gd_re = ...". Fix: stdout and stderr to separate files; the
  figures are read from stdout, the failure patterns from both.
- **The model's codes left the whole circuit 10 dB above the model's own figure (top, tt: -47.4
  against -57.2 dBc).** Cause: the leak block run read the code-zero leakage 0.8 ns after the LO's
  start, while it was still falling from 1007 uV (0.4 ns) with a 0.63 ns time constant to its
  settled 193 uV (the whole circuit reads 181-183 uV): l0 read 643 uV, the model trimmed that
  phantom and its codes (-1, -1) added 530 uV on transistors. Fix: the segments start 1.8 ns later,
  L0 read from 2.6 ns (26 uV of the transient left, 0.07 LSB): l0 190 uV at tt, and the model
  reads -49.5 dBc after its calibration (signoff sim, tt).

## The LO's start in the benches

- **The code-zero leakage's 0.63 ns "settling" was the bench's LO start, not the circuit (leak
  block run, core_offset).** Cause: gen_diff's I generator started at its crest (cos at t = 0), so
  the transient's operating point had lo_buf I's pair fully steered and its 200 fF couplings
  charged to one side (quad bases 1.224 / 1.358 V at 0.1 ns against 1.287 / 1.288 V settled); they
  bled through the core's 2 kOhm base bias. The Q generator (sine) started balanced. Fix: gen_diff
  zstart=1 holds each generator at zero until its own first zero crossing (less than half a
  period), so the operating point sees no LO. The code-zero LO bin is then 187 / 181.5 / 179.6 uV at
  0.4 / 0.6 / 1.0 ns and flat to 2.6 ns (tt; the whole circuit reads 181-183 uV), against 938 uV
  at 0.4 ns and 190 uV at 2.6 ns from the crest. The leak block run now reads L0 from 0.6 ns and
  ends at 3.8 ns instead of 6.1; core_offset had read L0 at 0.8 ns, inside the artefact (about 460
  uV, 1.2 LSB), and now reads it from 0.6 ns: over the ten tt samples the offsets moved by up to 2.4
  LSB, the worst from 38.8 to 36.4 LSB (signoff sim, tt, samples 1-10). top's window starts at
  3 ns, where the crest start's decay has left less than 0.3% of it.
- **Half an IF period was "too short" for the CG because of the same start (core_cg, the model's
  cg.sp).** A least-squares CG over 1..6 ns had read 9.205 dB against 9.093 over 1..11 ns, with
  the LO bin at -33 and the image at -39 dBc: the crest start's decay, no tone, spread over the
  fitted tones. From the zero crossings 1..6 ns reads 9.115 dB, LO bin -41.1 and image -60.7 dBc
  (tt, both benches alike), and over the old record 6..11 ns read 9.099: the windows are now half
  an IF period, and e* is each emitter node's fitted constant under the IF's tones instead of a
  plain mean (over half a period that would hold 2/pi of the node's IF swing).
- **The aux bench's lead-in cannot be cut to 3 ns.** With the LO from its zero crossings and the
  runs shortened from 28 to 23 ns (the last 20 ns kept), the core with its aux devices read 18.0
  dBm OIP3 against 21.6 and an IM3 slope of 0.98 against 2.81 at tt, the no-aux core 12.76 against
  12.38 dBm: the aux chain's IM3 products (near -97 dBm) still move after 3 ns. The bench keeps its
  8 ns lead-in and its crest start (signoff sim, tt).

## e* and the aux device at the crossings

- **Aux PMOS |Vds| 1.516 V at tt with vcc 1.89 / vdd 1.14 V and 1.506 V at ff MOS with wcs passives
  (core_cg, limit 1.5 V; crossing_aux_vds attempt 2, not kept).** Cause: the aux device sits between
  vcc and e*, so it takes vcc - e* plus the emitter node's IF swing at -10 dBm. Tried: a PMOS cascode
  (28 um) between each aux drain and its emitter node, gate at vcas = 0.2 vcc (rhigh divider in the
  core), drawn (DRC clean, LVS matched): the aux device then sees about 0.9 V and the cascode
  0.27-0.5 V at the locked corners and the six crossings (runs/core_crossings.md). At 0.9 V of Vsd
  the kit's PMOS passes about 30% less current per um at if_net's gate bias (drain-induced barrier
  lowering), so the aux device was widened from 112 to 168 um (20.9 uA at tt). But the aux bench's
  OIP3 gain fell from 9.26 to 4.40 dB (tt, extracted: 17.67 / 13.27 dBm with / without aux, the
  worse side 3.85 dB): with its drain on e*, the aux device's current also followed e*'s IF swing
  (the same barrier lowering), and that share of the cancellation is gone under the cascode. A
  sweep of the aux width under the cascode (schematic, tt, with the tail-switch lo_buf and the
  cascoded DAC mirror): 112 / 168 / 252 / 336 um gave 4.33 / 2.99 / 0.66 / -0.68 dB. Not kept: the
  core stays without the cascode, and |Vds| stays listed. Left: a lower source rail for the aux
  device (its drain kept on e*), with if_net's replica on the same rail.
- **An e* servo with a 11-25 MHz crossover shows in the benches as a drifting e* (e* attempt 2).**
  The mean of the four emitter nodes (4 x 20 kOhm) against vref = 0.278 vcc, a two-stage error
  amplifier (PMOS pair, Miller capacitor 0.49 pF) sinking qrep's current at nx: 35-39 dB of loop
  gain, 57-68 degrees of margin, e* within 1.5 mV of vref at the operating point (no LO) at every
  locked corner and crossing (schematic). Cause of the failure: the benches start from an operating
  point without LO, and the LO's rectified share of e* (+25 to +165 mV over the crossings, against
  the operating point) arrives within 0.5 ns, while the loop needs 20-40 ns to take it out: e* fell
  from 0.518 to 0.490 V through core_cg's window at ss hot (window figure 0.507 V) and from 0.657
  to 0.519 V at ff cold (0.599 V, missed), and the aux bench's two-tone record read OIP3 4.9 / 4.5
  dBm with and without aux (IM3 slope 1.06: the drift, not the core). Not kept (drawn once, DRC
  clean and LVS matched, then taken out).
- **A single-stage servo (the error amplifier's output on nx) has too little gain (e* attempt 3).**
  Cause: nx sees rrep's 3 kOhm through qrep, so a PMOS pair (32/0.5 um, 0.1 mA tail) with a 1:4
  NMOS mirror gives 7.5-9.9 dB of loop gain (crossover 39-72 MHz); e* stood 2-31 mV under vref at
  the operating point (ss hot: 0.450 against 0.479 V; schematic, no LO). Not kept. What is left:
  a servo that settles within about 1 ns of the LO's start (crossover of 150 MHz or more: a current
  source instead of rrep at bb, so that nx is a high-impedance node, with cnx taken out), or benches
  that start the base bias at its LO-on point.
