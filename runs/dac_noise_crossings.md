# The trim DAC's LSB and the comparator's noise at the crossings: attempt 2 of each

The pending rows crossing_lsb (lsb_mv 0.307 mV at ff_mos_wcs, limit 0.20-0.30) and crossing_noise
(noise 57.3 uV at ff_mos_wcs, limit 50) from runs/crossings.md, traced and mended. Each bench ran
once at each of the six crossings (`runs/crossings.toml`, the `--corner/--at` arguments of
tools/crossings.py) and at the three locked corners (`signoff/iris_upmix.toml`), one ngspice
process a run, on a machine shared with other runs. The figure and row lines below each command
are signoff's own output; CPU-seconds are user + system of the command (`/usr/bin/time`). Wherever
a bench holds the core, it is the drawn core's extracted netlist; every other block is its
schematic. Commits: 7634582 (trim_dac md2, bias Rs), 99a7f49 and the next (comparator bleeds, noise
bench on the bias block's currents).

## Trace of the LSB (before the change)

Copies of the dac bench's deck as signoff wrote it (cells.spice, run.sp), with prints of operating
points and of the 100 MHz AC point added (scratch decks, not in the repository), at the tree before
these changes (a796ca1). The columns: the transconductor's gm; if_net's coupling (gates over pads,
differential, 100 MHz); the share of the transconductor's current that reaches the collectors at
100 MHz (gd over gm x coupling, aux included) and the share of the DAC's current at DC (collector
LSB over the DAC's own LSB into 0.5 V); the DAC's unit against 1/35 of its ib; the bias block's
sink against its nominal 3/8 of the replica's current difference; the step Vs; e* minus the
replica's drain ra; the bench's LSB.

| corner | gm of one transconductor mS | gates / pads | collectors / gm, 100 MHz | collectors / DAC, DC | DC over 100 MHz | DAC unit / (ib/35) | sink / (3/8) | Vs mV | e* - replica drain mV | LSB mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.61 | 0.970 | 0.843 | 0.875 | 1.038 | 0.955 | 1.022 | 189.8 | +9 | 0.2808 |
| slow_cold | 17.71 | 0.972 | 0.859 | 0.883 | 1.028 | 0.941 | 0.958 | 205.6 | +1 | 0.2774 |
| fast_hot | 20.89 | 0.967 | 0.842 | 0.882 | 1.048 | 0.962 | 1.087 | 169.9 | +20 | 0.2704 |
| ss_hot_low | 15.08 | 0.974 | 0.657 | 0.701 | 1.067 | 0.943 | 1.024 | 169.6 | -17 | 0.2571 |
| ff_cold_low | 21.77 | 0.966 | 0.929 | 0.947 | 1.019 | 0.953 | 1.011 | 207.2 | +24 | 0.2948 |
| tt_vcc_hi_vdd_lo | 20.68 | 0.970 | 0.855 | 0.887 | 1.037 | 0.955 | 0.996 | 190.6 | +10 | 0.2745 |
| tt_vcc_lo_vdd_hi | 18.49 | 0.970 | 0.830 | 0.862 | 1.040 | 0.953 | 1.047 | 188.9 | +7 | 0.2867 |
| ss_mos_bcs | 19.90 | 0.968 | 0.915 | 0.936 | 1.023 | 0.942 | 0.998 | 187.8 | +31 | 0.2604 |
| ff_mos_wcs | 19.39 | 0.971 | 0.698 | 0.745 | 1.067 | 0.966 | 1.044 | 192.5 | -17 | 0.3071 |

What moves the LSB: not if_net's coupling (0.966-0.974 everywhere) and not the quads' loading as
such (the 13.5 mS at ff_mos_wcs: the emitter node takes the same share of the DAC's current, so
only the DC-against-100 MHz column, 1.019-1.067, reaches the LSB, and it is alike at ff_mos_wcs and
ss_hot_low, the two ends of the window). The DAC's own reference mirror (md1, a plain diode at its
Vsg, against units at Vsd 0.2-0.3 V behind their cascodes) put the unit 3.4% under 1/35 at
ff_mos_wcs and 5.7% under at ss_hot_low: 2.4% of spread between the two ends, which no replica can
see. The sink column (vdd and the DAC's Vsg: -6 / +6% at slow_cold / fast_hot against tt) is what
the CTAT Vs was tuned against; e* against the replica's drains moves the replica's large-signal gm
against the core's by about +-1%.

Attempt 2: trim_dac's md1 cascoded by md2 (35 cascode units, gate on the ib pin: a wide-swing
cascode mirror), which put the LSB at 0.293 mV at tt and 0.318 mV at ff_mos_wcs (Rs/2 at 6.8 um;
spread 17% against the window's 18%); then Rs/2 6.8 -> 6.3 um (xrsa, xrsb in cells/bias.spice) to
centre it. Runs at commit 7634582:

### dac at the six crossings

    signoff sim runs/crossings.toml dac --corner slow_cold --at temp=105 --out build/a3/ss_hot_low.dac -j 1

40 CPU-seconds, 40 s wall

    dac slow_cold temp=105.0: id0_05=-2.1839e-09, ip0_05=0.00011525, idp_05=0.0002269, inp_05=0.0002287, idn_05=-0.0002305, ipn_05=0.0002305, lsb_mv=0.25533, range_mv=16.086, up_mv=16.086, dn_mv=16.341, gd_ms=-9.8804, gd_phase_deg=-179.06, i_lsb_ua=-2.5228, e_static_v=0.38607, dac_iv_err_lsb=0.095452, iv_err_m64_lsb=0.095452, iv_err_0_lsb=0.00035529, iv_err_p63_lsb=0.09417, iv_se_err_lsb=0.095493, lsb3_ua=3.6016
    row lsb_mv, met on the schematic: 0.255334 mV (at least 0.2, at most 0.3) at slow_cold temp=105.0
    row range_mv, met on the schematic: 16.08615 mV (at least 16) at slow_cold temp=105.0
    row dac_iv, met on the schematic: 0.09545191 LSB (at most 0.5) at slow_cold temp=105.0

    signoff sim runs/crossings.toml dac --corner fast_hot --at temp=-40 --at vdd=1.14 --at vcc=1.71 --out build/a3/ff_cold_low.dac -j 1

59 CPU-seconds, 60 s wall

    dac fast_hot temp=-40.0 vcc=1.71 vdd=1.14: id0_05=-2.6803e-09, ip0_05=0.00019835, idp_05=0.00039051, inp_05=0.00039361, idn_05=-0.00039671, ipn_05=0.00039671, lsb_mv=0.29022, range_mv=18.284, up_mv=18.284, dn_mv=18.574, gd_ms=-20.222, gd_phase_deg=-178.9, i_lsb_ua=-5.8687, e_static_v=0.42862, dac_iv_err_lsb=0.070338, iv_err_m64_lsb=0.070338, iv_err_0_lsb=0.00025992, iv_err_p63_lsb=0.069391, iv_se_err_lsb=0.070337, lsb3_ua=6.1985
    row lsb_mv, met on the schematic: 0.29022 mV (at least 0.2, at most 0.3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row range_mv, met on the schematic: 18.28393 mV (at least 16) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row dac_iv, met on the schematic: 0.07033848 LSB (at most 0.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

    signoff sim runs/crossings.toml dac --corner tt --at vcc=1.89 --at vdd=1.14 --out build/a3/tt_vcc_hi_vdd_lo.dac -j 1

28 CPU-seconds, 30 s wall

    dac tt vcc=1.89 vdd=1.14: id0_05=-2.8105e-09, ip0_05=0.00017177, idp_05=0.00033816, inp_05=0.00034084, idn_05=-0.00034353, ipn_05=0.00034353, lsb_mv=0.26936, range_mv=16.97, up_mv=16.97, dn_mv=17.239, gd_ms=-17.664, gd_phase_deg=-179.06, i_lsb_ua=-4.7578, e_static_v=0.4815, dac_iv_err_lsb=0.092548, iv_err_m64_lsb=0.092548, iv_err_0_lsb=0.00064728, iv_err_p63_lsb=0.091645, iv_se_err_lsb=0.092547, lsb3_ua=5.3676
    row lsb_mv, met on the schematic: 0.2693561 mV (at least 0.2, at most 0.3) at tt vcc=1.89 vdd=1.14
    row range_mv, met on the schematic: 16.96957 mV (at least 16) at tt vcc=1.89 vdd=1.14
    row dac_iv, met on the schematic: 0.09254827 LSB (at most 0.5) at tt vcc=1.89 vdd=1.14

    signoff sim runs/crossings.toml dac --corner tt --at vcc=1.71 --at vdd=1.26 --out build/a3/tt_vcc_lo_vdd_hi.dac -j 1

31 CPU-seconds, 31 s wall

    dac tt vcc=1.71 vdd=1.26: id0_05=-1.3883e-09, ip0_05=0.00016024, idp_05=0.00031546, inp_05=0.00031797, idn_05=-0.00032047, ipn_05=0.00032047, lsb_mv=0.28241, range_mv=17.792, up_mv=17.792, dn_mv=18.074, gd_ms=-15.288, gd_phase_deg=-179.06, i_lsb_ua=-4.3176, e_static_v=0.41091, dac_iv_err_lsb=0.035267, iv_err_m64_lsb=0.035267, iv_err_0_lsb=7.3249e-05, iv_err_p63_lsb=0.034728, iv_se_err_lsb=0.035285, lsb3_ua=5.0073
    row lsb_mv, met on the schematic: 0.2824122 mV (at least 0.2, at most 0.3) at tt vcc=1.71 vdd=1.26
    row range_mv, met on the schematic: 17.7921 mV (at least 16) at tt vcc=1.71 vdd=1.26
    row dac_iv, met on the schematic: 0.03526687 LSB (at most 0.5) at tt vcc=1.71 vdd=1.26

    signoff sim runs/crossings.toml dac --corner ss_mos_bcs --out build/a3/ss_mos_bcs.dac -j 1

40 CPU-seconds, 42 s wall

    dac ss_mos_bcs: id0_05=-2.3721e-09, ip0_05=0.00016157, idp_05=0.00031808, inp_05=0.00032061, idn_05=-0.00032313, ipn_05=0.00032313, lsb_mv=0.2587, range_mv=16.298, up_mv=16.298, dn_mv=16.557, gd_ms=-18.263, gd_phase_deg=-178.69, i_lsb_ua=-4.7246, e_static_v=0.4763, dac_iv_err_lsb=0.048802, iv_err_m64_lsb=0.048802, iv_err_0_lsb=0.00030011, iv_err_p63_lsb=0.048244, iv_se_err_lsb=0.048801, lsb3_ua=5.0489
    row lsb_mv, met on the schematic: 0.2587026 mV (at least 0.2, at most 0.3) at ss_mos_bcs
    row range_mv, met on the schematic: 16.29832 mV (at least 16) at ss_mos_bcs
    row dac_iv, met on the schematic: 0.04880181 LSB (at most 0.5) at ss_mos_bcs

    signoff sim runs/crossings.toml dac --corner ff_mos_wcs --out build/a3/ff_mos_wcs.dac -j 1

30 CPU-seconds, 30 s wall

    dac ff_mos_wcs: id0_05=-1.692e-09, ip0_05=0.0001729, idp_05=0.00034039, inp_05=0.00034309, idn_05=-0.0003458, ipn_05=0.0003458, lsb_mv=0.29892, range_mv=18.832, up_mv=18.832, dn_mv=19.13, gd_ms=-13.452, gd_phase_deg=-179.14, i_lsb_ua=-4.021, e_static_v=0.41005, dac_iv_err_lsb=0.045566, iv_err_m64_lsb=0.045566, iv_err_0_lsb=5.6731e-05, iv_err_p63_lsb=0.044857, iv_se_err_lsb=0.045562, lsb3_ua=5.4031
    row lsb_mv, met on the schematic: 0.2989181 mV (at least 0.2, at most 0.3) at ff_mos_wcs
    row range_mv, met on the schematic: 18.8321 mV (at least 16) at ff_mos_wcs
    row dac_iv, met on the schematic: 0.04556581 LSB (at most 0.5) at ff_mos_wcs

### dac at the three locked corners

    signoff sim signoff/iris_upmix.toml dac --corner tt,slow_cold,fast_hot -j 1 --out build/a3/locked.dac

121 CPU-seconds, 124 s wall

    dac tt: id0_05=-1.8137e-09, ip0_05=0.0001664, idp_05=0.00032759, inp_05=0.0003302, idn_05=-0.0003328, ipn_05=0.0003328, lsb_mv=0.27595, range_mv=17.385, up_mv=17.385, dn_mv=17.661, gd_ms=-16.492, gd_phase_deg=-179.06, i_lsb_ua=-4.5511, e_static_v=0.4464, dac_iv_err_lsb=0.045332, iv_err_m64_lsb=0.045332, iv_err_0_lsb=0.0001621, iv_err_p63_lsb=0.044703, iv_se_err_lsb=0.045331, lsb3_ua=5.1999
    dac slow_cold: id0_05=-1.2025e-09, ip0_05=0.00015206, idp_05=0.00029936, inp_05=0.00030174, idn_05=-0.00030412, ipn_05=0.00030412, lsb_mv=0.27572, range_mv=17.37, up_mv=17.37, dn_mv=17.646, gd_ms=-15.22, gd_phase_deg=-179.56, i_lsb_ua=-4.1964, e_static_v=0.39935, dac_iv_err_lsb=0.054262, iv_err_m64_lsb=0.054262, iv_err_0_lsb=0.00038091, iv_err_p63_lsb=0.053771, iv_se_err_lsb=0.054262, lsb3_ua=4.7518
    dac fast_hot: id0_05=-2.3673e-09, ip0_05=0.00016908, idp_05=0.00033287, inp_05=0.00033551, idn_05=-0.00033815, ipn_05=0.00033815, lsb_mv=0.26472, range_mv=16.678, up_mv=16.678, dn_mv=16.942, gd_ms=-17.608, gd_phase_deg=-178.23, i_lsb_ua=-4.6613, e_static_v=0.50097, dac_iv_err_lsb=0.061603, iv_err_m64_lsb=0.061603, iv_err_0_lsb=3.6495e-05, iv_err_p63_lsb=0.060579, iv_se_err_lsb=0.061646, lsb3_ua=5.2836
    row lsb_mv, met on the schematic: 0.2759502 mV (at least 0.2, at most 0.3) at tt; 3 values from 0.26472 to 0.27595
    row range_mv, met on the schematic: 16.67762 mV (at least 16) at fast_hot; 3 values from 16.678 to 17.385
    row dac_iv, met on the schematic: 0.06160329 LSB (at most 0.5) at fast_hot; 3 values from 0.045332 to 0.061603

(The same three corners also ran one at a time through runs/crossings.toml, which includes the
locked configuration, with the same figures: tt 0.27595, slow_cold 0.27572, fast_hot 0.26472 mV.)

### core_cg at tt (dac_headroom and mos_voltages read the DAC)

    signoff sim signoff/iris_upmix.toml core_cg --corner tt -j 1 --out build/a3/tt.core_cg

235 CPU-seconds, 242 s wall

    core_cg tt: cg_db=9.091, lo_dbc=-42.96, image_dbc=-59.52, e_star_v=0.4876, dac_headroom_v=0.7107, vcb_max_v=1.0695, mos_vds_max_v=1.4491, mos_vgs_max_v=0.8348, mos_vgd_max_v=1.259, mos_v_max_v=1.4491
    row cg, met on the schematic: 9.091 dB (at least 3) at tt
    row quad_vcb, met on the schematic: 1.0695 V (at most 1.6) at tt
    row r3_e_star, met on the schematic: 0.4876 V (at least 0.45, at most 0.55) at tt
    row r3_dac_headroom, met on the schematic: 0.7107 V (at least 0.45) at tt
    row mos_voltages, met on the schematic: 1.4491 V (at most 1.5) at tt


### mute and startup at tt (mute reads the DAC at codes +60 and -60; startup, the bias block)

    signoff sim signoff/iris_upmix.toml mute --corner tt -j 1 --out build/a3/tt.mute

146 CPU-seconds, 145 s wall

    mute tt: lo_on_mv=33.521, lo_off_mv=0.01821, mute_conv_db=-65.3
    row s1_muted_leakage, met on the schematic: -65.3 dB (at most -42) at tt

    signoff sim signoff/iris_upmix.toml startup --corner tt -j 1 --out build/a3/tt.startup

52 CPU-seconds, 52 s wall

    startup tt: ia_end=0.00010366, ib_end=0.00010366, ic_end=0.00010366, tok_a=1.7097e-06, tok_b=2.2097e-06, tok_c=1.8353e-06, vcc_at_ok_a=1.8, okd_max=1.7774e-06, oke_max=5.7341e-09, icross_vcc0=-4.688e-11, ivdd_vcc0=-3.3934e-06, icross_vdd0=1.0795e-13, ivcc_vdd0=-0.0016195, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=209.7, t_bias_ok_vddfirst_ns=209.69, t_bias_ok_vccfirst_ns=-164.69, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=1.7774e-06, bias_ok_vdd0_v=5.7341e-09, i_cross_vcc0_ua=4.688e-05, i_cross_vdd0_ua=1.0795e-07, i_vdd_vcc0_ua=3.3934, i_vcc_vdd0_ua=1619.5
    row startup, met on the schematic: 0.9999971 (at least 0.95, at most 1.05) at tt

## Trace of the noise (before the change)

The preamp's first stage alone: copies of the detector and comparator cells from the noise bench's
netlist, the comparator's inputs at the detector's output common mode with a 1 MHz differential
AC source, once with the bench's fixed 100 uA into detector and comparator, once with the bias
block's currents as the top netlist wires them (scratch decks, tree a796ca1, not in the
repository). Pair Vds is stage 1's output common mode minus its tail node.

| corner | inputs' common mode, V: 100 uA / bias block | ib from the bias block, uA | stage-1 gain: 100 uA / bias block | pair Vds with the bias block, V |
|---|---|---|---|---|
| tt | 0.666 / 0.693 | 106 | 7.05 / 7.01 | 0.25 |
| slow_cold | 0.850 / 0.683 | 74.5 | 7.27 / 8.33 | 0.40 |
| fast_hot | 0.438 / 0.631 | 148 | 6.15 / 5.63 | 0.17 |
| ss_hot_low | 0.671 / 0.768 | 119 | 5.71 / 0.77 | 0.04 |
| ff_cold_low | 0.591 / 0.536 | 91.3 | 8.22 / 8.22 | 0.45 |
| tt_vcc_hi_vdd_lo | 0.673 / 0.705 | 106 | 6.80 / 6.69 | 0.18 |
| tt_vcc_lo_vdd_hi | 0.657 / 0.680 | 105 | 7.31 / 7.29 | 0.33 |
| ss_mos_bcs | 0.502 / 0.571 | 116 | 7.33 / 7.54 | 0.45 |
| ff_mos_wcs | 0.827 / 0.800 | 97.2 | 1.73 / 4.16 | 0.08 |

The inputs sit at the detector's output common mode (its mixers' bias, 20 uA x rhigh) and the
4.7 kohm loads dropped the whole pair current: where the common mode is high and the drop large
the pair leaves saturation. The bench's fixed 100 uA was part of the miss at ff_mos_wcs (gain 1.73
against 4.16 with the bias block's current), and it hid a worse one: with the bias block's current
the stage gives 0.77 at ss_hot_low. With the bench alone on the bias block's currents (the cell
unchanged, tree 99a7f49's bench with a796ca1's comparator), ff_mos_wcs read:

    signoff sim runs/crossings.toml noise --corner ff_mos_wcs --out build/n2bench/ff_mos_wcs.noise -j 1

431 CPU-seconds, 441 s wall

    noise ff_mos_wcs: ai=-0.021792, aq=-0.0090588, bi=0.0090654, bq=-0.021977, apre=-0.07987, det_gain=2.3603, det_gain_q=2.3771, gain_pre_rf=7.987, axis_i_deg=-157.41, axis_q_deg=202.4, vin_uv=44.72
    row noise, met on the schematic: 44.71955 uV (at most 50) at ff_mos_wcs

Attempt 2: the noise bench takes the detector's and the comparator's currents from the bias block
(circuit n holds one; circuits a and b take copies of its two currents), and the comparator's stage
1 gets PMOS bleeds (0.45 ib a side, W=4u L=1u) so that its loads carry about 0.6 of the pair's
current. Runs at commit 1d90d8a (the tt and ff_mos_wcs runs started a few minutes before its last
comment edit in the deck; the netlist is the same). The same cells with a bias block in each of
the bench's three circuits (commit 99a7f49) read the same figures at all nine (tt 30.578,
ff_mos_wcs 34.097, ss_hot_low 48.431 uV) at 395 CPU-seconds at tt.

### noise at the six crossings

    signoff sim runs/crossings.toml noise --corner slow_cold --at temp=105 --out build/n4/ss_hot_low.noise -j 1

288 CPU-seconds, 293 s wall

    noise slow_cold temp=105.0: ai=-0.018792, aq=-0.0096599, bi=0.0096282, bq=-0.018908, apre=-0.10915, det_gain=2.1115, det_gain_q=2.1232, gain_pre_rf=10.915, axis_i_deg=-152.87, axis_q_deg=207.06, vin_uv=48.431
    row noise, met on the schematic: 48.43092 uV (at most 50) at slow_cold temp=105.0

    signoff sim runs/crossings.toml noise --corner fast_hot --at temp=-40 --at vdd=1.14 --at vcc=1.71 --out build/n4/ff_cold_low.noise -j 1

207 CPU-seconds, 207 s wall

    noise fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ai=-0.030944, aq=-0.0036876, bi=0.0037059, bq=-0.0312, apre=-0.23588, det_gain=3.1165, det_gain_q=3.1417, gain_pre_rf=23.588, axis_i_deg=-173.17, axis_q_deg=186.74, vin_uv=22.904
    row noise, met on the schematic: 22.90389 uV (at most 50) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

    signoff sim runs/crossings.toml noise --corner tt --at vcc=1.89 --at vdd=1.14 --out build/n4/tt_vcc_hi_vdd_lo.noise -j 1

315 CPU-seconds, 333 s wall

    noise tt vcc=1.89 vdd=1.14: ai=-0.025844, aq=-0.0070876, bi=0.0070929, bq=-0.026002, apre=-0.17868, det_gain=2.68, det_gain_q=2.6951, gain_pre_rf=17.868, axis_i_deg=-164.65, axis_q_deg=195.25, vin_uv=30.575
    row noise, met on the schematic: 30.57456 uV (at most 50) at tt vcc=1.89 vdd=1.14

    signoff sim runs/crossings.toml noise --corner tt --at vcc=1.71 --at vdd=1.26 --out build/n4/tt_vcc_lo_vdd_hi.noise -j 1

276 CPU-seconds, 283 s wall

    noise tt vcc=1.71 vdd=1.26: ai=-0.025477, aq=-0.0072988, bi=0.0073006, bq=-0.025657, apre=-0.18642, det_gain=2.6502, det_gain_q=2.6675, gain_pre_rf=18.642, axis_i_deg=-164.01, axis_q_deg=195.88, vin_uv=30.627
    row noise, met on the schematic: 30.62671 uV (at most 50) at tt vcc=1.71 vdd=1.26

    signoff sim runs/crossings.toml noise --corner ss_mos_bcs --out build/n4/ss_mos_bcs.noise -j 1

303 CPU-seconds, 307 s wall

    noise ss_mos_bcs: ai=-0.028741, aq=-0.0044661, bi=0.0044809, bq=-0.028875, apre=-0.20709, det_gain=2.9088, det_gain_q=2.9218, gain_pre_rf=20.709, axis_i_deg=-171.14, axis_q_deg=188.79, vin_uv=28.535
    row noise, met on the schematic: 28.53457 uV (at most 50) at ss_mos_bcs

    signoff sim runs/crossings.toml noise --corner ff_mos_wcs --out build/n4/ff_mos_wcs.noise -j 1

295 CPU-seconds, 313 s wall

    noise ff_mos_wcs: ai=-0.021806, aq=-0.0090749, bi=0.0090487, bq=-0.021987, apre=-0.15071, det_gain=2.3609, det_gain_q=2.3786, gain_pre_rf=15.071, axis_i_deg=-157.46, axis_q_deg=202.43, vin_uv=34.097
    row noise, met on the schematic: 34.09744 uV (at most 50) at ff_mos_wcs

### noise at the three locked corners

    signoff sim signoff/iris_upmix.toml noise --corner tt --out build/n4/tt.noise -j 1

238 CPU-seconds, 248 s wall

    noise tt: ai=-0.025677, aq=-0.0071858, bi=0.0071895, bq=-0.025846, apre=-0.18277, det_gain=2.6664, det_gain_q=2.6826, gain_pre_rf=18.277, axis_i_deg=-164.36, axis_q_deg=195.54, vin_uv=30.578
    row noise, met on the schematic: 30.57822 uV (at most 50) at tt

    signoff sim signoff/iris_upmix.toml noise --corner slow_cold --out build/n4/slow_cold.noise -j 1

292 CPU-seconds, 294 s wall

    noise slow_cold: ai=-0.024399, aq=-0.011459, bi=0.011385, bq=-0.024764, apre=-0.20084, det_gain=2.6925, det_gain_q=2.7286, gain_pre_rf=20.084, axis_i_deg=-154.99, axis_q_deg=204.83, vin_uv=23.214
    row noise, met on the schematic: 23.21353 uV (at most 50) at slow_cold

    signoff sim signoff/iris_upmix.toml noise --corner fast_hot --out build/n4/fast_hot.noise -j 1

242 CPU-seconds, 243 s wall

    noise fast_hot: ai=-0.022474, aq=-0.0029081, bi=0.0029133, bq=-0.022511, apre=-0.14105, det_gain=2.2662, det_gain_q=2.2698, gain_pre_rf=14.105, axis_i_deg=-172.61, axis_q_deg=187.36, vin_uv=41.187
    row noise, met on the schematic: 41.1868 uV (at most 50) at fast_hot

### The comparator's other benches at the locked corners (commit 99a7f49's cells)

    signoff sim signoff/iris_upmix.toml cmp_offset --corner tt --samples 3 -j 1 --out build/n3/cmp_offset

106 CPU-seconds, 108 s wall

    cmp_offset tt mismatch: g1a=0.016977..0.043318(sigma 0.0143), g1b=0.015528..0.041879(sigma 0.0143), g2a=0.0089201..0.010082(sigma 0.000638), g2b=-0.011146..-0.0095112(sigma 0.000915), g2z=-0.0012284..2.1252e-05(sigma 0.000704), t63=4.1891e-08..4.1905e-08(sigma 7.06e-12), accend=-4.1992e-05..8.7888e-06(sigma 2.6e-05), outlo=5.0569e-08..5.1623e-08(sigma 5.28e-10), outhi=1.2, tda=1.0978e-09..1.1957e-09(sigma 4.9e-11), tdb=1.1206e-09..1.2345e-09(sigma 5.77e-11), iavg=-0.00071726..-0.00070339(sigma 7.1e-06), trip_mv=-0.041992..0.0087888(sigma 0.026), cmp_gain=97.967..100.43(sigma 1.39), cmp_gain1=7.1921..7.2483(sigma 0.03), cmp_tau_ns=1.866..1.8801(sigma 0.00706), t_dec_ns=1.194..1.2345(sigma 0.0229), check_ok=1, idd_ua=703.39..717.26(sigma 7.1)
    row cmp_trip_mc, met on the schematic: -0.04199219 mV (at least -0.33, at most 0.33) at tt sample 2; 3 values from -0.041992 to 0.0087888

    signoff sim signoff/iris_upmix.toml detstep --corner tt -j 1 --out build/n3/tt.detstep

254 CPU-seconds, 266 s wall

    detstep tt: det0=-5.1629e-12, pre0=-3.7508e-11, detend=-0.022289, preend=-0.1575, pre28=-0.15731, t63=8.4208e-09, det_tau_ns=3.4208, step_residue_lsb=0.034168, det_gain=2.5679, pre_gain=7.0663
    row r2_step_residue, met on the schematic: 0.03416802 LSB (at most 0.25) at tt

    signoff sim signoff/iris_upmix.toml detstep --corner slow_cold -j 1 --out build/n3/slow_cold.detstep

225 CPU-seconds, 226 s wall

    detstep slow_cold: det0=6.9071e-12, pre0=-6.1009e-11, detend=-0.023218, preend=-0.19795, pre28=-0.19768, t63=8.8576e-09, det_tau_ns=3.8576, step_residue_lsb=0.038488, det_gain=2.6749, pre_gain=8.526
    row r2_step_residue, met on the schematic: 0.03848773 LSB (at most 0.25) at slow_cold

    signoff sim signoff/iris_upmix.toml detstep --corner fast_hot -j 1 --out build/n3/fast_hot.detstep

252 CPU-seconds, 257 s wall

    detstep fast_hot: det0=-4.8857e-12, pre0=-3.039e-11, detend=-0.018206, preend=-0.099278, pre28=-0.099249, t63=7.8176e-09, det_tau_ns=2.8176, step_residue_lsb=0.0081621, det_gain=2.0975, pre_gain=5.453
    row r2_step_residue, met on the schematic: 0.008162096 LSB (at most 0.25) at fast_hot

## CPU at tt, before (a796ca1) and after

The two benches changed, at tt, on the same shared machine: before, in a copy of the tree at
a796ca1 (`git archive`, with this worktree's build/ inputs); after, the runs above (the dac through
runs/crossings.toml, which includes signoff/iris_upmix.toml). The dac bench is unchanged (33
against 33 CPU-seconds); the noise bench's bias block costs 46 CPU-seconds at tt (238 against 192).

    signoff sim signoff/iris_upmix.toml dac --corner tt -j 1 --out build/base/tt.dac

33 CPU-seconds, 34 s wall

    dac tt: id0_05=-1.7299e-09, ip0_05=0.00016934, idp_05=0.00033339, inp_05=0.00033604, idn_05=-0.00033869, ipn_05=0.00033869, lsb_mv=0.28079, range_mv=17.69, up_mv=17.69, dn_mv=17.97, gd_ms=-16.5, gd_phase_deg=-179.06, i_lsb_ua=-4.6329, e_static_v=0.44653, dac_iv_err_lsb=0.0433, iv_err_m64_lsb=0.0433, iv_err_0_lsb=0.00017066, iv_err_p63_lsb=0.042723, iv_se_err_lsb=0.043318, lsb3_ua=5.292
    row lsb_mv, met on the schematic: 0.2807894 mV (at least 0.2, at most 0.3) at tt
    row range_mv, met on the schematic: 17.68987 mV (at least 16) at tt
    row dac_iv, met on the schematic: 0.04330011 LSB (at most 0.5) at tt

    signoff sim runs/crossings.toml dac --corner tt --out build/a3/tt.dac -j 1

33 CPU-seconds, 33 s wall

    dac tt: id0_05=-1.8137e-09, ip0_05=0.0001664, idp_05=0.00032759, inp_05=0.0003302, idn_05=-0.0003328, ipn_05=0.0003328, lsb_mv=0.27595, range_mv=17.385, up_mv=17.385, dn_mv=17.661, gd_ms=-16.492, gd_phase_deg=-179.06, i_lsb_ua=-4.5511, e_static_v=0.4464, dac_iv_err_lsb=0.045332, iv_err_m64_lsb=0.045332, iv_err_0_lsb=0.0001621, iv_err_p63_lsb=0.044703, iv_se_err_lsb=0.045331, lsb3_ua=5.1999
    row lsb_mv, met on the schematic: 0.2759502 mV (at least 0.2, at most 0.3) at tt
    row range_mv, met on the schematic: 17.385 mV (at least 16) at tt
    row dac_iv, met on the schematic: 0.04533224 LSB (at most 0.5) at tt

    signoff sim signoff/iris_upmix.toml noise --corner tt -j 1 --out build/base/tt.noise

192 CPU-seconds, 193 s wall

    noise tt: ai=-0.02549, aq=-0.0072773, bi=0.0072705, bq=-0.025609, apre=-0.17867, det_gain=2.6507, det_gain_q=2.6623, gain_pre_rf=17.867, axis_i_deg=-164.08, axis_q_deg=195.86, vin_uv=30.093
    row noise, met on the schematic: 30.09285 uV (at most 50) at tt

    signoff sim signoff/iris_upmix.toml noise --corner tt --out build/n4/tt.noise -j 1

238 CPU-seconds, 248 s wall

    noise tt: ai=-0.025677, aq=-0.0071858, bi=0.0071895, bq=-0.025846, apre=-0.18277, det_gain=2.6664, det_gain_q=2.6826, gain_pre_rf=18.277, axis_i_deg=-164.36, axis_q_deg=195.54, vin_uv=30.578
    row noise, met on the schematic: 30.57822 uV (at most 50) at tt

