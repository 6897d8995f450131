# Each bench's CPU time at tt

Written by tools/bench_times.py on 2026-12-21 at commit 8859621 (`make bench-times`, 5 runs at once). Each line is one `signoff sim` at tt
with one process at a time inside it; CPU is the summed user and system time of its whole process
tree. 'In CI' is the number of runs `signoff run` makes of the bench and that count times the tt
run's CPU: an estimate, since the corners' runs differ; the README gives CI's own measured total.

A line of two samples counts as half the CI runs of one.

| bench | exit | CPU-s at tt | wall s | runs in CI | CPU-min in CI (estimate) |
|---|---|---|---|---|---|
| iris_core: core_cg | 0 | 168 | 169 | 3 | 8.4 |
| core_cg | 0 | 169 | 170 | 3 | 8.5 |
| aux | 0 | 819 | 821 | 1 | 13.7 |
| noise | 0 | 276 | 276 | 3 | 13.8 |
| startup | 0 | 72 | 72 | 3 | 3.6 |
| startup_logic | 0 | 142 | 146 | 3 | 7.1 |
| startup_slow | 0 | 197 | 204 | 3 | 9.9 |
| bias_ok_slow | 0 | 20 | 20 | 3 | 1.0 |
| lo_buf | 0 | 52 | 52 | 3 | 2.6 |
| detstep | 0 | 318 | 318 | 3 | 15.9 |
| mute | 0 | 195 | 195 | 3 | 9.8 |
| dac | 0 | 33 | 33 | 3 | 1.6 |
| cmp_offset (two samples) | 0 | 73 | 73 | 5 | 6.1 |
| core_offset (two samples) | 0 | 108 | 108 | 5 | 9.0 |
| model (tt, with cg.sp) | 0 | 288 | 289 | 3 | 14.4 |
| model (tt and two samples) | 2 | (failed) | 1 |  | |
| top | 0 | 1073 | 1079 | 3 | 53.7 |
| logic | 0 | 82 | 81 | 1 | 1.4 |
| flow | 0 | 457 | 455 | 1 | 7.6 |

Sum of the estimates: 188 CPU-minutes (before unit tests, the layout, extraction, LVS, DRC and the faults).

## Commands and rows

### iris_core: core_cg

    signoff sim signoff/iris_core.toml core_cg --corner tt -j 1 --out build/bench_times/iris_core.core_cg.0

exit 0

    row cg_extracted, met: 9.083 dB (at least 3) at tt

### core_cg

    signoff sim signoff/iris_upmix.toml core_cg --corner tt -j 1 --out build/bench_times/core_cg.core_cg.0

exit 0

    row cg, met on the schematic: 9.083 dB (at least 3) at tt
    row quad_vcb, met on the schematic: 1.0735 V (at most 1.6) at tt
    row r3_e_star, met on the schematic: 0.4897 V (at least 0.45, at most 0.55) at tt
    row r3_dac_headroom, met on the schematic: 0.7082 V (at least 0.45) at tt
    row mos_voltages, met on the schematic: 1.4474 V (at most 1.5) at tt

### aux

    signoff sim signoff/iris_upmix.toml aux --corner tt -j 1 --out build/bench_times/aux.aux.0

exit 0

    row oip3_aux, met on the schematic: 9.162 dB (at least 4) at tt

### noise

    signoff sim signoff/iris_upmix.toml noise --corner tt -j 1 --out build/bench_times/noise.noise.0

exit 0

    row noise, met on the schematic: 30.57822 uV (at most 50) at tt

### startup

    signoff sim signoff/iris_upmix.toml startup --corner tt -j 1 --out build/bench_times/startup.startup.0

exit 0

    row startup, met on the schematic: 0.9999971 (at least 0.95, at most 1.05) at tt

### startup_logic

    signoff sim signoff/iris_upmix.toml startup_logic --corner tt -j 1 --out build/bench_times/startup_logic.startup_logic.0

exit 0

    row r4_cal_after_bias_ok, met on the schematic: 61.378 ns (at least 50) at tt
    row r4_vcc_at_cal_start, met on the schematic: 1.8 V (at least 1.7) at tt

### startup_slow

    signoff sim signoff/iris_upmix.toml startup_slow --corner tt -j 1 --out build/bench_times/startup_slow.startup_slow.0

exit 0

    row r4_vcc_slow_ramp, met on the schematic: 1.703146 V (at least 1.55) at tt

### bias_ok_slow

    signoff sim signoff/iris_upmix.toml bias_ok_slow --corner tt -j 1 --out build/bench_times/bias_ok_slow.bias_ok_slow.0

exit 0

    row r4_bias_ok_slow_ramp, met on the schematic: 1.684345 V (at least 1.55) at tt

### lo_buf

    signoff sim signoff/iris_upmix.toml lo_buf --corner tt -j 1 --out build/bench_times/lo_buf.lo_buf.0

exit 0

    row lo_swing, met on the schematic: 0.8555662 V (at least 0.5) at tt
    row lo_mute, met on the schematic: -65.59375 dB (at most -42) at tt

### detstep

    signoff sim signoff/iris_upmix.toml detstep --corner tt -j 1 --out build/bench_times/detstep.detstep.0

exit 0

    row r2_step_residue, met on the schematic: 0.03754829 LSB (at most 0.25) at tt

### mute

    signoff sim signoff/iris_upmix.toml mute --corner tt -j 1 --out build/bench_times/mute.mute.0

exit 0

    row s1_muted_leakage, met on the schematic: -79.57 dB (at most -42) at tt

### dac

    signoff sim signoff/iris_upmix.toml dac --corner tt -j 1 --out build/bench_times/dac.dac.0

exit 0

    row lsb_mv, met on the schematic: 0.2759502 mV (at least 0.2, at most 0.3) at tt
    row range_mv, met on the schematic: 17.385 mV (at least 16) at tt
    row dac_iv, met on the schematic: 0.04533224 LSB (at most 0.5) at tt

### cmp_offset (two samples)

    signoff sim signoff/iris_upmix.toml cmp_offset --corner tt -j 1 --out build/bench_times/cmp_offset.cmp_offset.2 --samples 2

exit 0

    row cmp_trip_mc, met on the schematic: -0.04199219 mV (at least -0.33, at most 0.33) at tt sample 2; 2 values from -0.041992 to -0.0068359

### core_offset (two samples)

    signoff sim signoff/iris_upmix.toml core_offset --corner tt -j 1 --out build/bench_times/core_offset.core_offset.2 --samples 2

exit 0

    row core_offset_mc, met on the schematic: 28.46 LSB (at most 50) at tt sample 2; 2 values from 8.224 to 28.46

### model (tt, with cg.sp)

    signoff sim signoff/iris_upmix.toml model --corner tt -j 1 --out build/bench_times/model.model.2 --samples 0

exit 0

    row oip3, met on the schematic: 9.26 dBm (at least 4) at tt
    row cal_leakage, met on the schematic: -49.48 dBc (at most -40) at tt
    row cal_cycles, met on the schematic: 96 cycles (at most 128) at tt
    row detector_rotation, met on the schematic: 0.53 deg (at most 25) at tt
    row model_cg, met on the schematic: 0.066 dB (at most 1) at tt
    row op1db, met on the schematic: -1.68 dBm (at least -4) at tt

### model (tt and two samples)

    signoff sim signoff/iris_upmix.toml model --corner tt -j 1 --out build/bench_times/model.model.2 --samples 2

exit 2


### top

    signoff sim signoff/iris_upmix.toml top --corner tt -j 1 --out build/bench_times/top.top.0

exit 0

    row leak_transistors, met on the schematic: -47.63 dBc (at most -40) at tt
    row ripple_spur, met on the schematic: -85.67 dBc (at most -45) at tt
    row power, met on the schematic: 49.23 mW (at most 70) at tt
    row function_tt, met on the schematic: 9.508 dB (at least 3) at tt
    row function, met on the schematic: 9.508 dB (at least 3) at tt
    row r7_lo_halves, met on the schematic: 0.2 dB (at most 0.5) at tt

### logic

    signoff sim signoff/iris_upmix.toml logic --corner tt -j 1 --out build/bench_times/logic.logic.0

exit 0

    row logic_bench, met: 0 (at most 0) at tt
    row logic_reset, met: 0 (at most 0) at tt

### flow

    signoff sim signoff/iris_upmix.toml flow --corner tt -j 1 --out build/bench_times/flow.flow.0

exit 0

    row flow_violations, met: 0 (at most 0) at tt
    row slack_slow, met: 0.221 ns (at least 0) at tt
    row slack_fast, met: 0.0757 ns (at least 0) at tt

