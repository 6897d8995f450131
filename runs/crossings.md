# Crossings of the specification's ranges

Written by tools/crossings.py on 2026-12-21 (`make crossings`, run as two invocations, one per half of the
crossings, then joined: `python3 tools/crossings.py --crossings ss_hot_low,ff_cold_low,tt_vcc_hi_vdd_lo -j 1`
and `--crossings tt_vcc_lo_vdd_hi,ss_mos_bcs,ff_mos_wcs -j 1`), at commit bd1f755 (lo_buf before its tail
switch). Wherever a bench holds the core, it is the drawn core's extracted netlist
(build/extracted/core_merged.spice, through signoff/iris_upmix.toml); every other block is its schematic.
signoff words each verdict "on the schematic" under `signoff sim`; the netlists it simulated are as said here.
Each block's shortest bench ran once at each crossing below; the figure lines and verdicts are signoff's own
output. A failed run is kept as it ran.

## ss_hot_low: ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner slow_cold --out build/crossings/ss_hot_low.lo_buf -j 1 --at temp=105

exit 1, 50 CPU-seconds, 51 s wall

    lo_buf slow_cold temp=105.0: von_max=0.25592, von_min=-0.25569, voff_max=0.0063083, voff_min=-0.0063082, vcb1_max=0.55857, vcb1_min=-0.15731, vcet_min=0.50694, icc_avg=-0.0024957, vib=0.88338, iib=8.5912e-05, ve=0.50695, lo_vpp_diff=0.51161, lo_mute_db=-32.16, icc_lobuf_ma=2.4957, ib_ua=85.912, vib_v=0.88338, e_quad_v=0.50695, pair_vcb_max_v=0.55857, pair_vbc_fwd_max_v=0.15731, tail_vce_min_v=0.50694
    row lo_swing, met on the schematic: 0.5116111 V (at least 0.5) at slow_cold temp=105.0
    row lo_mute, missed on the schematic: -32.16001 dB (at most -42) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner slow_cold --out build/crossings/ss_hot_low.dac -j 1 --at temp=105

exit 0, 49 CPU-seconds, 50 s wall

    dac slow_cold temp=105.0: id0_05=-1.981e-09, ip0_05=0.00011607, idp_05=0.00022851, inp_05=0.00023032, idn_05=-0.00023214, ipn_05=0.00023214, lsb_mv=0.25712, range_mv=16.198, up_mv=16.198, dn_mv=16.455, gd_ms=-9.8838, gd_phase_deg=-179.06, i_lsb_ua=-2.5413, e_static_v=0.38612, dac_iv_err_lsb=0.088815, iv_err_m64_lsb=0.088815, iv_err_0_lsb=0.00036105, iv_err_p63_lsb=0.087665, iv_se_err_lsb=0.088855, lsb3_ua=3.6271
    row lsb_mv, met on the schematic: 0.2571158 mV (at least 0.2, at most 0.3) at slow_cold temp=105.0
    row range_mv, met on the schematic: 16.1984 mV (at least 16) at slow_cold temp=105.0
    row dac_iv, met on the schematic: 0.08881471 LSB (at most 0.5) at slow_cold temp=105.0

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner slow_cold --out build/crossings/ss_hot_low.core_cg -j 1 --at temp=105

exit 1, 305 CPU-seconds, 339 s wall

    core_cg slow_cold temp=105.0: cg_db=4.281, lo_dbc=-46.88, image_dbc=-61.39, e_star_v=0.3798, dac_headroom_v=0.7589, vcb_max_v=0.8554, mos_vds_max_v=1.4373, mos_vgs_max_v=0.8346, mos_vgd_max_v=1.2601, mos_v_max_v=1.4373
    row cg, met on the schematic: 4.281 dB (at least 3) at slow_cold temp=105.0
    row quad_vcb, met on the schematic: 0.8554 V (at most 1.6) at slow_cold temp=105.0
    row r3_e_star, missed on the schematic: 0.3798 V (at least 0.45, at most 0.55) at slow_cold temp=105.0
    row r3_dac_headroom, met on the schematic: 0.7589 V (at least 0.45) at slow_cold temp=105.0
    row mos_voltages, met on the schematic: 1.4373 V (at most 1.5) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner slow_cold --out build/crossings/ss_hot_low.mute -j 1 --at temp=105

exit 1, 211 CPU-seconds, 218 s wall

    mute slow_cold temp=105.0: lo_on_mv=17.857, lo_off_mv=0.34179, mute_conv_db=-34.36
    row s1_muted_leakage, missed on the schematic: -34.36 dB (at most -42) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner slow_cold --out build/crossings/ss_hot_low.noise -j 1 --at temp=105

exit 0, 461 CPU-seconds, 470 s wall

    noise slow_cold temp=105.0: ai=-0.018436, aq=-0.0091563, bi=0.0091093, bq=-0.018576, apre=-0.10361, det_gain=2.0564, det_gain_q=2.071, gain_pre_rf=10.361, axis_i_deg=-153.71, axis_q_deg=206.24, vin_uv=48.691
    row noise, met on the schematic: 48.69079 uV (at most 50) at slow_cold temp=105.0

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner slow_cold --out build/crossings/ss_hot_low.startup -j 1 --at temp=105

exit 0, 75 CPU-seconds, 77 s wall

    startup slow_cold temp=105.0: ia_end=0.00011738, ib_end=0.00011738, ic_end=0.00011738, tok_a=1.8177e-06, tok_b=2.3177e-06, tok_c=1.9019e-06, vcc_at_ok_a=1.71, okd_max=2.4304e-06, oke_max=4.6836e-09, icross_vcc0=-1.3576e-12, ivdd_vcc0=-3.1897e-06, icross_vdd0=7.3078e-14, ivcc_vdd0=-0.0014636, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=317.72, t_bias_ok_vddfirst_ns=317.74, t_bias_ok_vccfirst_ns=-98.101, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=2.4304e-06, bias_ok_vdd0_v=4.6836e-09, i_cross_vcc0_ua=1.3576e-06, i_cross_vdd0_ua=7.3078e-08, i_vdd_vcc0_ua=3.1897, i_vcc_vdd0_ua=1463.6
    row startup, met on the schematic: 0.9999966 (at least 0.95, at most 1.05) at slow_cold temp=105.0

## ff_cold_low: ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner fast_hot --out build/crossings/ff_cold_low.lo_buf -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 74 CPU-seconds, 75 s wall

    lo_buf fast_hot temp=-40.0 vcc=1.71 vdd=1.14: von_max=0.60908, von_min=-0.60874, voff_max=0.00012747, voff_min=-0.00012751, vcb1_max=0.56876, vcb1_min=-0.56047, vcet_min=0.3781, icc_avg=-0.0055949, vib=1.0623, iib=0.00011704, ve=0.60308, lo_vpp_diff=1.2178, lo_mute_db=-73.581, icc_lobuf_ma=5.5949, ib_ua=117.04, vib_v=1.0623, e_quad_v=0.60308, pair_vcb_max_v=0.56876, pair_vbc_fwd_max_v=0.56047, tail_vce_min_v=0.3781
    row lo_swing, met on the schematic: 1.217816 V (at least 0.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row lo_mute, met on the schematic: -73.5812 dB (at most -42) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner fast_hot --out build/crossings/ff_cold_low.dac -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 49 CPU-seconds, 51 s wall

    dac fast_hot temp=-40.0 vcc=1.71 vdd=1.14: id0_05=-2.6337e-09, ip0_05=0.00020152, idp_05=0.00039673, inp_05=0.00039988, idn_05=-0.00040303, ipn_05=0.00040303, lsb_mv=0.29483, range_mv=18.574, up_mv=18.574, dn_mv=18.869, gd_ms=-20.224, gd_phase_deg=-178.9, i_lsb_ua=-5.9625, e_static_v=0.42871, dac_iv_err_lsb=0.071589, iv_err_m64_lsb=0.071589, iv_err_0_lsb=0.00030876, iv_err_p63_lsb=0.070671, iv_se_err_lsb=0.071587, lsb3_ua=6.2974
    row lsb_mv, met on the schematic: 0.2948299 mV (at least 0.2, at most 0.3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row range_mv, met on the schematic: 18.57436 mV (at least 16) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row dac_iv, met on the schematic: 0.07158896 LSB (at most 0.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner fast_hot --out build/crossings/ff_cold_low.core_cg -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 1, 404 CPU-seconds, 438 s wall

    core_cg fast_hot temp=-40.0 vcc=1.71 vdd=1.14: cg_db=11.298, lo_dbc=-41.87, image_dbc=-59.03, e_star_v=0.5569, dac_headroom_v=0.5831, vcb_max_v=1.1794, mos_vds_max_v=1.3123, mos_vgs_max_v=0.8151, mos_vgd_max_v=1.1184, mos_v_max_v=1.3123
    row cg, met on the schematic: 11.298 dB (at least 3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row quad_vcb, met on the schematic: 1.1794 V (at most 1.6) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_e_star, missed on the schematic: 0.5569 V (at least 0.45, at most 0.55) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.5831 V (at least 0.45) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row mos_voltages, met on the schematic: 1.3123 V (at most 1.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner fast_hot --out build/crossings/ff_cold_low.mute -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 295 CPU-seconds, 300 s wall

    mute fast_hot temp=-40.0 vcc=1.71 vdd=1.14: lo_on_mv=45.204, lo_off_mv=0.01205, mute_conv_db=-71.48
    row s1_muted_leakage, met on the schematic: -71.48 dB (at most -42) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner fast_hot --out build/crossings/ff_cold_low.noise -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 415 CPU-seconds, 432 s wall

    noise fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ai=-0.031914, aq=-0.0023892, bi=0.0024016, bq=-0.032011, apre=-0.25905, det_gain=3.2004, det_gain_q=3.21, gain_pre_rf=25.905, axis_i_deg=-175.7, axis_q_deg=184.27, vin_uv=20.987
    row noise, met on the schematic: 20.98656 uV (at most 50) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner fast_hot --out build/crossings/ff_cold_low.startup -j 1 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 74 CPU-seconds, 76 s wall

    startup fast_hot temp=-40.0 vcc=1.71 vdd=1.14: ia_end=8.8924e-05, ib_end=8.8924e-05, ic_end=8.8924e-05, tok_a=1.6896e-06, tok_b=2.1913e-06, tok_c=1.7561e-06, vcc_at_ok_a=1.71, okd_max=1.5962e-06, oke_max=1.0125e-08, icross_vcc0=-1.0358e-10, ivdd_vcc0=-3.6758e-06, icross_vdd0=1.6567e-13, ivcc_vdd0=-0.0017166, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=189.62, t_bias_ok_vddfirst_ns=191.27, t_bias_ok_vccfirst_ns=-243.89, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.5962e-06, bias_ok_vdd0_v=1.0125e-08, i_cross_vcc0_ua=0.00010358, i_cross_vdd0_ua=1.6567e-07, i_vdd_vcc0_ua=3.6758, i_vcc_vdd0_ua=1716.6
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

## tt_vcc_hi_vdd_lo: tt, 27 C, vcc 1.89 V, vdd 1.14 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.lo_buf -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 54 CPU-seconds, 56 s wall

    lo_buf tt vcc=1.89 vdd=1.14: von_max=0.42517, von_min=-0.42497, voff_max=0.00021797, voff_min=-0.00021825, vcb1_max=0.58264, vcb1_min=-0.32929, vcet_min=0.58117, icc_avg=-0.0040113, vib=0.98318, iib=0.00010134, ve=0.6388, lo_vpp_diff=0.85014, lo_mute_db=-65.796, icc_lobuf_ma=4.0113, ib_ua=101.34, vib_v=0.98318, e_quad_v=0.6388, pair_vcb_max_v=0.58264, pair_vbc_fwd_max_v=0.32929, tail_vce_min_v=0.58117
    row lo_swing, met on the schematic: 0.8501401 V (at least 0.5) at tt vcc=1.89 vdd=1.14
    row lo_mute, met on the schematic: -65.79569 dB (at most -42) at tt vcc=1.89 vdd=1.14

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.dac -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 35 CPU-seconds, 35 s wall

    dac tt vcc=1.89 vdd=1.14: id0_05=-2.8586e-09, ip0_05=0.0001751, idp_05=0.00034472, inp_05=0.00034746, idn_05=-0.0003502, ipn_05=0.0003502, lsb_mv=0.27454, range_mv=17.296, up_mv=17.296, dn_mv=17.57, gd_ms=-17.672, gd_phase_deg=-179.06, i_lsb_ua=-4.8515, e_static_v=0.48165, dac_iv_err_lsb=0.10191, iv_err_m64_lsb=0.10191, iv_err_0_lsb=0.00079009, iv_err_p63_lsb=0.10101, iv_se_err_lsb=0.10191, lsb3_ua=5.4718
    row lsb_mv, met on the schematic: 0.2745395 mV (at least 0.2, at most 0.3) at tt vcc=1.89 vdd=1.14
    row range_mv, met on the schematic: 17.29613 mV (at least 16) at tt vcc=1.89 vdd=1.14
    row dac_iv, met on the schematic: 0.101913 LSB (at most 0.5) at tt vcc=1.89 vdd=1.14

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.core_cg -j 1 --at vcc=1.89 --at vdd=1.14

exit 1, 295 CPU-seconds, 301 s wall

    core_cg tt vcc=1.89 vdd=1.14: cg_db=9.413, lo_dbc=-42.79, image_dbc=-59.35, e_star_v=0.5135, dac_headroom_v=0.6265, vcb_max_v=1.1423, mos_vds_max_v=1.5164, mos_vgs_max_v=0.8439, mos_vgd_max_v=1.3242, mos_v_max_v=1.5164
    row cg, met on the schematic: 9.413 dB (at least 3) at tt vcc=1.89 vdd=1.14
    row quad_vcb, met on the schematic: 1.1423 V (at most 1.6) at tt vcc=1.89 vdd=1.14
    row r3_e_star, met on the schematic: 0.5135 V (at least 0.45, at most 0.55) at tt vcc=1.89 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.6265 V (at least 0.45) at tt vcc=1.89 vdd=1.14
    row mos_voltages, missed on the schematic: 1.5164 V (at most 1.5) at tt vcc=1.89 vdd=1.14

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.mute -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 215 CPU-seconds, 216 s wall

    mute tt vcc=1.89 vdd=1.14: lo_on_mv=34.858, lo_off_mv=0.01922, mute_conv_db=-65.17
    row s1_muted_leakage, met on the schematic: -65.17 dB (at most -42) at tt vcc=1.89 vdd=1.14

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.noise -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 395 CPU-seconds, 397 s wall

    noise tt vcc=1.89 vdd=1.14: ai=-0.026216, aq=-0.0063304, bi=0.0063278, bq=-0.026338, apre=-0.17654, det_gain=2.6969, det_gain_q=2.7088, gain_pre_rf=17.654, axis_i_deg=-166.43, axis_q_deg=193.51, vin_uv=29.646
    row noise, met on the schematic: 29.64595 uV (at most 50) at tt vcc=1.89 vdd=1.14

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.startup -j 1 --at vcc=1.89 --at vdd=1.14

exit 0, 68 CPU-seconds, 67 s wall

    startup tt vcc=1.89 vdd=1.14: ia_end=0.00010429, ib_end=0.00010429, ic_end=0.00010429, tok_a=1.6771e-06, tok_b=2.1774e-06, tok_c=1.8531e-06, vcc_at_ok_a=1.89, okd_max=1.8354e-06, oke_max=5.3963e-09, icross_vcc0=-4.6732e-11, ivdd_vcc0=-3.2241e-06, icross_vdd0=1.0981e-13, ivcc_vdd0=-0.0016855, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=177.14, t_bias_ok_vddfirst_ns=177.36, t_bias_ok_vccfirst_ns=-146.91, vcc_at_bias_ok_v=1.89, bias_ok_vcc0_v=1.8354e-06, bias_ok_vdd0_v=5.3963e-09, i_cross_vcc0_ua=4.6732e-05, i_cross_vdd0_ua=1.0981e-07, i_vdd_vcc0_ua=3.2241, i_vcc_vdd0_ua=1685.5
    row startup, met on the schematic: 1.000002 (at least 0.95, at most 1.05) at tt vcc=1.89 vdd=1.14

## tt_vcc_lo_vdd_hi: tt, 27 C, vcc 1.71 V, vdd 1.26 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.lo_buf -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 61 CPU-seconds, 62 s wall

    lo_buf tt vcc=1.71 vdd=1.26: von_max=0.42075, von_min=-0.42055, voff_max=0.00020942, voff_min=-0.00020944, vcb1_max=0.55204, vcb1_min=-0.35458, vcet_min=0.43651, icc_avg=-0.0039334, vib=0.98141, iib=0.00010037, ve=0.5492, lo_vpp_diff=0.8413, lo_mute_db=-66.058, icc_lobuf_ma=3.9334, ib_ua=100.37, vib_v=0.98141, e_quad_v=0.5492, pair_vcb_max_v=0.55204, pair_vbc_fwd_max_v=0.35458, tail_vce_min_v=0.43651
    row lo_swing, met on the schematic: 0.8412999 V (at least 0.5) at tt vcc=1.71 vdd=1.26
    row lo_mute, met on the schematic: -66.05767 dB (at most -42) at tt vcc=1.71 vdd=1.26

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.dac -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 38 CPU-seconds, 41 s wall

    dac tt vcc=1.71 vdd=1.26: id0_05=-1.2909e-09, ip0_05=0.00016272, idp_05=0.00032035, inp_05=0.0003229, idn_05=-0.00032544, ipn_05=0.00032544, lsb_mv=0.28675, range_mv=18.065, up_mv=18.065, dn_mv=18.352, gd_ms=-15.295, gd_phase_deg=-179.06, i_lsb_ua=-4.3857, e_static_v=0.41102, dac_iv_err_lsb=0.032169, iv_err_m64_lsb=0.032169, iv_err_0_lsb=7.1121e-05, iv_err_p63_lsb=0.031692, iv_se_err_lsb=0.032188, lsb3_ua=5.085
    row lsb_mv, met on the schematic: 0.2867498 mV (at least 0.2, at most 0.3) at tt vcc=1.71 vdd=1.26
    row range_mv, met on the schematic: 18.06537 mV (at least 16) at tt vcc=1.71 vdd=1.26
    row dac_iv, met on the schematic: 0.0321694 LSB (at most 0.5) at tt vcc=1.71 vdd=1.26

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.core_cg -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 327 CPU-seconds, 359 s wall

    core_cg tt vcc=1.71 vdd=1.26: cg_db=8.74, lo_dbc=-43.24, image_dbc=-59.92, e_star_v=0.4636, dac_headroom_v=0.7948, vcb_max_v=0.9958, mos_vds_max_v=1.3816, mos_vgs_max_v=0.8253, mos_vgd_max_v=1.1937, mos_v_max_v=1.3816
    row cg, met on the schematic: 8.74 dB (at least 3) at tt vcc=1.71 vdd=1.26
    row quad_vcb, met on the schematic: 0.9958 V (at most 1.6) at tt vcc=1.71 vdd=1.26
    row r3_e_star, met on the schematic: 0.4636 V (at least 0.45, at most 0.55) at tt vcc=1.71 vdd=1.26
    row r3_dac_headroom, met on the schematic: 0.7948 V (at least 0.45) at tt vcc=1.71 vdd=1.26
    row mos_voltages, met on the schematic: 1.3816 V (at most 1.5) at tt vcc=1.71 vdd=1.26

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.mute -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 222 CPU-seconds, 230 s wall

    mute tt vcc=1.71 vdd=1.26: lo_on_mv=33.18, lo_off_mv=0.01775, mute_conv_db=-65.43
    row s1_muted_leakage, met on the schematic: -65.43 dB (at most -42) at tt vcc=1.71 vdd=1.26

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.noise -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 450 CPU-seconds, 458 s wall

    noise tt vcc=1.71 vdd=1.26: ai=-0.025913, aq=-0.006517, bi=0.0065093, bq=-0.026045, apre=-0.18827, det_gain=2.6718, det_gain_q=2.6848, gain_pre_rf=18.827, axis_i_deg=-165.9, axis_q_deg=194.05, vin_uv=29.349
    row noise, met on the schematic: 29.3491 uV (at most 50) at tt vcc=1.71 vdd=1.26

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.startup -j 1 --at vcc=1.71 --at vdd=1.26

exit 0, 78 CPU-seconds, 79 s wall

    startup tt vcc=1.71 vdd=1.26: ia_end=0.00010296, ib_end=0.00010296, ic_end=0.00010296, tok_a=1.747e-06, tok_b=2.2471e-06, tok_c=1.8189e-06, vcc_at_ok_a=1.71, okd_max=1.7365e-06, oke_max=5.8359e-09, icross_vcc0=-4.6908e-11, ivdd_vcc0=-3.5627e-06, icross_vdd0=1.0903e-13, ivcc_vdd0=-0.0015755, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=247.05, t_bias_ok_vddfirst_ns=247.08, t_bias_ok_vccfirst_ns=-181.13, vcc_at_bias_ok_v=1.71, bias_ok_vcc0_v=1.7365e-06, bias_ok_vdd0_v=5.8359e-09, i_cross_vcc0_ua=4.6908e-05, i_cross_vdd0_ua=1.0903e-07, i_vdd_vcc0_ua=3.5627, i_vcc_vdd0_ua=1575.5
    row startup, met on the schematic: 1.000001 (at least 0.95, at most 1.05) at tt vcc=1.71 vdd=1.26

## ss_mos_bcs: ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.lo_buf -j 1

exit 1, 59 CPU-seconds, 62 s wall

    lo_buf ss_mos_bcs: von_max=0.51272, von_min=-0.51251, voff_max=0.0050157, voff_min=-0.0050167, vcb1_max=0.58001, vcb1_min=-0.43679, vcet_min=0.52099, icc_avg=-0.004724, vib=0.98306, iib=0.00011083, ve=0.6341, lo_vpp_diff=1.0252, lo_mute_db=-40.188, icc_lobuf_ma=4.724, ib_ua=110.83, vib_v=0.98306, e_quad_v=0.6341, pair_vcb_max_v=0.58001, pair_vbc_fwd_max_v=0.43679, tail_vce_min_v=0.52099
    row lo_swing, met on the schematic: 1.025228 V (at least 0.5) at ss_mos_bcs
    row lo_mute, missed on the schematic: -40.18829 dB (at most -42) at ss_mos_bcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.dac -j 1

exit 0, 46 CPU-seconds, 53 s wall

    dac ss_mos_bcs: id0_05=-2.1691e-09, ip0_05=0.00016265, idp_05=0.00032022, inp_05=0.00032276, idn_05=-0.00032531, ipn_05=0.00032531, lsb_mv=0.26044, range_mv=16.408, up_mv=16.408, dn_mv=16.668, gd_ms=-18.264, gd_phase_deg=-178.69, i_lsb_ua=-4.7565, e_static_v=0.47633, dac_iv_err_lsb=0.045712, iv_err_m64_lsb=0.045712, iv_err_0_lsb=0.00029174, iv_err_p63_lsb=0.0452, iv_se_err_lsb=0.045711, lsb3_ua=5.0829
    row lsb_mv, met on the schematic: 0.2604358 mV (at least 0.2, at most 0.3) at ss_mos_bcs
    row range_mv, met on the schematic: 16.4075 mV (at least 16) at ss_mos_bcs
    row dac_iv, met on the schematic: 0.04571152 LSB (at most 0.5) at ss_mos_bcs

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.core_cg -j 1

exit 0, 291 CPU-seconds, 329 s wall

    core_cg ss_mos_bcs: cg_db=10.113, lo_dbc=-41.94, image_dbc=-58.79, e_star_v=0.5465, dac_headroom_v=0.6535, vcb_max_v=1.1719, mos_vds_max_v=1.3918, mos_vgs_max_v=0.8989, mos_vgd_max_v=1.1117, mos_v_max_v=1.3918
    row cg, met on the schematic: 10.113 dB (at least 3) at ss_mos_bcs
    row quad_vcb, met on the schematic: 1.1719 V (at most 1.6) at ss_mos_bcs
    row r3_e_star, met on the schematic: 0.5465 V (at least 0.45, at most 0.55) at ss_mos_bcs
    row r3_dac_headroom, met on the schematic: 0.6535 V (at least 0.45) at ss_mos_bcs
    row mos_voltages, met on the schematic: 1.3918 V (at most 1.5) at ss_mos_bcs

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.mute -j 1

exit 1, 263 CPU-seconds, 267 s wall

    mute ss_mos_bcs: lo_on_mv=35.63, lo_off_mv=0.52488, mute_conv_db=-36.64
    row s1_muted_leakage, missed on the schematic: -36.64 dB (at most -42) at ss_mos_bcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.noise -j 1

exit 0, 423 CPU-seconds, 436 s wall

    noise ss_mos_bcs: ai=-0.028563, aq=-0.0038185, bi=0.0038256, bq=-0.028635, apre=-0.20676, det_gain=2.8818, det_gain_q=2.8888, gain_pre_rf=20.676, axis_i_deg=-172.37, axis_q_deg=187.6, vin_uv=28.076
    row noise, met on the schematic: 28.07576 uV (at most 50) at ss_mos_bcs

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.startup -j 1

exit 0, 74 CPU-seconds, 77 s wall

    startup ss_mos_bcs: ia_end=0.00011391, ib_end=0.00011391, ic_end=0.00011391, tok_a=1.6099e-06, tok_b=2.1099e-06, tok_c=1.5746e-06, vcc_at_ok_a=1.8, okd_max=1.828e-06, oke_max=7.2304e-09, icross_vcc0=-9.9783e-11, ivdd_vcc0=-4.5029e-06, icross_vdd0=5.5625e-14, ivcc_vdd0=-0.0017534, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=109.89, t_bias_ok_vddfirst_ns=109.92, t_bias_ok_vccfirst_ns=-425.41, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=1.828e-06, bias_ok_vdd0_v=7.2304e-09, i_cross_vcc0_ua=9.9783e-05, i_cross_vdd0_ua=5.5625e-08, i_vdd_vcc0_ua=4.5029, i_vcc_vdd0_ua=1753.4
    row startup, met on the schematic: 0.9999956 (at least 0.95, at most 1.05) at ss_mos_bcs

## ff_mos_wcs: ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### lo_buf: lo_buf (LO swing at the quad bases, mute)

    signoff sim runs/crossings.toml lo_buf --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.lo_buf -j 1

exit 0, 49 CPU-seconds, 52 s wall

    lo_buf ff_mos_wcs: von_max=0.34481, von_min=-0.34438, voff_max=0.00033326, voff_min=-0.00033311, vcb1_max=0.56705, vcb1_min=-0.24733, vcet_min=0.48983, icc_avg=-0.0033115, vib=0.98253, iib=9.3075e-05, ve=0.55522, lo_vpp_diff=0.68919, lo_mute_db=-60.293, icc_lobuf_ma=3.3115, ib_ua=93.075, vib_v=0.98253, e_quad_v=0.55522, pair_vcb_max_v=0.56705, pair_vbc_fwd_max_v=0.24733, tail_vce_min_v=0.48983
    row lo_swing, met on the schematic: 0.6891903 V (at least 0.5) at ff_mos_wcs
    row lo_mute, met on the schematic: -60.29257 dB (at most -42) at ff_mos_wcs

### dac: trim_dac (IF-referred LSB, range, output current against voltage)

    signoff sim runs/crossings.toml dac --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.dac -j 1

exit 1, 32 CPU-seconds, 33 s wall

    dac ff_mos_wcs: id0_05=-1.6795e-09, ip0_05=0.00017775, idp_05=0.00034993, inp_05=0.00035271, idn_05=-0.00035549, ipn_05=0.00035549, lsb_mv=0.30714, range_mv=19.35, up_mv=19.35, dn_mv=19.657, gd_ms=-13.479, gd_phase_deg=-179.14, i_lsb_ua=-4.1399, e_static_v=0.41034, dac_iv_err_lsb=0.044788, iv_err_m64_lsb=0.044788, iv_err_0_lsb=7.8454e-05, iv_err_p63_lsb=0.044118, iv_se_err_lsb=0.044802, lsb3_ua=5.5545
    row lsb_mv, missed on the schematic: 0.3071411 mV (at least 0.2, at most 0.3) at ff_mos_wcs
    row range_mv, met on the schematic: 19.35017 mV (at least 16) at ff_mos_wcs
    row dac_iv, met on the schematic: 0.04478835 LSB (at most 0.5) at ff_mos_wcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### core_cg: core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)

    signoff sim runs/crossings.toml core_cg --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.core_cg -j 1

exit 1, 272 CPU-seconds, 277 s wall

    core_cg ff_mos_wcs: cg_db=7.687, lo_dbc=-44.44, image_dbc=-60.57, e_star_v=0.4296, dac_headroom_v=0.7687, vcb_max_v=0.975, mos_vds_max_v=1.5064, mos_vgs_max_v=0.7708, mos_vgd_max_v=1.396, mos_v_max_v=1.5064
    row cg, met on the schematic: 7.687 dB (at least 3) at ff_mos_wcs
    row quad_vcb, met on the schematic: 0.975 V (at most 1.6) at ff_mos_wcs
    row r3_e_star, missed on the schematic: 0.4296 V (at least 0.45, at most 0.55) at ff_mos_wcs
    row r3_dac_headroom, met on the schematic: 0.7687 V (at least 0.45) at ff_mos_wcs
    row mos_voltages, missed on the schematic: 1.5064 V (at most 1.5) at ff_mos_wcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### mute: muted leakage with a full-range offset (every block on the LO path)

    signoff sim runs/crossings.toml mute --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.mute -j 1

exit 0, 183 CPU-seconds, 184 s wall

    mute ff_mos_wcs: lo_on_mv=31.395, lo_off_mv=0.01912, mute_conv_db=-64.31
    row s1_muted_leakage, met on the schematic: -64.31 dB (at most -42) at ff_mos_wcs

### noise: detector and comparator (.noise)

    signoff sim runs/crossings.toml noise --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.noise -j 1

exit 1, 389 CPU-seconds, 391 s wall

    noise ff_mos_wcs: ai=-0.022697, aq=-0.0083408, bi=0.008363, bq=-0.022853, apre=-0.039463, det_gain=2.4189, det_gain_q=2.4328, gain_pre_rf=3.9463, axis_i_deg=-159.77, axis_q_deg=200.05, vin_uv=57.328
    row noise, missed on the schematic: 57.32798 uV (at most 50) at ff_mos_wcs

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

### startup: bias (start-up in every rail order)

    signoff sim runs/crossings.toml startup --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.startup -j 1

exit 0, 75 CPU-seconds, 76 s wall

    startup ff_mos_wcs: ia_end=9.5201e-05, ib_end=9.5201e-05, ic_end=9.5201e-05, tok_a=1.8163e-06, tok_b=2.3163e-06, tok_c=1.968e-06, vcc_at_ok_a=1.8, okd_max=2.1744e-06, oke_max=1.3144e-08, icross_vcc0=-6.0042e-12, ivdd_vcc0=-2.7674e-06, icross_vdd0=2.2716e-13, ivcc_vdd0=-0.0015361, iref_ratio=1, iref_ratio_vcclate=1, iref_ratio_vddfirst=1, iref_ratio_vccfirst=1, t_bias_ok_ns=316.26, t_bias_ok_vddfirst_ns=316.27, t_bias_ok_vccfirst_ns=-31.988, vcc_at_bias_ok_v=1.8, bias_ok_vcc0_v=2.1744e-06, bias_ok_vdd0_v=1.3144e-08, i_cross_vcc0_ua=6.0042e-06, i_cross_vdd0_ua=2.2716e-07, i_vdd_vcc0_ua=2.7674, i_vcc_vdd0_ua=1536.1
    row startup, met on the schematic: 1 (at least 0.95, at most 1.05) at ff_mos_wcs


---

## Verdict per crossing (written by hand, from the lines above)

Every figure below is from the runs above (commit bd1f755; the core extracted, every other block its
schematic). Rows not named held at that crossing.

- **ss_hot_low** (ss, wcs, 105 C, vcc 1.71 V, vdd 1.14 V): three misses. `lo_mute` -32.16 dB and
  `s1_muted_leakage` -34.36 dB (limit -42): in mute lo_buf's PMOS holds the tail base only at its
  |Vtp| + overdrive, 0.641 V here, and at 105 C the tail still conducts about 40 uA (1.0 mV across
  its degeneration, against 62 mV on), so the muted pair passes LO (a scratch run of the same deck
  with the tail's base and emitter printed). `r3_e_star` 0.3798 V (0.45..0.55): the listed R3 case
  at a fourth point (e* follows the LO swing, which is smallest here: 0.512 Vpp at the bases).
  `cg` 4.28 dB holds with 1.3 dB to spare, the least of the crossings; `noise` 48.7 uV holds by 1.3 uV.
- **ff_cold_low** (ff, bcs, -40 C, vcc 1.71 V, vdd 1.14 V): `r3_e_star` 0.5569 V (0.45..0.55), the
  listed R3 case (lo_buf swings 1.22 Vpp here); the rest held (`dac_headroom` 0.583 V).
- **tt_vcc_hi_vdd_lo** (tt, vcc 1.89 V, vdd 1.14 V): `mos_voltages` 1.5164 V (limit 1.5): the Q aux
  PMOS of the extracted core (xcore.xmaqn, source at vcc, drain on e*) sees |Vds| = vcc - e* plus
  the IF swing at -10 dBm; with e* at 0.5135 V and vcc at 1.89 V it passes 1.5 V. Not a small mend
  (the aux's source rail or a cascode, in the drawn core); it moves with R3's e*.
- **tt_vcc_lo_vdd_hi** (tt, vcc 1.71 V, vdd 1.26 V): every row held.
- **ss_mos_bcs** (ss MOS, bcs passives and HBT, 27 C): `lo_mute` -40.19 dB and `s1_muted_leakage`
  -36.64 dB (limit -42): the same cause as at ss_hot_low (ss |Vtp| against the bcs HBT's lower Vbe).
- **ff_mos_wcs** (ff MOS, wcs passives and HBT, 27 C): four misses. `lsb_mv` 0.3071 mV (0.20..0.30):
  the core's transconductance from the IF pads falls to 13.48 mS with wcs resistors (18.26 mS at
  ss_mos_bcs) while the DAC's unit falls less (4.14 against 4.76 uA), so the replica tracks the
  core's degeneration only in part; moving the unit down 3% would break `range_mv` at ss_hot_low
  (16.20 mV against 16). `r3_e_star` 0.4296 V, the R3 case. `mos_voltages` 1.5064 V, xcore.xmaqn
  again (vcc 1.8 V less e* 0.43 V plus the IF swing). `noise` 57.33 uV (limit 50): the detector's
  gain holds (2.42 V/V) but the comparator's first stage gives 1.74 (apre -39.5 mV over ai -22.7 mV)
  against 7.2 at ss_mos_bcs; not traced in the time (to check: stage 1's pair out of saturation with
  the bench's fixed 100 uA reference into wcs loads, and the detector's output common mode at ff).

A mend of lo_buf's mute was tried (runs/lo_buf_tail_switch.txt): an NMOS switch (160/0.13 um) under
the tail's degeneration (24 -> ~20 ohm rppd). It held `lo_mute` at -56.95 dB (ss_hot_low) and -71.69 dB
(ss_mos_bcs), and -70.69 to -63.38 dB at the locked corners with `lo_swing` 0.851-0.903 V, but the top's
sg13g2_inv_1 then drives 2 x 160 um of gate: en fell 1.6 ns and rose 1.1 ns late, and R5's run no longer
settled within its record (runs/r5_unmute_tail_switch.txt). It was taken out again; the switch needs a
stronger mute driver in the top netlist (or a smaller switch with the degeneration re-set).
