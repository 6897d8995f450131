# Crossings of the specification's ranges

Written by tools/crossings.py on 2026-12-22 (`make crossings`). Wherever a bench holds
the core, it is the drawn core's extracted netlist (build/extracted/core_merged.spice, through
signoff/iris_upmix.toml); every other block is its schematic. Each block's shortest bench ran once at each
crossing below; the figure lines and verdicts are signoff's own output. A failed run is kept as it ran.

## ss_hot_low: ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner slow_cold --out build/crossings/ss_hot_low.startup_core -j 1 --at temp=105

exit 0, 27 CPU-seconds, 21 s wall

    startup_core slow_cold temp=105.0: t_ramp_ns=100, t_bias_ok_ns=806, search_from_ns=930, search_to_ns=1190, aux_gate_err_mv=3.761, aux_gate_err_at_ns=930, aux_gate_settled_v=1.4029, gm_gate_err_mv=0.316, gm_gate_err_at_ns=930, gm_gate_settled_v=0.7012, e_star_err_mv=0.35, e_star_err_at_ns=930, e_star_settled_v=0.3551, cpu_s=24.2
    row startup_aux_gates, met on the schematic: 3.761 mV (at most 11) at slow_cold temp=105.0
    row startup_gm_gates, met on the schematic: 0.316 mV (at most 0.8) at slow_cold temp=105.0
    row startup_e_star, met on the schematic: 0.35 mV (at most 28) at slow_cold temp=105.0

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner slow_cold --out build/crossings/ss_hot_low.startup -j 1 --at temp=105

exit 0, 30 CPU-seconds, 30 s wall

    startup slow_cold temp=105.0: ia_end=0.00011738, ib_end=0.00011738, ic_end=0.00011738, tok_a=2.1655e-06, tok_b=2.6654e-06, tok_c=2.2513e-06, vcc_at_ok_a=1.71, okd_max=2.4304e-06, oke_max=1.3225e-09, icross_vcc0=-1.3572e-12, ivdd_vcc0=-3.1897e-06, icross_vdd0=7.6173e-14, ivcc_vdd0=-0.0014567, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=665.46, t_bias_ok_vddfirst_ns=665.36, t_bias_ok_vccfirst_ns=251.34, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=2.4304e-06, bias_ok_vdd0_v=1.3225e-09, i_cross_vcc0_ua=1.3572e-06, i_cross_vdd0_ua=7.6173e-08, i_vdd_vcc0_ua=3.1897, i_vcc_vdd0_ua=1456.7
    row startup, met on the schematic: 0.9999966 (at least 0.95, at most 1.05) at slow_cold temp=105.0

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner slow_cold --out build/crossings/ss_hot_low.core_cg -j 1 --at temp=105

exit 1, 66 CPU-seconds, 66 s wall

    core_cg slow_cold temp=105.0: cg_db=4.212, lo_dbc=-47.13, image_dbc=-58.88, e_star_v=0.382, dac_headroom_v=0.7564, vcb_max_v=0.8552, mos_vds_max_v=1.4368, mos_vgs_max_v=0.8342, mos_vgd_max_v=1.2592, mos_v_max_v=1.4368
    row cg, met on the schematic: 4.212 dB (at least 3) at slow_cold temp=105.0
    row quad_vcb, met on the schematic: 0.8552 V (at most 1.6) at slow_cold temp=105.0
    row r3_e_star, missed on the schematic: 0.382 V (at least 0.45, at most 0.55) at slow_cold temp=105.0
    row r3_dac_headroom, met on the schematic: 0.7564 V (at least 0.45) at slow_cold temp=105.0
    row mos_voltages, met on the schematic: 1.4368 V (at most 1.5) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

## ff_cold_low: ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner fast_hot --out build/crossings/ff_cold_low.startup_core -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 28 CPU-seconds, 24 s wall

    startup_core fast_hot temp=-40.0 vcc=1.71 vdd=1.14: t_ramp_ns=100, t_bias_ok_ns=612.8, search_from_ns=736.8, search_to_ns=996.8, aux_gate_err_mv=1.254, aux_gate_err_at_ns=736.8, aux_gate_settled_v=1.3941, gm_gate_err_mv=0.106, gm_gate_err_at_ns=736.8, gm_gate_settled_v=0.6777, e_star_err_mv=0.059, e_star_err_at_ns=736.8, e_star_settled_v=0.4001, cpu_s=25.4
    row startup_aux_gates, met on the schematic: 1.254 mV (at most 11) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row startup_gm_gates, met on the schematic: 0.106 mV (at most 0.8) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row startup_e_star, met on the schematic: 0.059 mV (at most 28) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner fast_hot --out build/crossings/ff_cold_low.startup -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 33 CPU-seconds, 33 s wall

    startup fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ia_end=8.8924e-05, ib_end=8.8924e-05, ic_end=8.8924e-05, tok_a=1.9441e-06, tok_b=2.4441e-06, tok_c=2.0798e-06, vcc_at_ok_a=1.71, okd_max=1.5962e-06, oke_max=2.1411e-09, icross_vcc0=-1.0358e-10, ivdd_vcc0=-3.6758e-06, icross_vdd0=1.6595e-13, ivcc_vdd0=-0.0017018, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=444.1, t_bias_ok_vddfirst_ns=444.06, t_bias_ok_vccfirst_ns=79.841, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.5962e-06, bias_ok_vdd0_v=2.1411e-09, i_cross_vcc0_ua=0.00010358, i_cross_vdd0_ua=1.6595e-07, i_vdd_vcc0_ua=3.6758, i_vcc_vdd0_ua=1701.8
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner fast_hot --out build/crossings/ff_cold_low.core_cg -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 1, 93 CPU-seconds, 93 s wall

    core_cg fast_hot temp=-40.0 vcc=1.71 vdd=1.14: cg_db=11.218, lo_dbc=-43.08, image_dbc=-52.82, e_star_v=0.5565, dac_headroom_v=0.5835, vcb_max_v=1.1793, mos_vds_max_v=1.3095, mos_vgs_max_v=0.8145, mos_vgd_max_v=1.1156, mos_v_max_v=1.3095
    row cg, met on the schematic: 11.218 dB (at least 3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row quad_vcb, met on the schematic: 1.1793 V (at most 1.6) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_e_star, missed on the schematic: 0.5565 V (at least 0.45, at most 0.55) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.5835 V (at least 0.45) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row mos_voltages, met on the schematic: 1.3095 V (at most 1.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

## tt_vcc_hi_vdd_lo: tt, 27 C, vcc 1.89 V, vdd 1.14 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.startup_core -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 25 CPU-seconds, 21 s wall

    startup_core tt vcc=1.89 vdd=1.14: t_ramp_ns=100, t_bias_ok_ns=727.6, search_from_ns=851.6, search_to_ns=1111.6, aux_gate_err_mv=2.328, aux_gate_err_at_ns=851.6, aux_gate_settled_v=1.5707, gm_gate_err_mv=0.209, gm_gate_err_at_ns=851.6, gm_gate_settled_v=0.709, e_star_err_mv=0.176, e_star_err_at_ns=851.6, e_star_settled_v=0.4379, cpu_s=22.4
    row startup_aux_gates, met on the schematic: 2.328 mV (at most 11) at tt vcc=1.89 vdd=1.14
    row startup_gm_gates, met on the schematic: 0.209 mV (at most 0.8) at tt vcc=1.89 vdd=1.14
    row startup_e_star, met on the schematic: 0.176 mV (at most 28) at tt vcc=1.89 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.startup -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 26 CPU-seconds, 25 s wall

    startup tt vcc=1.89 vdd=1.14: ia_end=0.00010429, ib_end=0.00010429, ic_end=0.00010429, tok_a=1.9908e-06, tok_b=2.491e-06, tok_c=2.1895e-06, vcc_at_ok_a=1.89, okd_max=1.8354e-06, oke_max=1.2355e-09, icross_vcc0=-4.6739e-11, ivdd_vcc0=-3.2241e-06, icross_vdd0=1.0649e-13, ivcc_vdd0=-0.001674, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=490.78, t_bias_ok_vddfirst_ns=491.03, t_bias_ok_vccfirst_ns=189.48, vcc_at_bias_ok_v=1.89, bias_ok_vcc0_v=1.8354e-06, bias_ok_vdd0_v=1.2355e-09, i_cross_vcc0_ua=4.6739e-05, i_cross_vdd0_ua=1.0649e-07, i_vdd_vcc0_ua=3.2241, i_vcc_vdd0_ua=1674
    row startup, met on the schematic: 1.000002 (at least 0.95, at most 1.05) at tt vcc=1.89 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.core_cg -j 1 --at vcc=1.89 --at vdd=1.14

exit 1, 62 CPU-seconds, 61 s wall

    core_cg tt vcc=1.89 vdd=1.14: cg_db=9.365, lo_dbc=-40.84, image_dbc=-62.77, e_star_v=0.5152, dac_headroom_v=0.6248, vcb_max_v=1.143, mos_vds_max_v=1.5144, mos_vgs_max_v=0.8433, mos_vgd_max_v=1.322, mos_v_max_v=1.5144
    row cg, met on the schematic: 9.365 dB (at least 3) at tt vcc=1.89 vdd=1.14
    row quad_vcb, met on the schematic: 1.143 V (at most 1.6) at tt vcc=1.89 vdd=1.14
    row r3_e_star, met on the schematic: 0.5152 V (at least 0.45, at most 0.55) at tt vcc=1.89 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.6248 V (at least 0.45) at tt vcc=1.89 vdd=1.14
    row mos_voltages, missed on the schematic: 1.5144 V (at most 1.5) at tt vcc=1.89 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

## tt_vcc_lo_vdd_hi: tt, 27 C, vcc 1.71 V, vdd 1.26 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.startup_core -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 18 CPU-seconds, 15 s wall

    startup_core tt vcc=1.71 vdd=1.26: t_ramp_ns=100, t_bias_ok_ns=697.5, search_from_ns=821.5, search_to_ns=1081.5, aux_gate_err_mv=3.073, aux_gate_err_at_ns=821.5, aux_gate_settled_v=1.3951, gm_gate_err_mv=0.286, gm_gate_err_at_ns=821.5, gm_gate_settled_v=0.6898, e_star_err_mv=0.219, e_star_err_at_ns=821.5, e_star_settled_v=0.3831, cpu_s=16.1
    row startup_aux_gates, met on the schematic: 3.073 mV (at most 11) at tt vcc=1.71 vdd=1.26
    row startup_gm_gates, met on the schematic: 0.286 mV (at most 0.8) at tt vcc=1.71 vdd=1.26
    row startup_e_star, met on the schematic: 0.219 mV (at most 28) at tt vcc=1.71 vdd=1.26

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.startup -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 27 CPU-seconds, 27 s wall

    startup tt vcc=1.71 vdd=1.26: ia_end=0.00010296, ib_end=0.00010296, ic_end=0.00010296, tok_a=2.0434e-06, tok_b=2.5434e-06, tok_c=2.1537e-06, vcc_at_ok_a=1.71, okd_max=1.7365e-06, oke_max=1.163e-09, icross_vcc0=-4.6923e-11, ivdd_vcc0=-3.5627e-06, icross_vdd0=1.0613e-13, ivcc_vdd0=-0.0015648, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=543.43, t_bias_ok_vddfirst_ns=543.42, t_bias_ok_vccfirst_ns=153.71, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.7365e-06, bias_ok_vdd0_v=1.163e-09, i_cross_vcc0_ua=4.6923e-05, i_cross_vdd0_ua=1.0613e-07, i_vdd_vcc0_ua=3.5627, i_vcc_vdd0_ua=1564.8
    row startup, met on the schematic: 1.000001 (at least 0.95, at most 1.05) at tt vcc=1.71 vdd=1.26

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.core_cg -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 76 CPU-seconds, 75 s wall

    core_cg tt vcc=1.71 vdd=1.26: cg_db=8.718, lo_dbc=-41.22, image_dbc=-61.43, e_star_v=0.4661, dac_headroom_v=0.792, vcb_max_v=1.0002, mos_vds_max_v=1.3792, mos_vgs_max_v=0.8247, mos_vgd_max_v=1.191, mos_v_max_v=1.3792
    row cg, met on the schematic: 8.718 dB (at least 3) at tt vcc=1.71 vdd=1.26
    row quad_vcb, met on the schematic: 1.0002 V (at most 1.6) at tt vcc=1.71 vdd=1.26
    row r3_e_star, met on the schematic: 0.4661 V (at least 0.45, at most 0.55) at tt vcc=1.71 vdd=1.26
    row r3_dac_headroom, met on the schematic: 0.792 V (at least 0.45) at tt vcc=1.71 vdd=1.26
    row mos_voltages, met on the schematic: 1.3792 V (at most 1.5) at tt vcc=1.71 vdd=1.26

## ss_mos_bcs: ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.startup_core -j 1

exit 0, 22 CPU-seconds, 19 s wall

    startup_core ss_mos_bcs: t_ramp_ns=100, t_bias_ok_ns=534.2, search_from_ns=658.2, search_to_ns=918.2, aux_gate_err_mv=1.222, aux_gate_err_at_ns=658.2, aux_gate_settled_v=1.3971, gm_gate_err_mv=0.105, gm_gate_err_at_ns=658.2, gm_gate_settled_v=0.7605, e_star_err_mv=0.065, e_star_err_at_ns=658.2, e_star_settled_v=0.4288, cpu_s=19.5
    row startup_aux_gates, met on the schematic: 1.222 mV (at most 11) at ss_mos_bcs
    row startup_gm_gates, met on the schematic: 0.105 mV (at most 0.8) at ss_mos_bcs
    row startup_e_star, met on the schematic: 0.065 mV (at most 28) at ss_mos_bcs

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.startup -j 1

exit 0, 32 CPU-seconds, 31 s wall

    startup ss_mos_bcs: ia_end=0.00011391, ib_end=0.00011391, ic_end=0.00011391, tok_a=1.8259e-06, tok_b=2.3259e-06, tok_c=2.0191e-06, vcc_at_ok_a=1.8, okd_max=1.828e-06, oke_max=1.6029e-09, icross_vcc0=-9.9778e-11, ivdd_vcc0=-4.5029e-06, icross_vdd0=5.7484e-14, ivcc_vdd0=-0.001743, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=325.92, t_bias_ok_vddfirst_ns=325.89, t_bias_ok_vccfirst_ns=19.076, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=1.828e-06, bias_ok_vdd0_v=1.6029e-09, i_cross_vcc0_ua=9.9778e-05, i_cross_vdd0_ua=5.7484e-08, i_vdd_vcc0_ua=4.5029, i_vcc_vdd0_ua=1743
    row startup, met on the schematic: 0.9999956 (at least 0.95, at most 1.05) at ss_mos_bcs

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.core_cg -j 1

exit 0, 63 CPU-seconds, 62 s wall

    core_cg ss_mos_bcs: cg_db=10.016, lo_dbc=-42.32, image_dbc=-57.05, e_star_v=0.5458, dac_headroom_v=0.6542, vcb_max_v=1.1694, mos_vds_max_v=1.3891, mos_vgs_max_v=0.8977, mos_vgd_max_v=1.109, mos_v_max_v=1.3891
    row cg, met on the schematic: 10.016 dB (at least 3) at ss_mos_bcs
    row quad_vcb, met on the schematic: 1.1694 V (at most 1.6) at ss_mos_bcs
    row r3_e_star, met on the schematic: 0.5458 V (at least 0.45, at most 0.55) at ss_mos_bcs
    row r3_dac_headroom, met on the schematic: 0.6542 V (at least 0.45) at ss_mos_bcs
    row mos_voltages, met on the schematic: 1.3891 V (at most 1.5) at ss_mos_bcs

## ff_mos_wcs: ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### startup_core: the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)

    signoff sim runs/crossings.toml startup_core --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.startup_core -j 1

exit 0, 20 CPU-seconds, 17 s wall

    startup_core ff_mos_wcs: t_ramp_ns=100, t_bias_ok_ns=900.4, search_from_ns=1024.4, search_to_ns=1284.4, aux_gate_err_mv=4.707, aux_gate_err_at_ns=1024.4, aux_gate_settled_v=1.5609, gm_gate_err_mv=0.443, gm_gate_err_at_ns=1024.4, gm_gate_settled_v=0.6377, e_star_err_mv=0.473, e_star_err_at_ns=1024.4, e_star_settled_v=0.3859, cpu_s=17
    row startup_aux_gates, met on the schematic: 4.707 mV (at most 11) at ff_mos_wcs
    row startup_gm_gates, met on the schematic: 0.443 mV (at most 0.8) at ff_mos_wcs
    row startup_e_star, met on the schematic: 0.473 mV (at most 28) at ff_mos_wcs

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.startup -j 1

exit 0, 28 CPU-seconds, 27 s wall

    startup ff_mos_wcs: ia_end=9.5201e-05, ib_end=9.5201e-05, ic_end=9.5201e-05, tok_a=2.2129e-06, tok_b=2.7129e-06, tok_c=2.3412e-06, vcc_at_ok_a=1.8, okd_max=2.1744e-06, oke_max=5.9167e-09, icross_vcc0=-6.003e-12, ivdd_vcc0=-2.7674e-06, icross_vdd0=2.2839e-13, ivcc_vdd0=-0.0015244, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=712.86, t_bias_ok_vddfirst_ns=712.9, t_bias_ok_vccfirst_ns=341.25, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=2.1744e-06, bias_ok_vdd0_v=5.9167e-09, i_cross_vcc0_ua=6.003e-06, i_cross_vdd0_ua=2.2839e-07, i_vdd_vcc0_ua=2.7674, i_vcc_vdd0_ua=1524.4
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at ff_mos_wcs

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.core_cg -j 1

exit 1, 58 CPU-seconds, 57 s wall

    core_cg ff_mos_wcs: cg_db=7.69, lo_dbc=-42.32, image_dbc=-55.43, e_star_v=0.433, dac_headroom_v=0.765, vcb_max_v=0.9783, mos_vds_max_v=1.5054, mos_vgs_max_v=0.7706, mos_vgd_max_v=1.3947, mos_v_max_v=1.5054
    row cg, met on the schematic: 7.69 dB (at least 3) at ff_mos_wcs
    row quad_vcb, met on the schematic: 0.9783 V (at most 1.6) at ff_mos_wcs
    row r3_e_star, missed on the schematic: 0.433 V (at least 0.45, at most 0.55) at ff_mos_wcs
    row r3_dac_headroom, met on the schematic: 0.765 V (at least 0.45) at ff_mos_wcs
    row mos_voltages, missed on the schematic: 1.5054 V (at most 1.5) at ff_mos_wcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

