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
     - Logic bench met: worst residue 2.36 LSB over +-15 degrees with noise (``logic_bench``). Rotation 0.3 / 5.3 / 6.0 degrees (tt / slow_cold / fast_hot) in ``det_axis``, run outside CI. Not built yet: ``model.rot_deg`` and the two 25-degree cases in ``tests/cases``.
   * - R2
     - A detector coupled through 15 fF is noisy (53-77 uV at tau 2 ns) or slow (14-24 ns).
     - serious
     - npn tap amplifier before the passive mixers, tau_det <= 4 ns, gates driven from lo_rep and
       biased from a constant-Ron replica.
     - ``benches/detstep.sp`` (residue at the strobe), ``noise`` bench (``noise.vin_uv``).
     - Met at the three corners: ``noise`` 29.4 / 28.5 / 43.6 uV (CI); ``detstep`` tau 3.48 / 3.79 / 2.92 ns, residue 0.009 / 0.097 / 0.001 LSB (run outside CI).
   * - R3
     - Emitter nodes at 0.86-1.07 V at fast_hot starve the DAC; with vdd at 0 V the DAC's
       drains forward-bias into the vdd well.
     - serious
     - Vbe-replica base bias, e* = 0.5 +- 0.05 V; DAC output wells on vcc.
     - ``core_cg`` prints ``e_star_v`` and ``dac_headroom_v``; ``startup`` prints the cross-rail
       current with one rail at 0 V.
     - Open: e* 0.514 V at tt but 0.439 (slow_cold) and 0.615 (fast_hot), row ``r3_e_star`` pending; DAC headroom met (>= 0.645 V, row ``r3_dac_headroom``); cross-rail current with a rail at 0 V below 0.1 nA (``startup``).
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
     - ``benches/unmute.sp``: detector output at every strobe against settled.
     - Not built yet (pending ``r5_unmute``): the whole signal path at 24 GHz over a search is longer than CI allows; it will be a make target with its result under ``runs/``.
   * - R6
     - Codes wrap at the ends of the range (-63.9 LSB ends at +63, then wraps to -64).
     - moderate
     - Wider signed accumulator, saturated to [-64, +63].
     - ``rtl/tb_iris_cal.sv`` cases at +-63.6, +-63.9, +-64.5 and +-80 LSB.
     - Met: the saturation cases pass in the logic bench (``logic_bench``).
   * - R7
     - Whole-circuit benches start with the IF coupling caps off their steady state: -7.6 dBc
       in the LO bin and -35.6 dBc at LO +- 250 MHz with no ripple.
     - serious
     - Benches preset the coupling networks at their steady state and print the LO bin of each
       window half.
     - ``top`` and ``core_cg`` print ``lo_bin_a_dbc`` and ``lo_bin_b_dbc``.
     - Open: ``top`` presets the IF networks (``gen_if``), yet its LO bin halves differ by 1.08 / 0.55 / 1.89 dB (row ``r7_lo_halves`` pending); ``core_cg`` 0.62 dB at tt.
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
     - Open: one whole-circuit run per corner (``top``, 11.6 min at tt); but ``aux`` (two whole chains at two levels, about 30 min) sets the CI time, 34 minutes (141 CPU-minutes) on 8 cores against an aim of 30 minutes.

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
       Not run yet: the muted leakage of the whole circuit with a near-full-range core offset, and
       that vector in the model's auto-zero (the model is not built).
     - Fixed in lo_buf: muted LO at the bases -66.8 / -65.9 / -55.4 dB relative to on (row ``lo_mute``). Not built yet: the whole circuit's muted leakage with a large core offset, and the model's use of it (pending ``s1_muted_leakage``).
   * - S2
     - Output offset storage leaves the latch offset; 20 mV of latch offset over a gain of 10 is
       3.3 LSB on one axis, about -38 dBc, and no bench measured it.
     - serious
     - Two more gain stages, each storing its own offset, between the preamp and a latch that
       sits on driven nodes; latch devices sized for their own offset.
     - ``cmp_offset`` bench over 10 fixed-seed mismatch samples, row ``cmp_trip_mc``. Not yet in
       the model (not built).
     - Fixed in the comparator: trip point after auto-zero -0.022..+0.063 mV over 10 samples at tt (row ``cmp_trip_mc``; budget 0.33 mV); 5 and 10 samples at slow_cold and fast_hot within 0.13 mV outside CI. Not built yet: the per-axis offset in the model (pending ``s2_offset_in_model``).
   * - S3
     - Calibration runs while vcc is still ramping (reference at 70% near vcc = 1.2 V), and its
       codes are kept; with a 10 us ramp the whole search ends below 1.3 V.
     - serious
     - bias_ok also needs vcc above its sense threshold (1.58-1.60 V over corners) and a settling
       delay (RC, 0.15-0.6 us) inside bias.
     - ``startup_slow`` bench (vcc over 6 us, logic in d_cosim), row ``r4_vcc_slow_ramp``; planted
       fault ``tests/faults/bias_ok_ignores_vcc.patch`` (the vcc sense left out) must fail it.
       Not run yet: the bias currents and gate biases checked at the start of auto-zero.
     - Fixed: vcc 1.67-1.71 V when the search starts on a 6 us ramp (row ``r4_vcc_slow_ramp``); the planted fault gives 0.90 V at tt.
   * - S4
     - A bias_ok dip during transmission restarts the search on the live IF and keeps wrong codes.
     - serious
     - After cal_done the logic keeps codes and cal_done through a loss of bias_ok; only a reset
       recalibrates. Before cal_done the IF must be off (stated in the README's use notes).
     - ``rtl/tb_iris_cal.sv``: loss of bias_ok after cal_done holds codes, no strobe; row
       ``logic_bench``.
     - Fixed: codes held through a loss of bias_ok after cal_done, no strobe (logic bench); the use notes in the README say that the IF stays off until cal_done.
