# Crossings of the specification's ranges

Written by tools/crossings.py on 2026-12-21 (`make crossings`). Wherever a bench holds
the core, it is the drawn core's extracted netlist (build/extracted/core_merged.spice, through
signoff/iris_upmix.toml); every other block is its schematic. Each block's shortest bench ran once at each
crossing below; the figure lines and verdicts are signoff's own output. A failed run is kept as it ran.

## ss_hot_low: ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner slow_cold --out build/crossings/ss_hot_low.lo_buf -j 1 --at temp=105

exit 0, 48 CPU-seconds, 54 s wall

    lo_buf slow_cold temp=105.0: von_max=0.25632, von_min=-0.2561, voff_max=0.00037383, voff_min=-0.00037394, vcb1_max=0.55771, vcb1_min=-0.15731, vcet_min=0.51183, icc_avg=-0.0024662, vib=0.88373, iib=8.5906e-05, ve=0.50669, lo_vpp_diff=0.51241, lo_mute_db=-56.717, icc_lobuf_ma=2.4662, ib_ua=85.906, vib_v=0.88373, e_quad_v=0.50669, pair_vcb_max_v=0.55771, pair_vbc_fwd_max_v=0.15731, tail_vce_min_v=0.51183
    row lo_swing, met on the schematic: 0.512415 V (at least 0.5) at slow_cold temp=105.0
    row lo_mute, met on the schematic: -56.717 dB (at most -42) at slow_cold temp=105.0

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner slow_cold --out build/crossings/ss_hot_low.dac -j 1 --at temp=105

exit 0, 41 CPU-seconds, 47 s wall

    dac slow_cold temp=105.0: id0_05=-2.1839e-09, ip0_05=0.00011525, idp_05=0.0002269, inp_05=0.0002287, idn_05=-0.0002305, ipn_05=0.0002305, lsb_mv=0.25533, range_mv=16.086, up_mv=16.086, dn_mv=16.341, gd_ms=-9.8804, gd_phase_deg=-179.06, i_lsb_ua=-2.5228, e_static_v=0.38607, dac_iv_err_lsb=0.095452, iv_err_m64_lsb=0.095452, iv_err_0_lsb=0.00035529, iv_err_p63_lsb=0.09417, iv_se_err_lsb=0.095493, lsb3_ua=3.6016
    row lsb_mv, met on the schematic: 0.255334 mV (at least 0.2, at most 0.3) at slow_cold temp=105.0
    row range_mv, met on the schematic: 16.08615 mV (at least 16) at slow_cold temp=105.0
    row dac_iv, met on the schematic: 0.09545191 LSB (at most 0.5) at slow_cold temp=105.0

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner slow_cold --out build/crossings/ss_hot_low.core_cg -j 1 --at temp=105

exit 1, 187 CPU-seconds, 210 s wall

    core_cg slow_cold temp=105.0: cg_db=4.234, lo_dbc=-47.12, image_dbc=-58.8, e_star_v=0.382, dac_headroom_v=0.7564, vcb_max_v=0.8558, mos_vds_max_v=1.4372, mos_vgs_max_v=0.8346, mos_vgd_max_v=1.2601, mos_v_max_v=1.4372
    row cg, met on the schematic: 4.234 dB (at least 3) at slow_cold temp=105.0
    row quad_vcb, met on the schematic: 0.8558 V (at most 1.6) at slow_cold temp=105.0
    row r3_e_star, missed on the schematic: 0.382 V (at least 0.45, at most 0.55) at slow_cold temp=105.0
    row r3_dac_headroom, met on the schematic: 0.7564 V (at least 0.45) at slow_cold temp=105.0
    row mos_voltages, met on the schematic: 1.4372 V (at most 1.5) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner slow_cold --out build/crossings/ss_hot_low.mute -j 1 --at temp=105

exit 0, 192 CPU-seconds, 217 s wall

    mute slow_cold temp=105.0: lo_on_mv=17.625, lo_off_mv=0.00512, mute_conv_db=-70.74
    row s1_muted_leakage, met on the schematic: -70.74 dB (at most -42) at slow_cold temp=105.0

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner slow_cold --out build/crossings/ss_hot_low.noise -j 1 --at temp=105

exit 0, 324 CPU-seconds, 356 s wall

    noise slow_cold temp=105.0: ai=-0.018792, aq=-0.0096599, bi=0.0096282, bq=-0.018908, apre=-0.10915, det_gain=2.1115, det_gain_q=2.1232, gain_pre_rf=10.915, axis_i_deg=-152.87, axis_q_deg=207.06, vin_uv=48.431
    row noise, met on the schematic: 48.43092 uV (at most 50) at slow_cold temp=105.0

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner slow_cold --out build/crossings/ss_hot_low.startup -j 1 --at temp=105

exit 0, 73 CPU-seconds, 82 s wall

    startup slow_cold temp=105.0: ia_end=0.00011738, ib_end=0.00011738, ic_end=0.00011738, tok_a=1.8177e-06, tok_b=2.3177e-06, tok_c=1.9019e-06, vcc_at_ok_a=1.71, okd_max=2.4304e-06, oke_max=4.6836e-09, icross_vcc0=-1.3576e-12, ivdd_vcc0=-3.1897e-06, icross_vdd0=7.3069e-14, ivcc_vdd0=-0.0014567, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=317.72, t_bias_ok_vddfirst_ns=317.74, t_bias_ok_vccfirst_ns=-98.101, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=2.4304e-06, bias_ok_vdd0_v=4.6836e-09, i_cross_vcc0_ua=1.3576e-06, i_cross_vdd0_ua=7.3069e-08, i_vdd_vcc0_ua=3.1897, i_vcc_vdd0_ua=1456.7
    row startup, met on the schematic: 0.9999966 (at least 0.95, at most 1.05) at slow_cold temp=105.0

## ff_cold_low: ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner fast_hot --out build/crossings/ff_cold_low.lo_buf -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 66 CPU-seconds, 74 s wall

    lo_buf fast_hot temp=-40.0 vcc=1.71 vdd=1.14: von_max=0.61028, von_min=-0.60997, voff_max=0.00012745, voff_min=-0.00012748, vcb1_max=0.568, vcb1_min=-0.56283, vcet_min=0.38374, icc_avg=-0.005538, vib=1.0623, iib=0.00011704, ve=0.60236, lo_vpp_diff=1.2203, lo_mute_db=-73.601, icc_lobuf_ma=5.538, ib_ua=117.04, vib_v=1.0623, e_quad_v=0.60236, pair_vcb_max_v=0.568, pair_vbc_fwd_max_v=0.56283, tail_vce_min_v=0.38374
    row lo_swing, met on the schematic: 1.220251 V (at least 0.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row lo_mute, met on the schematic: -73.6008 dB (at most -42) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner fast_hot --out build/crossings/ff_cold_low.dac -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 61 CPU-seconds, 66 s wall

    dac fast_hot temp=-40.0 vcc=1.71 vdd=1.14: id0_05=-2.6803e-09, ip0_05=0.00019835, idp_05=0.00039051, inp_05=0.00039361, idn_05=-0.00039671, ipn_05=0.00039671, lsb_mv=0.29022, range_mv=18.284, up_mv=18.284, dn_mv=18.574, gd_ms=-20.222, gd_phase_deg=-178.9, i_lsb_ua=-5.8687, e_static_v=0.42862, dac_iv_err_lsb=0.070338, iv_err_m64_lsb=0.070338, iv_err_0_lsb=0.00025992, iv_err_p63_lsb=0.069391, iv_se_err_lsb=0.070337, lsb3_ua=6.1985
    row lsb_mv, met on the schematic: 0.29022 mV (at least 0.2, at most 0.3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row range_mv, met on the schematic: 18.28393 mV (at least 16) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row dac_iv, met on the schematic: 0.07033848 LSB (at most 0.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner fast_hot --out build/crossings/ff_cold_low.core_cg -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 1, 248 CPU-seconds, 248 s wall

    core_cg fast_hot temp=-40.0 vcc=1.71 vdd=1.14: cg_db=11.254, lo_dbc=-42.21, image_dbc=-53.5, e_star_v=0.5566, dac_headroom_v=0.5834, vcb_max_v=1.1806, mos_vds_max_v=1.3102, mos_vgs_max_v=0.815, mos_vgd_max_v=1.1169, mos_v_max_v=1.3102
    row cg, met on the schematic: 11.254 dB (at least 3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row quad_vcb, met on the schematic: 1.1806 V (at most 1.6) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_e_star, missed on the schematic: 0.5566 V (at least 0.45, at most 0.55) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.5834 V (at least 0.45) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row mos_voltages, met on the schematic: 1.3102 V (at most 1.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner fast_hot --out build/crossings/ff_cold_low.mute -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 317 CPU-seconds, 317 s wall

    mute fast_hot temp=-40.0 vcc=1.71 vdd=1.14: lo_on_mv=44.245, lo_off_mv=0.0045, mute_conv_db=-79.85
    row s1_muted_leakage, met on the schematic: -79.85 dB (at most -42) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner fast_hot --out build/crossings/ff_cold_low.noise -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 286 CPU-seconds, 287 s wall

    noise fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ai=-0.030944, aq=-0.0036876, bi=0.0037059, bq=-0.0312, apre=-0.23588, det_gain=3.1165, det_gain_q=3.1417, gain_pre_rf=23.588, axis_i_deg=-173.17, axis_q_deg=186.74, vin_uv=22.904
    row noise, met on the schematic: 22.90389 uV (at most 50) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner fast_hot --out build/crossings/ff_cold_low.startup -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 75 CPU-seconds, 75 s wall

    startup fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ia_end=8.8924e-05, ib_end=8.8924e-05, ic_end=8.8924e-05, tok_a=1.6913e-06, tok_b=2.1913e-06, tok_c=1.7561e-06, vcc_at_ok_a=1.71, okd_max=1.5962e-06, oke_max=1.0125e-08, icross_vcc0=-1.0358e-10, ivdd_vcc0=-3.6758e-06, icross_vdd0=1.656e-13, ivcc_vdd0=-0.0017018, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=191.3, t_bias_ok_vddfirst_ns=191.27, t_bias_ok_vccfirst_ns=-243.85, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.5962e-06, bias_ok_vdd0_v=1.0125e-08, i_cross_vcc0_ua=0.00010358, i_cross_vdd0_ua=1.656e-07, i_vdd_vcc0_ua=3.6758, i_vcc_vdd0_ua=1701.8
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

## tt_vcc_hi_vdd_lo: tt, 27 C, vcc 1.89 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.lo_buf -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 58 CPU-seconds, 58 s wall

    lo_buf tt vcc=1.89 vdd=1.14: von_max=0.42773, von_min=-0.42747, voff_max=0.00022298, voff_min=-0.00022308, vcb1_max=0.58218, vcb1_min=-0.33166, vcet_min=0.58617, icc_avg=-0.0039775, vib=0.98332, iib=0.00010134, ve=0.63865, lo_vpp_diff=0.85521, lo_mute_db=-65.653, icc_lobuf_ma=3.9775, ib_ua=101.34, vib_v=0.98332, e_quad_v=0.63865, pair_vcb_max_v=0.58218, pair_vbc_fwd_max_v=0.33166, tail_vce_min_v=0.58617
    row lo_swing, met on the schematic: 0.8552055 V (at least 0.5) at tt vcc=1.89 vdd=1.14
    row lo_mute, met on the schematic: -65.65343 dB (at most -42) at tt vcc=1.89 vdd=1.14

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.dac -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 30 CPU-seconds, 30 s wall

    dac tt vcc=1.89 vdd=1.14: id0_05=-2.8105e-09, ip0_05=0.00017177, idp_05=0.00033816, inp_05=0.00034084, idn_05=-0.00034353, ipn_05=0.00034353, lsb_mv=0.26936, range_mv=16.97, up_mv=16.97, dn_mv=17.239, gd_ms=-17.664, gd_phase_deg=-179.06, i_lsb_ua=-4.7578, e_static_v=0.4815, dac_iv_err_lsb=0.092548, iv_err_m64_lsb=0.092548, iv_err_0_lsb=0.00064728, iv_err_p63_lsb=0.091645, iv_se_err_lsb=0.092547, lsb3_ua=5.3676
    row lsb_mv, met on the schematic: 0.2693561 mV (at least 0.2, at most 0.3) at tt vcc=1.89 vdd=1.14
    row range_mv, met on the schematic: 16.96957 mV (at least 16) at tt vcc=1.89 vdd=1.14
    row dac_iv, met on the schematic: 0.09254827 LSB (at most 0.5) at tt vcc=1.89 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.core_cg -j 1 --at vcc=1.89 --at vdd=1.14

exit 1, 187 CPU-seconds, 187 s wall

    core_cg tt vcc=1.89 vdd=1.14: cg_db=9.388, lo_dbc=-40.98, image_dbc=-62.71, e_star_v=0.5153, dac_headroom_v=0.6247, vcb_max_v=1.1442, mos_vds_max_v=1.515, mos_vgs_max_v=0.8436, mos_vgd_max_v=1.3231, mos_v_max_v=1.515
    row cg, met on the schematic: 9.388 dB (at least 3) at tt vcc=1.89 vdd=1.14
    row quad_vcb, met on the schematic: 1.1442 V (at most 1.6) at tt vcc=1.89 vdd=1.14
    row r3_e_star, met on the schematic: 0.5153 V (at least 0.45, at most 0.55) at tt vcc=1.89 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.6247 V (at least 0.45) at tt vcc=1.89 vdd=1.14
    row mos_voltages, missed on the schematic: 1.515 V (at most 1.5) at tt vcc=1.89 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.mute -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 203 CPU-seconds, 204 s wall

    mute tt vcc=1.89 vdd=1.14: lo_on_mv=34.037, lo_off_mv=0.00288, mute_conv_db=-81.45
    row s1_muted_leakage, met on the schematic: -81.45 dB (at most -42) at tt vcc=1.89 vdd=1.14

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.noise -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 301 CPU-seconds, 301 s wall

    noise tt vcc=1.89 vdd=1.14: ai=-0.025844, aq=-0.0070876, bi=0.0070929, bq=-0.026002, apre=-0.17868, det_gain=2.68, det_gain_q=2.6951, gain_pre_rf=17.868, axis_i_deg=-164.65, axis_q_deg=195.25, vin_uv=30.575
    row noise, met on the schematic: 30.57456 uV (at most 50) at tt vcc=1.89 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.startup -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 68 CPU-seconds, 68 s wall

    startup tt vcc=1.89 vdd=1.14: ia_end=0.00010429, ib_end=0.00010429, ic_end=0.00010429, tok_a=1.6771e-06, tok_b=2.1772e-06, tok_c=1.8531e-06, vcc_at_ok_a=1.89, okd_max=1.8354e-06, oke_max=5.3963e-09, icross_vcc0=-4.6736e-11, ivdd_vcc0=-3.2241e-06, icross_vdd0=1.0789e-13, ivcc_vdd0=-0.001674, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=177.14, t_bias_ok_vddfirst_ns=177.23, t_bias_ok_vccfirst_ns=-146.92, vcc_at_bias_ok_v=1.89, bias_ok_vcc0_v=1.8354e-06, bias_ok_vdd0_v=5.3963e-09, i_cross_vcc0_ua=4.6736e-05, i_cross_vdd0_ua=1.0789e-07, i_vdd_vcc0_ua=3.2241, i_vcc_vdd0_ua=1674
    row startup, met on the schematic: 1.000002 (at least 0.95, at most 1.05) at tt vcc=1.89 vdd=1.14

## tt_vcc_lo_vdd_hi: tt, 27 C, vcc 1.71 V, vdd 1.26 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.lo_buf -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 53 CPU-seconds, 53 s wall

    lo_buf tt vcc=1.71 vdd=1.26: von_max=0.42746, von_min=-0.42724, voff_max=0.00022638, voff_min=-0.00022644, vcb1_max=0.5524, vcb1_min=-0.36065, vcet_min=0.44081, icc_avg=-0.0039421, vib=0.98136, iib=0.00010036, ve=0.55032, lo_vpp_diff=0.8547, lo_mute_db=-65.518, icc_lobuf_ma=3.9421, ib_ua=100.36, vib_v=0.98136, e_quad_v=0.55032, pair_vcb_max_v=0.5524, pair_vbc_fwd_max_v=0.36065, tail_vce_min_v=0.44081
    row lo_swing, met on the schematic: 0.854703 V (at least 0.5) at tt vcc=1.71 vdd=1.26
    row lo_mute, met on the schematic: -65.51776 dB (at most -42) at tt vcc=1.71 vdd=1.26

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.dac -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 35 CPU-seconds, 35 s wall

    dac tt vcc=1.71 vdd=1.26: id0_05=-1.3883e-09, ip0_05=0.00016024, idp_05=0.00031546, inp_05=0.00031797, idn_05=-0.00032047, ipn_05=0.00032047, lsb_mv=0.28241, range_mv=17.792, up_mv=17.792, dn_mv=18.074, gd_ms=-15.288, gd_phase_deg=-179.06, i_lsb_ua=-4.3176, e_static_v=0.41091, dac_iv_err_lsb=0.035267, iv_err_m64_lsb=0.035267, iv_err_0_lsb=7.3249e-05, iv_err_p63_lsb=0.034728, iv_se_err_lsb=0.035285, lsb3_ua=5.0073
    row lsb_mv, met on the schematic: 0.2824122 mV (at least 0.2, at most 0.3) at tt vcc=1.71 vdd=1.26
    row range_mv, met on the schematic: 17.7921 mV (at least 16) at tt vcc=1.71 vdd=1.26
    row dac_iv, met on the schematic: 0.03526687 LSB (at most 0.5) at tt vcc=1.71 vdd=1.26

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.core_cg -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 182 CPU-seconds, 182 s wall

    core_cg tt vcc=1.71 vdd=1.26: cg_db=8.74, lo_dbc=-41.42, image_dbc=-62.7, e_star_v=0.466, dac_headroom_v=0.792, vcb_max_v=1.0012, mos_vds_max_v=1.3797, mos_vgs_max_v=0.8251, mos_vgd_max_v=1.192, mos_v_max_v=1.3797
    row cg, met on the schematic: 8.74 dB (at least 3) at tt vcc=1.71 vdd=1.26
    row quad_vcb, met on the schematic: 1.0012 V (at most 1.6) at tt vcc=1.71 vdd=1.26
    row r3_e_star, met on the schematic: 0.466 V (at least 0.45, at most 0.55) at tt vcc=1.71 vdd=1.26
    row r3_dac_headroom, met on the schematic: 0.792 V (at least 0.45) at tt vcc=1.71 vdd=1.26
    row mos_voltages, met on the schematic: 1.3797 V (at most 1.5) at tt vcc=1.71 vdd=1.26

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.mute -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 192 CPU-seconds, 192 s wall

    mute tt vcc=1.71 vdd=1.26: lo_on_mv=32.586, lo_off_mv=0.00435, mute_conv_db=-77.49
    row s1_muted_leakage, met on the schematic: -77.49 dB (at most -42) at tt vcc=1.71 vdd=1.26

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.noise -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 277 CPU-seconds, 277 s wall

    noise tt vcc=1.71 vdd=1.26: ai=-0.025477, aq=-0.0072988, bi=0.0073006, bq=-0.025657, apre=-0.18642, det_gain=2.6502, det_gain_q=2.6675, gain_pre_rf=18.642, axis_i_deg=-164.01, axis_q_deg=195.88, vin_uv=30.627
    row noise, met on the schematic: 30.62671 uV (at most 50) at tt vcc=1.71 vdd=1.26

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.startup -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 67 CPU-seconds, 67 s wall

    startup tt vcc=1.71 vdd=1.26: ia_end=0.00010296, ib_end=0.00010296, ic_end=0.00010296, tok_a=1.7472e-06, tok_b=2.2471e-06, tok_c=1.819e-06, vcc_at_ok_a=1.71, okd_max=1.7365e-06, oke_max=5.8358e-09, icross_vcc0=-4.6912e-11, ivdd_vcc0=-3.5627e-06, icross_vdd0=1.0937e-13, ivcc_vdd0=-0.0015648, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=247.17, t_bias_ok_vddfirst_ns=247.1, t_bias_ok_vccfirst_ns=-180.98, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.7365e-06, bias_ok_vdd0_v=5.8358e-09, i_cross_vcc0_ua=4.6912e-05, i_cross_vdd0_ua=1.0937e-07, i_vdd_vcc0_ua=3.5627, i_vcc_vdd0_ua=1564.8
    row startup, met on the schematic: 1.000001 (at least 0.95, at most 1.05) at tt vcc=1.71 vdd=1.26

## ss_mos_bcs: ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.lo_buf -j 1

exit 0, 54 CPU-seconds, 54 s wall

    lo_buf ss_mos_bcs: von_max=0.51169, von_min=-0.51153, voff_max=0.00013929, voff_min=-0.00013933, vcb1_max=0.57864, vcb1_min=-0.43694, vcet_min=0.5265, icc_avg=-0.0046474, vib=0.98324, iib=0.00011082, ve=0.63265, lo_vpp_diff=1.0232, lo_mute_db=-71.299, icc_lobuf_ma=4.6474, ib_ua=110.82, vib_v=0.98324, e_quad_v=0.63265, pair_vcb_max_v=0.57864, pair_vbc_fwd_max_v=0.43694, tail_vce_min_v=0.5265
    row lo_swing, met on the schematic: 1.023214 V (at least 0.5) at ss_mos_bcs
    row lo_mute, met on the schematic: -71.29894 dB (at most -42) at ss_mos_bcs

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.dac -j 1

exit 0, 37 CPU-seconds, 37 s wall

    dac ss_mos_bcs: id0_05=-2.3721e-09, ip0_05=0.00016157, idp_05=0.00031808, inp_05=0.00032061, idn_05=-0.00032313, ipn_05=0.00032313, lsb_mv=0.2587, range_mv=16.298, up_mv=16.298, dn_mv=16.557, gd_ms=-18.263, gd_phase_deg=-178.69, i_lsb_ua=-4.7246, e_static_v=0.4763, dac_iv_err_lsb=0.048802, iv_err_m64_lsb=0.048802, iv_err_0_lsb=0.00030011, iv_err_p63_lsb=0.048244, iv_se_err_lsb=0.048801, lsb3_ua=5.0489
    row lsb_mv, met on the schematic: 0.2587026 mV (at least 0.2, at most 0.3) at ss_mos_bcs
    row range_mv, met on the schematic: 16.29832 mV (at least 16) at ss_mos_bcs
    row dac_iv, met on the schematic: 0.04880181 LSB (at most 0.5) at ss_mos_bcs

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.core_cg -j 1

exit 0, 167 CPU-seconds, 167 s wall

    core_cg ss_mos_bcs: cg_db=10.055, lo_dbc=-42.18, image_dbc=-57.58, e_star_v=0.5457, dac_headroom_v=0.6543, vcb_max_v=1.1715, mos_vds_max_v=1.3899, mos_vgs_max_v=0.8984, mos_vgd_max_v=1.1106, mos_v_max_v=1.3899
    row cg, met on the schematic: 10.055 dB (at least 3) at ss_mos_bcs
    row quad_vcb, met on the schematic: 1.1715 V (at most 1.6) at ss_mos_bcs
    row r3_e_star, met on the schematic: 0.5457 V (at least 0.45, at most 0.55) at ss_mos_bcs
    row r3_dac_headroom, met on the schematic: 0.6543 V (at least 0.45) at ss_mos_bcs
    row mos_voltages, met on the schematic: 1.3899 V (at most 1.5) at ss_mos_bcs

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.mute -j 1

exit 0, 235 CPU-seconds, 235 s wall

    mute ss_mos_bcs: lo_on_mv=35.159, lo_off_mv=0.0105, mute_conv_db=-70.49
    row s1_muted_leakage, met on the schematic: -70.49 dB (at most -42) at ss_mos_bcs

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.noise -j 1

exit 0, 293 CPU-seconds, 293 s wall

    noise ss_mos_bcs: ai=-0.028741, aq=-0.0044661, bi=0.0044809, bq=-0.028875, apre=-0.20709, det_gain=2.9088, det_gain_q=2.9218, gain_pre_rf=20.709, axis_i_deg=-171.14, axis_q_deg=188.79, vin_uv=28.535
    row noise, met on the schematic: 28.53457 uV (at most 50) at ss_mos_bcs

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.startup -j 1

exit 0, 62 CPU-seconds, 62 s wall

    startup ss_mos_bcs: ia_end=0.00011391, ib_end=0.00011391, ic_end=0.00011391, tok_a=1.6099e-06, tok_b=2.1099e-06, tok_c=1.5746e-06, vcc_at_ok_a=1.8, okd_max=1.828e-06, oke_max=7.2304e-09, icross_vcc0=-9.9783e-11, ivdd_vcc0=-4.5029e-06, icross_vdd0=5.5602e-14, ivcc_vdd0=-0.001743, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=109.89, t_bias_ok_vddfirst_ns=109.92, t_bias_ok_vccfirst_ns=-425.41, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=1.828e-06, bias_ok_vdd0_v=7.2304e-09, i_cross_vcc0_ua=9.9783e-05, i_cross_vdd0_ua=5.5602e-08, i_vdd_vcc0_ua=4.5029, i_vcc_vdd0_ua=1743
    row startup, met on the schematic: 0.9999956 (at least 0.95, at most 1.05) at ss_mos_bcs

## ff_mos_wcs: ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.lo_buf -j 1

exit 0, 44 CPU-seconds, 44 s wall

    lo_buf ff_mos_wcs: von_max=0.3508, von_min=-0.35035, voff_max=0.00033516, voff_min=-0.00033517, vcb1_max=0.56753, vcb1_min=-0.25184, vcet_min=0.49381, icc_avg=-0.0033246, vib=0.98241, iib=9.3074e-05, ve=0.55627, lo_vpp_diff=0.70115, lo_mute_db=-60.39, icc_lobuf_ma=3.3246, ib_ua=93.074, vib_v=0.98241, e_quad_v=0.55627, pair_vcb_max_v=0.56753, pair_vbc_fwd_max_v=0.25184, tail_vce_min_v=0.49381
    row lo_swing, met on the schematic: 0.7011502 V (at least 0.5) at ff_mos_wcs
    row lo_mute, met on the schematic: -60.39046 dB (at most -42) at ff_mos_wcs

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.dac -j 1

exit 0, 29 CPU-seconds, 29 s wall

    dac ff_mos_wcs: id0_05=-1.692e-09, ip0_05=0.0001729, idp_05=0.00034039, inp_05=0.00034309, idn_05=-0.0003458, ipn_05=0.0003458, lsb_mv=0.29892, range_mv=18.832, up_mv=18.832, dn_mv=19.13, gd_ms=-13.452, gd_phase_deg=-179.14, i_lsb_ua=-4.021, e_static_v=0.41005, dac_iv_err_lsb=0.045566, iv_err_m64_lsb=0.045566, iv_err_0_lsb=5.6731e-05, iv_err_p63_lsb=0.044857, iv_se_err_lsb=0.045562, lsb3_ua=5.4031
    row lsb_mv, met on the schematic: 0.2989181 mV (at least 0.2, at most 0.3) at ff_mos_wcs
    row range_mv, met on the schematic: 18.8321 mV (at least 16) at ff_mos_wcs
    row dac_iv, met on the schematic: 0.04556581 LSB (at most 0.5) at ff_mos_wcs

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.core_cg -j 1

exit 1, 162 CPU-seconds, 163 s wall

    core_cg ff_mos_wcs: cg_db=7.707, lo_dbc=-42.25, image_dbc=-55.31, e_star_v=0.433, dac_headroom_v=0.765, vcb_max_v=0.9789, mos_vds_max_v=1.5058, mos_vgs_max_v=0.7708, mos_vgd_max_v=1.3954, mos_v_max_v=1.5058
    row cg, met on the schematic: 7.707 dB (at least 3) at ff_mos_wcs
    row quad_vcb, met on the schematic: 0.9789 V (at most 1.6) at ff_mos_wcs
    row r3_e_star, missed on the schematic: 0.433 V (at least 0.45, at most 0.55) at ff_mos_wcs
    row r3_dac_headroom, met on the schematic: 0.765 V (at least 0.45) at ff_mos_wcs
    row mos_voltages, missed on the schematic: 1.5058 V (at most 1.5) at ff_mos_wcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.mute -j 1

exit 0, 173 CPU-seconds, 173 s wall

    mute ff_mos_wcs: lo_on_mv=30.524, lo_off_mv=0.01143, mute_conv_db=-68.53
    row s1_muted_leakage, met on the schematic: -68.53 dB (at most -42) at ff_mos_wcs

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.noise -j 1

exit 0, 299 CPU-seconds, 299 s wall

    noise ff_mos_wcs: ai=-0.021806, aq=-0.0090749, bi=0.0090487, bq=-0.021987, apre=-0.15071, det_gain=2.3609, det_gain_q=2.3786, gain_pre_rf=15.071, axis_i_deg=-157.46, axis_q_deg=202.43, vin_uv=34.097
    row noise, met on the schematic: 34.09744 uV (at most 50) at ff_mos_wcs

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.startup -j 1

exit 0, 61 CPU-seconds, 61 s wall

    startup ff_mos_wcs: ia_end=9.5201e-05, ib_end=9.5201e-05, ic_end=9.5201e-05, tok_a=1.8162e-06, tok_b=2.3162e-06, tok_c=1.9681e-06, vcc_at_ok_a=1.8, okd_max=2.1744e-06, oke_max=1.3144e-08, icross_vcc0=-6.0066e-12, ivdd_vcc0=-2.7674e-06, icross_vdd0=2.2205e-13, ivcc_vdd0=-0.0015244, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=316.2, t_bias_ok_vddfirst_ns=316.23, t_bias_ok_vccfirst_ns=-31.938, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=2.1744e-06, bias_ok_vdd0_v=1.3144e-08, i_cross_vcc0_ua=6.0066e-06, i_cross_vdd0_ua=2.2205e-07, i_vdd_vcc0_ua=2.7674, i_vcc_vdd0_ua=1524.4
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at ff_mos_wcs

---

## Verdict per crossing (written by hand, from the lines above)

Run on commit 8859621 (circuits, benches and settings as d7cf94f, the clean-clone CI's tree) with
`python3 tools/crossings.py --benches lo_buf,dac,core_cg,mute,noise,startup --parallel 3 -j 1`; the
model bench at the crossings
(`runs/crossings_model.md`) was not run again on this tree. Rows not named held at every crossing:
lo_mute -56.7 to -73.6 dB and s1_muted_leakage -68.5 to -81.5 dB (lo_buf's tail switch), lsb_mv
0.255-0.299 mV with range_mv 16.09 mV at the least (the cascoded DAC mirror), noise 22.9-48.4 uV
(the preamp's bleeds), lo_swing 0.512 V at the least (ss_hot_low), cg 4.23 dB at the least
(ss_hot_low), every start-up.

- **ss_hot_low** (ss, wcs, 105 C, vcc 1.71 V, vdd 1.14 V): `r3_e_star` 0.382 V (0.45..0.55):
  e* carries the LO's rectified share, smallest here with the LO swing at 0.512 Vpp (pending
  `crossing_e_star`). The thinnest margins of the run are here: lo_swing 2.5%, range_mv 0.5%, noise
  3%.
- **ff_cold_low** (ff, bcs, -40 C, vcc 1.71 V, vdd 1.14 V): `r3_e_star` 0.5566 V (lo_buf swings
  1.22 Vpp here).
- **tt_vcc_hi_vdd_lo** (tt, vcc 1.89 V, vdd 1.14 V): `mos_voltages` 1.515 V (limit 1.5): the aux
  PMOS between vcc and e* (pending `crossing_aux_vds`).
- **tt_vcc_lo_vdd_hi** (tt, vcc 1.71 V, vdd 1.26 V): every row held.
- **ss_mos_bcs** (ss MOS, bcs passives and HBT, 27 C): every row held.
- **ff_mos_wcs** (ff MOS, wcs passives and HBT, 27 C): `r3_e_star` 0.433 V and `mos_voltages`
  1.5058 V, as above; lsb_mv 0.2989 mV holds with 0.4% to spare.
