Design review of the plan: faults and their tests
=================================================

Two readings of the plan against the specification found the faults below. Each was worked
through with numbers before design work; the fixes are in the plan (architecture and budgets) and
in the circuits. This table keeps, for each fault, the case that fails, its severity, the fix (or
the reason for none), the test or run that covers it, and its status in this tree. A status says
what was run; "not built yet" means the part that would carry the test does not exist, and the
case stands in ``signoff/pending``.

First reading (R1-R9)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Cross-axis coupling defeats the parallel search: at 25 degrees of detector rotation an
       untrimmed (+6, -16) LSB ends at residue (5, 15) LSB, -27 dBc; plain binary weights with a
       repeated 1 leave 9.8 LSB at 10 degrees.
     - serious
     - Rotation designed to <= 10 degrees (replica LO through copies of lo_buf, tap and tank);
       sub-binary weights 28 16 12 8 5 3 2 1 with one redundant decision.
     - ``rtl/tb_iris_cal.sv`` grid over +-64 LSB and +-15 degrees with noise (worst residue
       printed); the two 25-degree cases in ``tests/cases`` as listed misses; ``model.rot_deg``.
     - Logic bench met: worst residue 2.36 LSB over +-15 degrees with noise (``logic_bench``). Rotation 0.3 / 5.3 / 6.0 degrees (tt / slow_cold / fast_hot) in ``det_axis``, run outside CI. The two 25-degree cases run in the logic bench as single passes with no noise (both axes read e_own cos 25 + e_other sin 25): (+6, -16) ends at codes (-3, 13), residue (3, -3) LSB, 4.24 LSB combined, -38.5 dBc, a listed miss; (-14.5, -6.5) ends at codes (13, 7), residue 1.58 LSB, -47.1 dBc, and passes with the sub-binary weights (the review worked its 13.7 LSB before they were chosen). ``model.rot_deg`` (the model bench: each DAC's leakage vector against its detector axis, fitted on one 24 GHz block run) at the three corners and over 10 fixed-seed samples at each corner in CI: 1.61 / 4.03 degrees at tt / fast_hot and 2.53-6.03 over the tt samples (signoff sim, see the README's run for the final figures). The model bench also found the loop's sign inverted on transistors (a positive code drove its own detector output negative); the comparators' inputs are crossed in the top netlist since (design notes, "Calibration loop sign").
   * - R2
     - A detector coupled through 15 fF is noisy (53-77 uV at tau 2 ns) or slow (14-24 ns).
     - serious
     - npn tap amplifier before the passive mixers, tau_det <= 4 ns, gates driven from lo_rep and
       biased from a constant-Ron replica.
     - ``benches/detstep.sp`` (residue at the strobe), ``noise`` bench (``noise.vin_uv``).
     - Met at the three corners: ``noise`` (CI) and ``detstep`` as row ``r2_step_residue`` in CI (60 ns at reltol 1e-3; residue 0.005 LSB at tt). The axis angle at the crossings is not run (``det_axis`` costs 10 CPU-minutes a run).
   * - R3
     - Emitter nodes at 0.86-1.07 V at fast_hot starve the DAC; with vdd at 0 V the DAC's
       drains forward-bias into the vdd well.
     - serious
     - Vbe-replica base bias, e* = 0.5 +- 0.05 V; DAC output wells on vcc.
     - ``core_cg`` prints ``e_star_v`` and ``dac_headroom_v``; ``startup`` prints the cross-rail
       current with one rail at 0 V; ``dac`` prints the output current against 0.35-0.70 V at codes
       -64, 0, +63 (row ``dac_iv``); ``make r3-codes`` runs ``top`` at fast_hot with codes +60 / -60.
     - Met: e* within 0.45-0.55 V at the three corners with the drawn core (row ``r3_e_star``; the bias block's bandgap share for lo_buf and a stiffer divider), DAC headroom (row ``r3_dac_headroom``), DAC current within 0.06 LSB over 0.35-0.70 V (row ``dac_iv``). ``top`` with codes +-60 at fast_hot: ``runs/r3_codes.txt``. The cascodes' drains still forward-bias into the vdd well during power-up (U3).
   * - R4
     - Calibration runs before vcc and the bias are up and keeps codes found on latch offsets.
     - serious
     - bias_ok from the bias block (reference >= 70%, vcc in range, settling delay); the logic
       waits 16 cycles of bias_ok and restarts on its loss before cal_done.
     - ``startup`` (bias_ok only once vcc is up, every rail order); ``benches/startup_logic.sp``
       (logic in d_cosim, vcc 0.5 us late: search starts after bias_ok).
     - Met at the three corners: the search starts 64 ns after bias_ok with vcc at its full value (rows ``r4_cal_after_bias_ok``, ``r4_vcc_at_cal_start``).
   * - R5
     - Unmuting through the gate-bias network takes 16-45 ns; the first strobes see 2-3 LSB.
     - moderate
     - Mute by switching the lo_buf tails off; gm and aux stay biased.
     - ``make r5-unmute``: the mute bench at slow_cold with en rising again, the LO's return to within
       1% (0.25 LSB of a 25 LSB offset) timed; the detector's own settling is ``detstep`` (R2).
     - Met at slow_cold: with lo_buf's tail switch and the top's buf_4 / inv_16 mute driver the LO at rf+- is back within 1% 0.415 ns after en rises (``runs/r5_unmute.txt``; 0.54 ns with the first mute), against 15 cycles (60 ns) to the first strobe; the detector and preamp settle to 0.005 LSB in 28 ns (``detstep``). The whole search at 24 GHz on transistors is not run.
   * - R6
     - Codes wrap at the ends of the range (-63.9 LSB ends at +63, then wraps to -64).
     - moderate
     - Wider signed accumulator, saturated to [-64, +63].
     - ``rtl/tb_iris_cal.sv`` cases at +-63.6, +-63.9, +-64.5 and +-80 LSB.
     - Met: the saturation cases pass in the logic bench (``logic_bench``), which also checks every decision's codes against the plan's saturated search; the planted fault ``tests/faults/cal_step_no_low_clamp.patch`` (no clamp at -64) fails it.
   * - R7
     - Whole-circuit benches start with the IF coupling caps off their steady state: -7.6 dBc
       in the LO bin and -35.6 dBc at LO +- 250 MHz with no ripple.
     - serious
     - Benches preset the coupling networks at their steady state and print the LO bin of each
       window half.
     - ``top`` and ``core_cg`` print ``lo_bin_a_dbc`` and ``lo_bin_b_dbc``.
     - Open after three attempts (row ``r7_lo_halves`` pending, printed unmet): each IF tone switches on at its first peak; the halves are fitted with the LO's harmonics (their absence read 4.8 dB at tt); lo_buf's thermal nodes and the gm gates' common mode start at their LO-on values. With the model's codes: 0.04 / 0.61 / 0.10 dB (tt / slow_cold / fast_hot, signoff sim). The LO bin of 2 ns windows is flat (181-183 uV over 3-12 ns at tt, code zero); what spreads the halves is the ripple's products 50 MHz from fitted tones.
   * - R8
     - A 20 ns window holds 482.5 LO cycles: a plain FFT buries a -45 dBc spur and a -40 dBc LO.
     - moderate
     - Demodulate by exactly f_LO before taking tones on the 50 MHz grid.
     - ``tests/test_spectrum.py::test_r8_record_recovered_and_plain_fft_misses``.
     - Met: the unit test passes and shows a plain FFT missing by more than 3 dB.
   * - R9
     - CI time did not close (180-300 CPU-min against 140).
     - serious
     - One whole-circuit run per corner; faults on short benches; each bench's time recorded.
     - Bench times at tt and the whole CI time in the README.
     - Open: see T1 below.

Second reading (S1-S4)
----------------------

A second reading of the plan, with nothing simulated, gave four more cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - Switching off the lo_buf tail does not mute the core: the LO still passes the pair's Cbc,
       about 20 mV at the quad bases, 30% of the offset leakage; auto-zero then stores about
       12 LSB of a 40 LSB core offset (about -29 dBc after the search).
     - serious
     - lo_buf neutralised by cross-coupled dummy npn13G2 (emitter on base), whose Cbc cancels
       the pair's in mute.
     - ``lo_buf`` bench, row ``lo_mute`` (muted swing at the bases relative to on, every corner).
       The muted leakage of the whole circuit with a near-full-range core offset (``mute``), and that
       vector in the model's auto-zero (the model bench's ``mute`` parameter, from its leak run).
     - Met: muted LO at the bases -63.0 to -73.6 dB relative to on with lo_buf's tail switch (row ``lo_mute``, now at -42 dB from T4; the neutralising dummies stay); the whole LO path muted with codes +60 / -60 converts at most -42 dB of the unmuted (row ``s1_muted_leakage``, every corner). The model's auto-zero takes the muted vector of the same block run at each corner and sample (``mute_re_ratio``, ``mute_im_ratio``; -65.5 dB at tt).
   * - S2
     - Output offset storage leaves the latch offset; 20 mV of latch offset over a gain of 10 is
       3.3 LSB on one axis, about -38 dBc, and no bench measured it.
     - serious
     - Two more gain stages, each storing its own offset, between the preamp and a latch that
       sits on driven nodes; latch devices sized for their own offset.
     - ``cmp_offset`` bench over 10 fixed-seed mismatch samples, row ``cmp_trip_mc``; the model's
       trip point per axis (``c_i``, ``c_q``) from the model bench's comparator run in the same sample.
     - Fixed in the comparator: trip point after auto-zero -0.022..+0.063 mV over 10 samples at tt (row ``cmp_trip_mc``; budget 0.33 mV); 5 and 10 samples at slow_cold and fast_hot within 0.13 mV outside CI. The per-axis trip point is a parameter of the model, from a comparator run in each corner and sample (the model bench's cmp block run).
   * - S3
     - Calibration runs while vcc is still ramping (reference at 70% near vcc = 1.2 V), and its
       codes are kept; with a 10 us ramp the whole search ends below 1.3 V.
     - serious
     - bias_ok also needs vcc above its sense threshold (1.58-1.60 V over corners) and a settling
       delay (RC, 0.31-1.15 us) inside bias.
     - ``startup_slow`` bench (vcc over 6 us, logic in d_cosim), row ``r4_vcc_slow_ramp``; planted
       fault ``tests/faults/bias_ok_ignores_vcc.patch`` (the vcc sense left out) must fail it.
       Not run yet: the bias currents and gate biases checked at the start of auto-zero.
     - Fixed: vcc 1.71-1.79 V when the search starts on a 6 us ramp (row ``r4_vcc_slow_ramp``); the planted fault gives 0.81-1.20 V (``r4_bias_ok_slow_ramp``).
   * - S4
     - A bias_ok dip during transmission restarts the search on the live IF and keeps wrong codes.
     - serious
     - After cal_done the logic keeps codes and cal_done through a loss of bias_ok; only a reset
       recalibrates. Before cal_done the IF must be off (stated in the README's use notes).
     - ``rtl/tb_iris_cal.sv``: loss of bias_ok after cal_done holds codes, no strobe; row
       ``logic_bench``.
     - Fixed: codes held through a loss of bias_ok after cal_done, no strobe (logic bench); the use notes in the README say that the IF stays off until cal_done.

Second round of the plan (T1-T5)
--------------------------------

The plan's changes after the first cut were read once more against the requirements; the cases
below were shown with numbers, and each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - T1
     - The CPU budget did not close: the windows the plan names add to about 266 ns of 24 GHz
       transients, 160-266 CPU-minutes, and a 2-core machine twice as slow would pass CI's 120 minutes.
     - serious
     - Budget of 120 CPU-minutes on the developers' machine; each window only as long as its figure
       (core_cg 11 + 3.5 ns, top 23 ns, mute 5 ns, core_offset 3.4 ns); aux on its own blocks; the
       bias_ok fault aimed at a 20-second bench; reltol changes shown by comparison runs.
     - ``.ci/run`` prints its wall and CPU time; bench times in the README.
     - Open (pending ``r9_ci_time``, three attempts recorded): the clean-clone run of d7cf94f took
       35.0 minutes wall and 230 CPU-minutes (cc48d84: 37.8 and 245; the README). Attempt 1: ngspice's
       tighter truncation tolerance under XSPICE code models (xtrtol = 1) cost the whole circuit
       half its time; at 7, top runs 15 CPU-minutes a corner against 29. Attempt 2: the benches' LO
       from its zero crossings (the leak block run's 2.6 ns wait was the crest start's artefact):
       the model bench 44 CPU-minutes against 67. Attempt 3: half-IF-period CG windows (core_cg,
       the model's cg.sp). Left: top's three 23 ns whole-circuit runs (about 57 CPU-minutes with
       its calibration) and the model's 16 calibrations; each bench's CPU in ``runs/bench_times.md``.
   * - T2
     - A bench that forks processes defeats "half its allowance".
     - serious
     - Each bench's ``minutes`` from its CPU time; aux as one ngspice process.
     - ``aux`` as a plain deck, ``minutes = 24`` against 9.8 CPU-minutes at tt on a loaded machine.
     - Met for aux (minutes 30) and top (minutes 60 against 17.1-23.0 CPU-minutes a corner with the model's block runs in it, clean-clone run of d7cf94f); the model bench runs its block runs one at a time.
   * - T3
     - An LSB from the transconductor's bias current moves with I_D/gm, 0.18-0.33 mV.
     - serious
     - The DAC's unit current from a replica transconductor driven by a bandgap-derived step.
     - ``dac`` bench: rows ``lsb_mv`` (0.20-0.30 mV) and ``range_mv`` (at least 16 mV) at every
       corner; the crossings in ``runs/crossings.md``.
     - Met at the three corners (``dac``) and, since the DAC's reference mirror was cascoded, at the six crossings: 0.255-0.299 mV, range 16.09 mV at the least (``runs/dac_noise_crossings.md``; thin margins, 0.4% and 0.5%).
   * - T4
     - A shallow mute lets auto-zero store part of the leakage: at -30 dB a 16 mV offset leaves
       about -34 dBc.
     - serious
     - Mute limit from the residual: the muted core converts at most -42 dB of the switched one.
     - Rows ``lo_mute`` (-42 dB) and ``s1_muted_leakage`` (the LO path muted with codes +60 / -60),
       every corner; the crossings in ``runs/crossings.md``.
     - Met at the three corners and, with lo_buf's NMOS tail switch and a stronger mute driver, at the six crossings: ``lo_mute`` -56.7 to -73.6 dB, ``s1_muted_leakage`` -68.5 to -81.5 dB (``runs/lo_buf_mute_driver.txt``).
   * - T5
     - The aux comparison could hold two views of the core (extracted against a hand copy).
     - moderate
     - Both chains from the same core netlist; the no-aux chain with its aux gates at vcc.
     - ``aux`` prints ``cg_aux_db`` and ``cg_noaux_db``; their difference is the aux devices' share.
     - Met: one ``core`` subcircuit in both chains (the extracted one once drawn); CG 9.36 against
       9.16 dB at tt (schematic), 0.2 dB for the aux's 0.5 mS.

Found on the circuit (U1-U4)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - U1
     - After a 100 ns power-up the search starts with the aux gates 0.43 V, gm gates 5.7 mV off (tt).
     - serious
     - Aux bias resistors 17.7 kOhm; bias_ok's Cd 2 pF.
     - ``startup_core`` rows; fault ``aux_bias_resistor_long``.
     - Met at the three corners.
   * - U2
     - At ss, 105 C, low supplies lo_rep's swing halves: noise 78.8 uV.
     - serious
     - lo_rep on PTAT units; 30 fF attenuator shunt.
     - ``noise`` driven through lo_rep; row ``noise_hot_low``.
     - Met at three corners and hot low-supply crossings.
   * - U3
     - Documents omitted: codes null leakage only at the calibration's temperature; LO pins sit at 0.83 vcc; DAC drains forward-bias at power-up.
     - moderate
     - Stated in datasheet sections 2, 4; README; blocks' trim DAC.
     - None: documents only.
     - Stated.
   * - U4
     - Loaded by detector and DACs, the aux OIP3 gain falls to 0.66 dB.
     - serious
     - Detector tap biased only while calibrating.
     - ``aux`` chains loaded as the top.
     - Met at tt (6.05 dB); the DACs' 2.3 dB stands.
