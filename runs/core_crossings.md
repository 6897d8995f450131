# The core at the crossings: the aux cascode, and e* attempts 2 and 3

Runs outside CI for the pending rows crossing_aux_vds and crossing_e_star, by hand from the
commands shown (each above its output, which is signoff's own; CPU from /usr/bin/time around the
command). The crossings and their `--corner/--at` arguments are those of tools/crossings.py.

## The design kept: a PMOS cascode under each aux device (core extracted)

cells/core.spice and layout/core.py of this commit: a 28 um cascode between each aux drain and its
emitter node, gate at vcas = 0.2 vcc (rhigh divider in the core), the aux devices 168 um. The core is
the drawn core's extracted netlist (`make extracted`: DRC clean, LVS matched); every other block is
its schematic. Against the runs before the change (runs/crossings.md, the README's table):
mos_v_max_v 1.449 / 1.396 / 1.494 V at tt / slow_cold / fast_hot and 1.516 V at tt_vcc_hi_vdd_lo,
1.506 V at ff_mos_wcs; cg_db 9.093 / 8.321 / 9.501 dB; the aux bench at tt 9.26 dB (21.64 / 12.38
dBm), 893 CPU-seconds, and core_cg at tt 259 CPU-seconds (the tree before this change, the same
machine, signoff sim).

| corner | mos_v_max_v before / now (V, <= 1.5) | e_star_v now (V, 0.45-0.55) | cg_db before / now (dB) |
|---|---|---|---|
| tt | 1.449 / 1.023 | 0.4886 | 9.093 / 8.863 |
| slow_cold | 1.396 / 0.8946 | 0.4696 | 8.321 / 8.068 |
| fast_hot | 1.494 / 1.1546 | 0.5102 | 9.501 / 9.324 |
| ss_hot_low | 1.4373 / 0.9613 | 0.38 | 4.281 / 4.168 |
| ff_cold_low | 1.3123 / 0.9672 | 0.5576 | 11.298 / 10.962 |
| tt_vcc_hi_vdd_lo | 1.5164 / 1.0827 | 0.5143 | 9.413 / 9.193 |
| tt_vcc_lo_vdd_hi | 1.3816 / 0.9637 | 0.4645 | 8.74 / 8.502 |
| ss_mos_bcs | 1.3918 / 0.957 | 0.5471 | 10.113 / 9.778 |
| ff_mos_wcs | 1.5064 / 1.0838 | 0.4302 | 7.687 / 7.552 |

"Before" is runs/crossings.md at the crossings and the README's table at the locked corners.

### tt (locked)

    signoff sim signoff/iris_upmix.toml core_cg --corner tt --out build/mend/x2.tt.core_cg -j 1

CPU 245.13+1.49 s wall 246.95 s (the command's own process tree, /usr/bin/time)

    core_cg tt: cg_db=8.863, lo_dbc=-40.9, image_dbc=-58.77, e_star_v=0.4886, dac_headroom_v=0.7097, vcb_max_v=1.0661, mos_vds_max_v=1.023, mos_vgs_max_v=0.831, mos_vgd_max_v=0.851, mos_v_max_v=1.023
    row cg, met on the schematic: 8.863 dB (at least 3) at tt
    row quad_vcb, met on the schematic: 1.0661 V (at most 1.6) at tt
    row r3_e_star, met on the schematic: 0.4886 V (at least 0.45, at most 0.55) at tt
    row r3_dac_headroom, met on the schematic: 0.7097 V (at least 0.45) at tt
    row mos_voltages, met on the schematic: 1.023 V (at most 1.5) at tt
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.tt.core_cg/spec

### slow_cold (locked)

    signoff sim signoff/iris_upmix.toml core_cg --corner slow_cold --out build/mend/x2.slow_cold.core_cg -j 1

CPU 312.66+1.93 s wall 328.03 s (the command's own process tree, /usr/bin/time)

    core_cg slow_cold: cg_db=8.068, lo_dbc=-43.49, image_dbc=-58.88, e_star_v=0.4696, dac_headroom_v=0.6689, vcb_max_v=0.9201, mos_vds_max_v=0.8946, mos_vgs_max_v=0.8834, mos_vgd_max_v=0.8283, mos_v_max_v=0.8946
    row cg, met on the schematic: 8.068 dB (at least 3) at slow_cold
    row quad_vcb, met on the schematic: 0.9201 V (at most 1.6) at slow_cold
    row r3_e_star, met on the schematic: 0.4696 V (at least 0.45, at most 0.55) at slow_cold
    row r3_dac_headroom, met on the schematic: 0.6689 V (at least 0.45) at slow_cold
    row mos_voltages, met on the schematic: 0.8946 V (at most 1.5) at slow_cold
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.slow_cold.core_cg/spec

### fast_hot (locked)

    signoff sim signoff/iris_upmix.toml core_cg --corner fast_hot --out build/mend/x2.fast_hot.core_cg -j 1

CPU 272.86+1.79 s wall 276.77 s (the command's own process tree, /usr/bin/time)

    core_cg fast_hot: cg_db=9.324, lo_dbc=-39.48, image_dbc=-59.01, e_star_v=0.5102, dac_headroom_v=0.7498, vcb_max_v=1.2073, mos_vds_max_v=1.1546, mos_vgs_max_v=0.7756, mos_vgd_max_v=1.0864, mos_v_max_v=1.1546
    row cg, met on the schematic: 9.324 dB (at least 3) at fast_hot
    row quad_vcb, met on the schematic: 1.2073 V (at most 1.6) at fast_hot
    row r3_e_star, met on the schematic: 0.5102 V (at least 0.45, at most 0.55) at fast_hot
    row r3_dac_headroom, met on the schematic: 0.7498 V (at least 0.45) at fast_hot
    row mos_voltages, met on the schematic: 1.1546 V (at most 1.5) at fast_hot
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.fast_hot.core_cg/spec

### ss_hot_low: ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V

    signoff sim runs/crossings.toml core_cg --corner slow_cold --at temp=105 --out build/mend/x2.ss_hot_low.core_cg -j 1

CPU 252.50+1.82 s wall 259.44 s (the command's own process tree, /usr/bin/time)

    core_cg slow_cold temp=105.0: cg_db=4.168, lo_dbc=-48.45, image_dbc=-63.22, e_star_v=0.38, dac_headroom_v=0.7587, vcb_max_v=0.8538, mos_vds_max_v=0.9613, mos_vgs_max_v=0.8319, mos_vgd_max_v=0.8678, mos_v_max_v=0.9613
    row cg, met on the schematic: 4.168 dB (at least 3) at slow_cold temp=105.0
    row quad_vcb, met on the schematic: 0.8538 V (at most 1.6) at slow_cold temp=105.0
    row r3_e_star, missed on the schematic: 0.38 V (at least 0.45, at most 0.55) at slow_cold temp=105.0
    row r3_dac_headroom, met on the schematic: 0.7587 V (at least 0.45) at slow_cold temp=105.0
    row mos_voltages, met on the schematic: 0.9613 V (at most 1.5) at slow_cold temp=105.0
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.ss_hot_low.core_cg/spec

### ff_cold_low: ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V

    signoff sim runs/crossings.toml core_cg --corner fast_hot --at temp=-40 --at vdd=1.14 --at vcc=1.71 --out build/mend/x2.ff_cold_low.core_cg -j 1

CPU 309.02+1.74 s wall 321.64 s (the command's own process tree, /usr/bin/time)

    core_cg fast_hot temp=-40.0 vcc=1.71 vdd=1.14: cg_db=10.962, lo_dbc=-39.16, image_dbc=-58.63, e_star_v=0.5576, dac_headroom_v=0.5824, vcb_max_v=1.1725, mos_vds_max_v=0.9672, mos_vgs_max_v=0.8106, mos_vgd_max_v=0.7481, mos_v_max_v=0.9672
    row cg, met on the schematic: 10.962 dB (at least 3) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row quad_vcb, met on the schematic: 1.1725 V (at most 1.6) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_e_star, missed on the schematic: 0.5576 V (at least 0.45, at most 0.55) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.5824 V (at least 0.45) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row mos_voltages, met on the schematic: 0.9672 V (at most 1.5) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.ff_cold_low.core_cg/spec

### tt_vcc_hi_vdd_lo: tt, 27 C, vcc 1.89 V, vdd 1.14 V

    signoff sim runs/crossings.toml core_cg --corner tt --at vcc=1.89 --at vdd=1.14 --out build/mend/x2.tt_vcc_hi_vdd_lo.core_cg -j 1

CPU 305.59+2.06 s wall 326.42 s (the command's own process tree, /usr/bin/time)

    core_cg tt vcc=1.89 vdd=1.14: cg_db=9.193, lo_dbc=-40.72, image_dbc=-58.54, e_star_v=0.5143, dac_headroom_v=0.6257, vcb_max_v=1.1384, mos_vds_max_v=1.0827, mos_vgs_max_v=0.8402, mos_vgd_max_v=0.8609, mos_v_max_v=1.0827
    row cg, met on the schematic: 9.193 dB (at least 3) at tt vcc=1.89 vdd=1.14
    row quad_vcb, met on the schematic: 1.1384 V (at most 1.6) at tt vcc=1.89 vdd=1.14
    row r3_e_star, met on the schematic: 0.5143 V (at least 0.45, at most 0.55) at tt vcc=1.89 vdd=1.14
    row r3_dac_headroom, met on the schematic: 0.6257 V (at least 0.45) at tt vcc=1.89 vdd=1.14
    row mos_voltages, met on the schematic: 1.0827 V (at most 1.5) at tt vcc=1.89 vdd=1.14
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.tt_vcc_hi_vdd_lo.core_cg/spec

### tt_vcc_lo_vdd_hi: tt, 27 C, vcc 1.71 V, vdd 1.26 V

    signoff sim runs/crossings.toml core_cg --corner tt --at vcc=1.71 --at vdd=1.26 --out build/mend/x2.tt_vcc_lo_vdd_hi.core_cg -j 1

CPU 303.86+1.97 s wall 311.44 s (the command's own process tree, /usr/bin/time)

    core_cg tt vcc=1.71 vdd=1.26: cg_db=8.502, lo_dbc=-41.17, image_dbc=-59.04, e_star_v=0.4645, dac_headroom_v=0.794, vcb_max_v=0.9925, mos_vds_max_v=0.9637, mos_vgs_max_v=0.8215, mos_vgd_max_v=0.934, mos_v_max_v=0.9637
    row cg, met on the schematic: 8.502 dB (at least 3) at tt vcc=1.71 vdd=1.26
    row quad_vcb, met on the schematic: 0.9925 V (at most 1.6) at tt vcc=1.71 vdd=1.26
    row r3_e_star, met on the schematic: 0.4645 V (at least 0.45, at most 0.55) at tt vcc=1.71 vdd=1.26
    row r3_dac_headroom, met on the schematic: 0.794 V (at least 0.45) at tt vcc=1.71 vdd=1.26
    row mos_voltages, met on the schematic: 0.9637 V (at most 1.5) at tt vcc=1.71 vdd=1.26
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.tt_vcc_lo_vdd_hi.core_cg/spec

### ss_mos_bcs: ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

    signoff sim runs/crossings.toml core_cg --corner ss_mos_bcs --out build/mend/x2.ss_mos_bcs.core_cg -j 1

CPU 219.88+1.33 s wall 226.89 s (the command's own process tree, /usr/bin/time)

    core_cg ss_mos_bcs: cg_db=9.778, lo_dbc=-39.49, image_dbc=-58.57, e_star_v=0.5471, dac_headroom_v=0.6529, vcb_max_v=1.1617, mos_vds_max_v=0.957, mos_vgs_max_v=0.8936, mos_vgd_max_v=0.7967, mos_v_max_v=0.957
    row cg, met on the schematic: 9.778 dB (at least 3) at ss_mos_bcs
    row quad_vcb, met on the schematic: 1.1617 V (at most 1.6) at ss_mos_bcs
    row r3_e_star, met on the schematic: 0.5471 V (at least 0.45, at most 0.55) at ss_mos_bcs
    row r3_dac_headroom, met on the schematic: 0.6529 V (at least 0.45) at ss_mos_bcs
    row mos_voltages, met on the schematic: 0.957 V (at most 1.5) at ss_mos_bcs
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.ss_mos_bcs.core_cg/spec

### ff_mos_wcs: ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

    signoff sim runs/crossings.toml core_cg --corner ff_mos_wcs --out build/mend/x2.ff_mos_wcs.core_cg -j 1

CPU 272.98+1.83 s wall 291.35 s (the command's own process tree, /usr/bin/time)

    core_cg ff_mos_wcs: cg_db=7.552, lo_dbc=-43.06, image_dbc=-60.34, e_star_v=0.4302, dac_headroom_v=0.7682, vcb_max_v=0.972, mos_vds_max_v=1.0838, mos_vgs_max_v=0.7681, mos_vgd_max_v=0.9429, mos_v_max_v=1.0838
    row cg, met on the schematic: 7.552 dB (at least 3) at ff_mos_wcs
    row quad_vcb, met on the schematic: 0.972 V (at most 1.6) at ff_mos_wcs
    row r3_e_star, missed on the schematic: 0.4302 V (at least 0.45, at most 0.55) at ff_mos_wcs
    row r3_dac_headroom, met on the schematic: 0.7682 V (at least 0.45) at ff_mos_wcs
    row mos_voltages, met on the schematic: 1.0838 V (at most 1.5) at ff_mos_wcs
    Not a sign-off. Schematic of bias, lo_buf, if_net, trim_dac, detector; runs in build/mend/x2.ff_mos_wcs.core_cg/spec

### aux bench at tt

    signoff sim signoff/iris_upmix.toml aux --corner tt --out build/mend/x2.tt.aux -j 1

CPU 836.11+2.66 s wall 852.34 s (the command's own process tree, /usr/bin/time)

    aux tt: oip3_dbm=17.671, oip3_noaux_dbm=13.268, oip3_gain_db=4.403, im3_slope=2.8, im3_slope_noaux=3.075, cg_aux_db=9.355, cg_noaux_db=9.173, cg_diff_db=0.182, tone_dbm=-20.648, im3_low_dbm=-100.08, im3_high_dbm=-95.6, oip3_lower_dbm=19.068, oip3_upper_dbm=16.827, tone_noaux_dbm=-20.83, im3_low_noaux_dbm=-88.468, im3_high_noaux_dbm=-89.664, oip3_lower_noaux_dbm=12.981, oip3_upper_noaux_dbm=13.595, oip3_gain_worst_side_db=3.846
    row oip3_aux, met on the schematic: 4.403 dB (at least 4) at tt
    Not a sign-off. Schematic of bias, lo_buf, if_net; runs in build/mend/x2.tt.aux/spec

### The drawn core's sign-off

    signoff run signoff/iris_core.toml -j 2

CPU 858.11+7.67 s wall 541.17 s (two cores)

    signoff 1.6c: iris_core (analog, ihp-sg13g2); logs in build/signoff/iris_core
    N/A   rebuilt      no [[rebuilt]] view is listed
    N/A   lef          no block is handed over with a LEF
    PASS  lock         2 of 2 items passed, 0 s
    PASS  pex          1 of 1 items passed, 11 s
    PASS  lvs          2 of 2 items passed, 11 s
    PASS  drc          1 of 1 items passed, 24 s
            note: density rules run only on cells with density = true
            note: antenna rules are not run
    PASS  spec         2 of 2 items passed, 528 s
            note: decks with kit devices that are in no layout: core_cg (214)
            note: mismatch was not simulated
    N/A   goals        no [[goal]] has a bound
    PASS  faults       1 of 1 items passed, 12 s
    figures: core.area_um2=10457
    SIGNOFF PASS iris_core: 6 passed; not applicable: lef, rebuilt, goals

cg_extracted (report.json): 8.068 dB at slow_cold, 8.068..9.324 over the three corners; the
extracted wiring 398 fF.

### The core's offset over mismatch at tt (the first three of the row's fixed seeds)

    signoff sim signoff/iris_upmix.toml core_offset --corner tt --samples 3 -j 2 --out build/mend/x2.tt.core_offset

CPU 118.97+0.97 s wall 78.59 s (two cores)

    core_offset tt mismatch: offset_i_lsb=7.637..12.233(sigma 2.32), offset_q_lsb=-9.658..-2.337(sigma 3.86), offset_lsb=7.637..12.233(sigma 2.3), leak0_uv=3389..5628.8(sigma 1.17e+03), dac_i_uv=396.31..408.61(sigma 6.84), dac_q_uv=377.27..446.65(sigma 39.3), dac_iq_deg=-99.47..-86.65(sigma 6.7)
    row core_offset_mc, met on the schematic: 12.233 LSB (at most 50) at tt sample 2; 3 values from 7.637 to 12.233
    Not a sign-off. Schematic of bias, lo_buf, if_net, sg13g2_buf_1, trim_dac; runs in build/mend/x2.tt.core_offset/spec

### The trim DAC bench at the locked corners (the core's transconductance from the IF pads, aux included)

    signoff sim signoff/iris_upmix.toml dac --corner tt,slow_cold,fast_hot -j 2 --out build/mend/x2.locked.dac

CPU 95.54+0.88 s wall 53.05 s (two cores)

    dac tt: id0_05=-1.7299e-09, ip0_05=0.00016934, idp_05=0.00033339, inp_05=0.00033604, idn_05=-0.00033869, ipn_05=0.00033869, lsb_mv=0.28146, range_mv=17.732, up_mv=17.732, dn_mv=18.013, gd_ms=-16.469, gd_phase_deg=-179.2, i_lsb_ua=-4.6355, e_static_v=0.4465, dac_iv_err_lsb=0.0433, iv_err_m64_lsb=0.0433, iv_err_0_lsb=0.00017066, iv_err_p63_lsb=0.042723, iv_se_err_lsb=0.043318, lsb3_ua=5.292
    dac slow_cold: id0_05=-1.1421e-09, ip0_05=0.00015301, idp_05=0.00030123, inp_05=0.00030363, idn_05=-0.00030602, ipn_05=0.00030602, lsb_mv=0.2801, range_mv=17.646, up_mv=17.646, dn_mv=17.926, gd_ms=-15.08, gd_phase_deg=-179.7, i_lsb_ua=-4.2239, e_static_v=0.39919, dac_iv_err_lsb=0.058408, iv_err_m64_lsb=0.058408, iv_err_0_lsb=0.0004186, iv_err_p63_lsb=0.057915, iv_se_err_lsb=0.058408, lsb3_ua=4.7815
    dac fast_hot: id0_05=-2.1936e-09, ip0_05=0.00017276, idp_05=0.00034012, inp_05=0.00034282, idn_05=-0.00034552, ipn_05=0.00034552, lsb_mv=0.26943, range_mv=16.974, up_mv=16.974, dn_mv=17.244, gd_ms=-17.697, gd_phase_deg=-178.37, i_lsb_ua=-4.7681, e_static_v=0.50132, dac_iv_err_lsb=0.055663, iv_err_m64_lsb=0.055663, iv_err_0_lsb=3.1623e-05, iv_err_p63_lsb=0.054745, iv_se_err_lsb=0.055705, lsb3_ua=5.3987
    row lsb_mv, met on the schematic: 0.2814611 mV (at least 0.2, at most 0.3) at tt; 3 values from 0.26943 to 0.28146
    row range_mv, met on the schematic: 16.97445 mV (at least 16) at fast_hot; 3 values from 16.974 to 17.732
    row dac_iv, met on the schematic: 0.05840794 LSB (at most 0.5) at slow_cold; 3 values from 0.0433 to 0.058408
    Not a sign-off. Schematic of bias, if_net, trim_dac; runs in build/mend/x2.locked.dac/spec

Before (the README's table): lsb_mv 0.2808 / 0.2774 / 0.2704, range_mv 17.69 / 17.48 / 17.04.

### The trim DAC bench at ff_mos_wcs (crossing_lsb's crossing)

    signoff sim runs/crossings.toml dac --corner ff_mos_wcs -j 1 --out build/mend/x2.ff_mos_wcs.dac

CPU 26.87+0.51 s wall 26.71 s

    dac ff_mos_wcs: id0_05=-1.6795e-09, ip0_05=0.00017775, idp_05=0.00034993, inp_05=0.00035271, idn_05=-0.00035549, ipn_05=0.00035549, lsb_mv=0.30745, range_mv=19.37, up_mv=19.37, dn_mv=19.677, gd_ms=-13.475, gd_phase_deg=-179.27, i_lsb_ua=-4.1428, e_static_v=0.41035, dac_iv_err_lsb=0.044788, iv_err_m64_lsb=0.044788, iv_err_0_lsb=7.8454e-05, iv_err_p63_lsb=0.044118, iv_se_err_lsb=0.044802, lsb3_ua=5.5545
    row lsb_mv, missed on the schematic: 0.3074516 mV (at least 0.2, at most 0.3) at ff_mos_wcs
    row range_mv, met on the schematic: 19.36973 mV (at least 16) at ff_mos_wcs
    row dac_iv, met on the schematic: 0.04478847 LSB (at most 0.5) at ff_mos_wcs
    Not a sign-off. Schematic of bias, if_net, trim_dac; runs in build/mend/x2.ff_mos_wcs.dac/spec

Before (runs/crossings.md): lsb_mv 0.307 mV.

### The mute bench at the locked corners

    signoff sim signoff/iris_upmix.toml mute --corner tt,slow_cold,fast_hot -j 2 --out build/mend/x2.locked.mute

CPU 474.24+1.82 s wall 323.49 s (two cores)

    mute tt: lo_on_mv=33.977, lo_off_mv=0.01859, mute_conv_db=-65.24
    mute slow_cold: lo_on_mv=30.959, lo_off_mv=0.0108, mute_conv_db=-69.15
    mute fast_hot: lo_on_mv=34.047, lo_off_mv=0.07474, mute_conv_db=-53.17
    row s1_muted_leakage, met on the schematic: -53.17 dB (at most -42) at fast_hot; 3 values from -69.15 to -53.17
    Not a sign-off. Schematic of bias, lo_buf, lo_rep, sg13g2_inv_1, if_net and 3 more; runs in build/mend/x2.locked.mute/spec

Before (the README's table): -65.29 / -69.11 / -53.29 dB.

### The model bench at tt (no samples)

    signoff sim signoff/iris_upmix.toml model --corner tt --samples 0 -j 1 --out build/mend/x2.tt.model

CPU 450.19+3.35 s wall 456.57 s

    model tt: leak_dbc=-51.1, cal_cycles=96, rot_deg=2.67, oip3_dbm=9.36, op1db_dbm=-1.63, irr_db=50.2, cg_model_db=9.157, cg_tr_db=8.868, cg_diff_db=0.289, cg_err_db=0.289, code_i=-1, code_q=-1, im3_slope=3.0014, rot_i_deg=1.86, rot_q_deg=2.67, g_i_re_vv=-1.3587, g_i_im_vv=-0.46529, g_q_re_vv=-0.45699, g_q_im_vv=1.3619, k3_per_v2=-1.5936, k5_per_v4=-1.7909, l0_re_uv=-145.16, l0_im_uv=238.32, d_i_re_uv=-377.27, d_i_im_uv=-124.27, d_q_re_uv=-121.97, d_q_im_uv=378.12, w_i0_lsb=1.0004, w_q0_lsb=1.0004, w_i1_lsb=1.9998 and 51 more
    row oip3, met on the schematic: 9.36 dBm (at least 4) at tt
    row cal_leakage, met on the schematic: -51.1 dBc (at most -40) at tt
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at tt
    row detector_rotation, met on the schematic: 2.67 deg (at most 25) at tt
    row model_cg, met on the schematic: 0.289 dB (at most 1) at tt
    row op1db, met on the schematic: -1.63 dBm (at least -4) at tt
    Not a sign-off. Schematic of bias, lo_buf, lo_rep, if_net, trim_dac and 2 more; runs in build/mend/x2.tt.model/spec

Before (the README's table, tt): oip3 9.29 dBm, cal_leakage -49.53 dBc, rot 1.15 deg, model_cg 0.093 dB, op1db -1.65 dBm.

### The whole circuit at tt with the model's codes (top)

    signoff sim signoff/iris_upmix.toml top --corner tt -j 1 --out build/mend/x2.tt.top

CPU 1195.18+6.96 s wall 1208.72 s

    top tt: cg_db=9.462, spur_dbc=-85.02, power_mw=49.24, leak_dbc=-47.19, lo_bin_a_dbc=-47.37, lo_bin_b_dbc=-47.12, lo_halves_db=0.25, image_dbc=-87.3, e_star_v=0.4894, dac_headroom_v=0.7103, sideband_dbm=-10.54, leak0_dbc=-53.56, model_leak_dbc=-51.1, code_i=-1, code_q=-1, cpu_blocks_s=267, cpu_top_s=919.9, wall_s=1204.1
    row leak_transistors, met on the schematic: -47.19 dBc (at most -40) at tt
    row ripple_spur, met on the schematic: -85.02 dBc (at most -45) at tt
    row power, met on the schematic: 49.24 mW (at most 70) at tt
    row function_tt, met on the schematic: 9.462 dB (at least 3) at tt
    row function, met on the schematic: 9.462 dB (at least 3) at tt
    row r7_lo_halves, met on the schematic: 0.25 dB (at most 0.5) at tt
    Not a sign-off. Schematic of bias, lo_buf, lo_rep, if_net, trim_dac and 2 more; runs in build/mend/x2.tt.top/spec

Before (the README's table, tt): leak_transistors -47.43 dBc, ripple_spur -86.81 dBc, power 49.2 mW,
function 9.54 dB, r7_lo_halves 0.04 dB. Not run at slow_cold and fast_hot (16.9-21.0 CPU-minutes each).

## e* attempt 2: a servo on the mean of the emitter nodes (schematic, taken out)

The core's schematic with the servo of the design notes ("e* and the aux device at the
crossings"): four 20 kOhm rhigh resistors from the emitter nodes to em, vref = 0.278 vcc, a PMOS
pair into an NMOS mirror, xmo sinking qrep's current at nx, 0.49 pF Miller capacitor, the 25 um
MIM at nx taken out; the aux devices 112 um under their cascodes. Run with a configuration that
holds the project's benches and corners with the core's schematic (as `signoff sim --schematic`;
not kept):

    signoff sim SCHEMATIC_CONFIG core_cg --corner slow_cold --at temp=105 -j 1

    core_cg slow_cold temp=105.0: cg_db=4.613, lo_dbc=-50.1, image_dbc=-73.26, e_star_v=0.5069, dac_headroom_v=0.6331, vcb_max_v=0.7411, mos_vds_max_v=1.021, mos_vgs_max_v=0.831, mos_vgd_max_v=0.811, mos_v_max_v=1.021
    row cg, met on the schematic: 4.613 dB (at least 3) at slow_cold temp=105.0
    row quad_vcb, met on the schematic: 0.7411 V (at most 1.6) at slow_cold temp=105.0
    Not a sign-off. Schematic of bias, lo_buf, if_net, core, trim_dac and 1 more; runs in build/mend/s1.ss_hot_low.core_cg/spec

    signoff sim SCHEMATIC_CONFIG aux --corner tt -j 1

    aux tt: oip3_dbm=4.891, oip3_noaux_dbm=4.517, oip3_gain_db=0.375, im3_slope=1.06, im3_slope_noaux=1.375, cg_aux_db=8.634, cg_noaux_db=8.521, cg_diff_db=0.113, tone_dbm=-21.369, im3_low_dbm=-74.09, im3_high_dbm=-73.699, oip3_lower_dbm=4.977, oip3_upper_dbm=4.81, tone_noaux_dbm=-21.482, im3_low_noaux_dbm=-73.247, im3_high_noaux_dbm=-73.727, oip3_lower_noaux_dbm=4.377, oip3_upper_noaux_dbm=4.663, oip3_gain_worst_side_db=0.433
    row oip3_aux, missed on the schematic: 0.375 dB (at least 4) at tt
    Not a sign-off. Schematic of bias, lo_buf, if_net, core; runs in build/mend/s1.tt.aux/spec

At ff_cold_low (`signoff sim SCHEMATIC_CONFIG core_cg --corner fast_hot --at temp=-40 --at vdd=1.14
--at vcc=1.71 -j 1`, 379 CPU-seconds) the post stopped: cells/core.spice had changed under the run,
and the post reads the core's devices from it. From that run's core_cg_m30.raw, as
benches/post_core_cg.py computes e_star_v (each node's mean over 1..11 ns): 0.5993, 0.5975, 0.5983,
0.5984 V (eip, ein, eqp, eqn), e_star_v 0.5993 V; the mean of the four nodes over 0.5 ns steps:
0.646 V at 0 ns, 0.657 at 1 ns, 0.645 at 3, 0.617 at 5, 0.581 at 7, 0.544 at 9, 0.519 V at 10.5 ns
(vref 0.481 V): the loop still taking the LO's share out.

## e* attempt 3: a single-stage servo (schematic, operating point and loop gain; not kept)

Not a signoff run: a plain ngspice deck of core_cg's circuit (its netlist, the LO and IF sources at
zero) with the loop broken at the error amplifier's input (a 1 V AC source between em and the
pair's gate), `op` and `ac dec 20 1k 10G`. The pair (32 / 0.5 um, 16 fingers, tail 7 kOhm rhigh)
drives nx itself, a 1:4 NMOS mirror (4 / 16 um at 0.5 um) sinks qrep's current, the sense resistors
2 kOhm rppd, cnx kept:

| corner | e* (op) V | vref V | loop gain at 1 kHz dB | crossover MHz | phase at crossover deg |
|---|---|---|---|---|---|
| tt | 0.4938 | 0.5048 | 9.06 | 53 | -105 |
| ss_hot_low | 0.4495 | 0.4786 | 7.54 | 39 | -97 |
| ff_cold_low | 0.4633 | 0.4811 | 9.90 | 67 | -110 |
| fast_hot | 0.5003 | 0.5317 | 9.55 | 72 | -108 |
| slow_cold | 0.4763 | 0.4786 | 8.86 | 42 | -104 |
