# Crossings of the specification's ranges

Written by tools/crossings.py on 2026-12-21 (`make crossings`). Wherever a bench holds
the core, it is the drawn core's extracted netlist (build/extracted/core_merged.spice, through
signoff/iris_upmix.toml); every other block is its schematic. Each block's shortest bench ran once at each
crossing below; the figure lines and verdicts are signoff's own output. A failed run is kept as it ran.

## ss_hot_low: ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner slow_cold --out build/crossings/ss_hot_low.model -j 1 --samples 0 --at temp=105

exit 1, 433 CPU-seconds, 494 s wall

    model slow_cold temp=105.0: leak_dbc=-48.92, cal_cycles=96, rot_deg=10.06, oip3_dbm=3.7, op1db_dbm=-6.96, irr_db=37.04, cg_model_db=4.553, cg_tr_db=4.278, cg_diff_db=0.275, cg_err_db=0.275, code_i=1, code_q=-1, im3_slope=3, rot_i_deg=-9.11, rot_q_deg=-10.06, g_i_re_vv=-0.84438, g_i_im_vv=0.057136, g_q_re_vv=0.080694, g_q_im_vv=0.8411, k3_per_v2=-2.0298, k5_per_v4=-0.01783, l0_re_uv=4.8355, l0_im_uv=50.569, d_i_re_uv=-209.25, d_i_im_uv=16.55, d_q_re_uv=22.384, d_q_im_uv=208.37, w_i0_lsb=1.0006, w_q0_lsb=1.0006, w_i1_lsb=1.9997 and 51 more
    row oip3, missed on the schematic: 3.7 dBm (at least 4) at slow_cold temp=105.0
    row cal_leakage, met on the schematic: -48.92 dBc (at most -40) at slow_cold temp=105.0
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at slow_cold temp=105.0
    row detector_rotation, met on the schematic: 10.06 deg (at most 25) at slow_cold temp=105.0
    row model_cg, met on the schematic: 0.275 dB (at most 1) at slow_cold temp=105.0
    row op1db, missed on the schematic: -6.96 dBm (at least -4) at slow_cold temp=105.0

Exit not 0 (a missed row, or a run that failed); the end of its error output:

    (none)

## ff_cold_low: ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner fast_hot --out build/crossings/ff_cold_low.model -j 1 --samples 0 --at temp=-40 --at vdd=1.14 --at vcc=1.71

exit 0, 563 CPU-seconds, 684 s wall

    model fast_hot temp=-40.0 vcc=1.71 vdd=1.14: leak_dbc=-50.1, cal_cycles=96, rot_deg=16.39, oip3_dbm=18.73, op1db_dbm=3.23, irr_db=53.69, cg_model_db=11.22, cg_tr_db=11.302, cg_diff_db=-0.081, cg_err_db=0.081, code_i=-1, code_q=-1, im3_slope=3.0196, rot_i_deg=15.59, rot_q_deg=16.39, g_i_re_vv=-1.3302, g_i_im_vv=-1.2409, g_q_re_vv=-1.2367, g_q_im_vv=1.3364, k3_per_v2=-0.29415, k5_per_v4=-4.6043, l0_re_uv=-249.99, l0_im_uv=150.87, d_i_re_uv=-393.41, d_i_im_uv=-353.74, d_q_re_uv=-352.5, d_q_im_uv=395.21, w_i0_lsb=1.0005, w_q0_lsb=1.0005, w_i1_lsb=1.9998 and 51 more
    row oip3, met on the schematic: 18.73 dBm (at least 4) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row cal_leakage, met on the schematic: -50.1 dBc (at most -40) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row detector_rotation, met on the schematic: 16.39 deg (at most 25) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row model_cg, met on the schematic: 0.081 dB (at most 1) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14
    row op1db, met on the schematic: 3.23 dBm (at least -4) at fast_hot temp=-40.0 vcc=1.71 vdd=1.14

## tt_vcc_hi_vdd_lo: tt, 27 C, vcc 1.89 V, vdd 1.14 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner tt --out build/crossings/tt_vcc_hi_vdd_lo.model -j 1 --samples 0 --at vcc=1.89 --at vdd=1.14

exit 0, 435 CPU-seconds, 514 s wall

    model tt vcc=1.89 vdd=1.14: leak_dbc=-49.8, cal_cycles=96, rot_deg=0.66, oip3_dbm=9.09, op1db_dbm=-1.73, irr_db=42.29, cg_model_db=9.481, cg_tr_db=9.416, cg_diff_db=0.065, cg_err_db=0.065, code_i=-1, code_q=-1, im3_slope=3.0008, rot_i_deg=-0.66, rot_q_deg=0.16, g_i_re_vv=-1.4297, g_i_im_vv=-0.42377, g_q_re_vv=-0.40173, g_q_im_vv=1.4359, k3_per_v2=-1.8256, k5_per_v4=-1.1114, l0_re_uv=-83.514, l0_im_uv=170.31, d_i_re_uv=-391.45, d_i_im_uv=-109.71, d_q_re_uv=-103.67, d_q_im_uv=393.05, w_i0_lsb=1.0007, w_q0_lsb=1.0007, w_i1_lsb=1.9997 and 51 more
    row oip3, met on the schematic: 9.09 dBm (at least 4) at tt vcc=1.89 vdd=1.14
    row cal_leakage, met on the schematic: -49.8 dBc (at most -40) at tt vcc=1.89 vdd=1.14
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at tt vcc=1.89 vdd=1.14
    row detector_rotation, met on the schematic: 0.66 deg (at most 25) at tt vcc=1.89 vdd=1.14
    row model_cg, met on the schematic: 0.065 dB (at most 1) at tt vcc=1.89 vdd=1.14
    row op1db, met on the schematic: -1.73 dBm (at least -4) at tt vcc=1.89 vdd=1.14

## tt_vcc_lo_vdd_hi: tt, 27 C, vcc 1.71 V, vdd 1.26 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner tt --out build/crossings/tt_vcc_lo_vdd_hi.model -j 1 --samples 0 --at vcc=1.71 --at vdd=1.26

exit 0, 447 CPU-seconds, 616 s wall

    model tt vcc=1.71 vdd=1.26: leak_dbc=-49.29, cal_cycles=96, rot_deg=1.82, oip3_dbm=9.54, op1db_dbm=-1.6, irr_db=54.05, cg_model_db=8.857, cg_tr_db=8.743, cg_diff_db=0.114, cg_err_db=0.114, code_i=-1, code_q=-1, im3_slope=3.0019, rot_i_deg=1.08, rot_q_deg=1.82, g_i_re_vv=-1.3222, g_i_im_vv=-0.4197, g_q_re_vv=-0.41451, g_q_im_vv=1.324, k3_per_v2=-1.4256, k5_per_v4=-2.1501, l0_re_uv=-67.135, l0_im_uv=176.75, d_i_re_uv=-370.54, d_i_im_uv=-112.17, d_q_re_uv=-110.71, d_q_im_uv=371.02, w_i0_lsb=1.0003, w_q0_lsb=1.0003, w_i1_lsb=1.9999 and 51 more
    row oip3, met on the schematic: 9.54 dBm (at least 4) at tt vcc=1.71 vdd=1.26
    row cal_leakage, met on the schematic: -49.29 dBc (at most -40) at tt vcc=1.71 vdd=1.26
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at tt vcc=1.71 vdd=1.26
    row detector_rotation, met on the schematic: 1.82 deg (at most 25) at tt vcc=1.71 vdd=1.26
    row model_cg, met on the schematic: 0.114 dB (at most 1) at tt vcc=1.71 vdd=1.26
    row op1db, met on the schematic: -1.6 dBm (at least -4) at tt vcc=1.71 vdd=1.26

## ss_mos_bcs: ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner ss_mos_bcs --out build/crossings/ss_mos_bcs.model -j 1 --samples 0

exit 0, 418 CPU-seconds, 549 s wall

    model ss_mos_bcs: leak_dbc=-51.37, cal_cycles=96, rot_deg=7.58, oip3_dbm=17.04, op1db_dbm=1.95, irr_db=43.21, cg_model_db=10.147, cg_tr_db=10.117, cg_diff_db=0.03, cg_err_db=0.03, code_i=-1, code_q=-1, im3_slope=3.0174, rot_i_deg=7.37, rot_q_deg=7.58, g_i_re_vv=-1.265, g_i_im_vv=-0.99263, g_q_re_vv=-0.97569, g_q_im_vv=1.2794, k3_per_v2=-0.33966, k5_per_v4=-4.7296, l0_re_uv=-194.17, l0_im_uv=124.22, d_i_re_uv=-334.2, d_i_im_uv=-250.41, d_q_re_uv=-245.92, d_q_im_uv=337.84, w_i0_lsb=1.0006, w_q0_lsb=1.0006, w_i1_lsb=1.9997 and 51 more
    row oip3, met on the schematic: 17.04 dBm (at least 4) at ss_mos_bcs
    row cal_leakage, met on the schematic: -51.37 dBc (at most -40) at ss_mos_bcs
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at ss_mos_bcs
    row detector_rotation, met on the schematic: 7.58 deg (at most 25) at ss_mos_bcs
    row model_cg, met on the schematic: 0.03 dB (at most 1) at ss_mos_bcs
    row op1db, met on the schematic: 1.95 dBm (at least -4) at ss_mos_bcs

## ff_mos_wcs: ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V

### model: the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)

    signoff sim runs/crossings.toml model --corner ff_mos_wcs --out build/crossings/ff_mos_wcs.model -j 1 --samples 0

exit 0, 406 CPU-seconds, 525 s wall

    model ff_mos_wcs: leak_dbc=-47.74, cal_cycles=96, rot_deg=5, oip3_dbm=5.19, op1db_dbm=-5.26, irr_db=55.13, cg_model_db=7.835, cg_tr_db=7.687, cg_diff_db=0.148, cg_err_db=0.148, code_i=1, code_q=-1, im3_slope=2.9987, rot_i_deg=-5, rot_q_deg=-3.4, g_i_re_vv=-1.2344, g_i_im_vv=0.014199, g_q_re_vv=0.018522, g_q_im_vv=1.2345, k3_per_v2=-3.0742, k5_per_v4=3.1948, l0_re_uv=-9.9416, l0_im_uv=130.78, d_i_re_uv=-363.98, d_i_im_uv=7.6863, d_q_re_uv=8.9614, d_q_im_uv=363.99, w_i0_lsb=1.0003, w_q0_lsb=1.0003, w_i1_lsb=1.9999 and 51 more
    row oip3, met on the schematic: 5.19 dBm (at least 4) at ff_mos_wcs
    row cal_leakage, met on the schematic: -47.74 dBc (at most -40) at ff_mos_wcs
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at ff_mos_wcs
    row detector_rotation, met on the schematic: 5 deg (at most 25) at ff_mos_wcs
    row model_cg, met on the schematic: 0.148 dB (at most 1) at ff_mos_wcs
    row op1db, missed on the schematic: -5.26 dBm (at least -4) at ff_mos_wcs


---

Verdict per crossing (by hand, from the lines above): the model's calibration holds at every crossing
(leak_dbc -47.7 to -51.4 dBc, limit -40; cal_cycles 96), and so do the detector's axes against the
DAC vectors (rot_deg 0.7-16.4 degrees, limit 25; 16.4 at ff_cold_low, 10.1 at ss_hot_low) and the
model's agreement with the transistors' gain (cg_err_db at most 0.28 dB). Missed: oip3 3.7 dBm at
ss_hot_low (limit 4; the transistors' gain there is 4.3 dB), and the stretch op1db at ss_hot_low
(-7.0 dBm) and ff_mos_wcs (-5.3 dBm). Listed in signoff/pending (crossing_oip3).
