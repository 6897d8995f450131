# iris_upmix

A 24.125 GHz I/Q up-conversion mixer in IHP SG13G2 that nulls its own LO leakage at start-up. It is
the transmit mixer of a 24 GHz wireless-backhaul chip: I and Q Gilbert cells (npn13G2 quads on
sg13_lv NMOS transconductors) with complementary derivative superposition (a PMOS auxiliary device
on each transconductor's drain cancels its gm3 and pre-distorts the quad's, after C.-W. Byeon, "A 28
GHz Highly Linear Up-Conversion Mixer for 5G Cellular Communications", Technologies 12(3), 35, 2024,
Section 2 and Figure 4), LO buffers, 7-bit trim DACs on the emitter nodes, a leakage detector whose
LO comes through a delay-matched replica path, auto-zeroed comparators, and a successive-
approximation calibration in synthesisable SystemVerilog. HBT blocks run from 1.71-1.89 V (vcc),
MOS blocks and logic from 1.14-1.26 V (vdd, shared with baseband logic), -40 to 105 C. The I and Q
core is drawn (layout/core.py) and signed off extracted.

## Block diagram

```
 vcc 1.8 V (HBT)                                                       vdd 1.2 V (MOS, logic; rippled)
 lo_ip/in ─┬► lo_buf I ─C─► quad bases I ◄─ Vbe-replica base bias (e* = 0.5 V)
 lo_qp/qn ─┼► lo_buf Q ─C─► quad bases Q        ▲ en (mute)
           │                                    │
 if_ip/in ─┼► if_net I ─► gm + aux I ─► core: I and Q Gilbert cells ─► rf_p/rf_n ─► load: L-match, 100 Ω diff
 if_qp/qn ─┼► if_net Q ─► gm + aux Q ─►   ▲ emitter nodes e*   (drawn)     │
           │               trim_dac I/Q ──┘                                ▼
           │                                            detector: tap amp ─► passive mixers I/Q ─► RC
           └► lo_rep I/Q: lo_buf copy + tap copy + tank copy ─► mixer gates │
                                                                  comparator I/Q ◄──┘
 bias: constant-gm (PTAT/R) and Vbe/R (bandgap share, for lo_buf) references, the DAC's
       replica-transconductor reference, bias_ok
 iris_cal (SV) ◄── cmp, clk, rst_n, bias_ok ──► codes, mute, az, strobe, cal_done
```

![The drawn I and Q core](doc/core_layout.png)

## Results

Verdicts of the last clean-clone run (`bash .ci/run` with an empty HOME, commit 7fa7da3, 2026-12-22
07:00-07:21 UTC, the machine otherwise idle): **iris_core SIGNOFF PASS** (the drawn core: DRC clean,
LVS matched, `cg_extracted` met at the three corners, the planted layout fault caught) and
**iris_upmix SIGNOFF OPEN**, not signed off: 41 of its 43 rows met. `r7_lo_halves` misses at
slow_cold (0.88 dB, limit 0.5) and stands in `signoff/pending` after three recorded attempts;
`core_offset_mc` misses at one of its ten fixed-seed samples (60.99 LSB, limit 50) and stands in
`signoff/pending` with its 40-sample run (`runs/core_offset_40.txt`). The four planted faults of
iris_upmix were caught and 153 unit tests passed. The later commits change no circuit, bench or
configuration setting: this README, the datasheet generated from that run, the results-table tool
(which now reads a row held at set conditions) and the pending list's project rows.

Every figure below comes from that run, written by `tools/results_table.py` from its values. "core
extracted" means the drawn core's extracted netlist with the other blocks as schematics; "model"
means the complex-envelope model (models/iris_upmix.va) with its parameters from block runs at the
same corner or sample in the same command. Margins are to the limit at the worst corner (or
sample). Rows with fewer corners in the configuration (power, function_tt, oip3_aux, the mismatch
rows, and noise_hot_low at tt and slow_cold) are judged there alone; noise_hot_low holds the noise
row at 105 C with vcc 1.71 V and vdd 1.14 V on each of its corners' devices. The calibrated leakage
over the ten mismatch samples has 7.31 dB to spare at its worst (sample 5, -47.31 dBc). The stretch
row irr misses in 5 of 10 samples (gates nothing); the datasheet (doc/datasheet.md) holds these tables with the leakage of every sample and
the plots. The rows `startup_*` are the core's bias when the start-up search begins after a
100 ns power-up (the `startup_core` bench; their limits and the runs behind them: "Runs outside
CI" below).

Configuration iris_upmix (kind models: the locked rows, then the project's own rows):

| row | figure | limit | tt | slow_cold | fast_hot | worst margin | from |
|---|---|---|---|---|---|---|---|
| cg | `core_cg.cg_db` | >= 3 dB | 9.028 | 8.335 | 9.279 | 5.335 | core extracted, other blocks schematic |
| quad_vcb | `core_cg.vcb_max_v` | <= 1.6 V | 1.071 | 0.9257 | 1.202 | 0.3976 | core extracted, other blocks schematic |
| oip3 | `model.oip3_dbm` | >= 4 dBm | 9.26 | 7.06 | 12.95 | 3.06 | model (parameters from block runs: core extracted, other blocks schematic) |
| oip3_aux | `aux.oip3_gain_db` | >= 4 dB | 6.052 |  |  | 2.052 | core extracted, other blocks schematic |
| cal_leakage | `model.leak_dbc` | <= -40 dBc | -49.48 | -49.53 | -50.37 | 9.48 | model (parameters from block runs: core extracted, other blocks schematic) |
| cal_leakage_mc | `model.leak_dbc` | <= -40 dBc | -59.6..-47.31 (10 samples) |  |  | 7.31 | model (parameters from block runs: core extracted, other blocks schematic) |
| cal_cycles | `model.cal_cycles` | <= 128 cycles | 96 | 96 | 96 | 32 | model (parameters from block runs: core extracted, other blocks schematic) |
| cal_cycles_mc | `model.cal_cycles` | <= 128 cycles | 96..96 (10 samples) |  |  | 32 | model (parameters from block runs: core extracted, other blocks schematic) |
| detector_rotation | `model.rot_deg` | <= 25 deg | 2.18 | 8.92 | 3.25 | 16.08 | model (parameters from block runs: core extracted, other blocks schematic) |
| leak_transistors | `top.leak_dbc` | <= -40 dBc | -47.64 | -48.66 | -48.16 | 7.64 | core extracted, other blocks schematic |
| noise | `noise.vin_uv` | <= 50 uV | 26.38 | 23.36 | 29.19 | 20.81 | schematic |
| ripple_spur | `top.spur_dbc` | <= -45 dBc | -88.47 | -85.74 | -84.28 | 39.28 | core extracted, other blocks schematic |
| power | `top.power_mw` | <= 70 mW | 46.39 |  |  | 23.61 | core extracted, other blocks schematic |
| model_cg | `model.cg_err_db` | <= 1 dB | 0.122 | 0.194 | 0.087 | 0.806 | model (parameters from block runs: core extracted, other blocks schematic) |
| irr (stretch) | `model.irr_db` | >= 30 dB | 17.59..49.12 (10 samples) |  |  | -12.41 | model (parameters from block runs: core extracted, other blocks schematic) |
| op1db (stretch) | `model.op1db_dbm` | >= -4 dBm | -1.68 | -3.51 | 0.54 | 0.49 | model (parameters from block runs: core extracted, other blocks schematic) |
| function_tt | `top.cg_db` | >= 3 dB | 9.472 |  |  | 6.472 | core extracted, other blocks schematic |
| function | `top.cg_db` | >= 3 dB | 9.472 | 8.797 | 9.732 | 5.797 | core extracted, other blocks schematic |
| startup | `startup.iref_ratio` | >= 0.95 and <= 1.05 | 1 | 1 | 1 | 0.05 | schematic |
| logic_bench | `logic.failures` | <= 0 | 0 |  |  | 0 | configured |
| logic_reset | `logic.reset_unknowns` | <= 0 | 0 |  |  | 0 | configured |
| flow_violations | `flow.violations` | <= 0 | 0 |  |  | 0 | configured |
| slack_slow | `flow.slack_slow_ns` | >= 0 ns | 0.221 |  |  | 0.221 | configured |
| slack_fast | `flow.slack_fast_ns` | >= 0 ns | 0.0757 |  |  | 0.0757 | configured |
| noise_hot_low | `noise.vin_uv` | <= 50 uV at temp 105, vdd 1.14, vcc 1.71 | 35.3 | 43.05 |  | 6.953 | schematic |
| r4_cal_after_bias_ok | `startup_logic.cal_start_after_ok_ns` | >= 50 ns | 63.59 | 62.36 | 61.22 | 11.22 | schematic |
| r4_vcc_at_cal_start | `startup_logic.vcc_at_cal_start_v` | >= 1.7 V | 1.8 | 1.71 | 1.89 | 0.01 | schematic |
| r4_vcc_slow_ramp | `startup_slow.vcc_at_cal_start_slow_v` | >= 1.55 V | 1.796 | 1.71 | 1.72 | 0.16 | schematic |
| r4_bias_ok_slow_ramp | `bias_ok_slow.vcc_at_bias_ok_slow_v` | >= 1.55 V | 1.776 | 1.71 | 1.7 | 0.1502 | schematic |
| r7_lo_halves | `top.lo_halves_db` | <= 0.5 dB | 0.15 | 0.88 | 0.16 | -0.38 | core extracted, other blocks schematic |
| cmp_trip_mc | `cmp_offset.trip_mv` | >= -0.33 and <= 0.33 mV | -0.06152..0.02051 (10 samples) |  |  | 0.2685 | schematic |
| lo_swing | `lo_buf.lo_vpp_diff` | >= 0.5 V | 0.8556 | 0.8639 | 0.8173 | 0.3173 | schematic |
| lo_mute | `lo_buf.lo_mute_db` | <= -42 dB | -65.59 | -62.98 | -73.63 | 20.98 | schematic |
| r3_e_star | `core_cg.e_star_v` | >= 0.45 and <= 0.55 V | 0.4897 | 0.4716 | 0.5095 | 0.0216 | core extracted, other blocks schematic |
| r3_dac_headroom | `core_cg.dac_headroom_v` | >= 0.45 V | 0.7082 | 0.6664 | 0.7505 | 0.2164 | core extracted, other blocks schematic |
| mos_voltages | `core_cg.mos_v_max_v` | <= 1.5 V | 1.447 | 1.394 | 1.491 | 0.0087 | core extracted, other blocks schematic |
| s1_muted_leakage | `mute.mute_conv_db` | <= -42 dB | -79.61 | -68.83 | -67.8 | 25.8 | core extracted, other blocks schematic |
| core_offset_mc | `core_offset.offset_lsb` | <= 50 LSB | 9.82..60.99 (10 samples) |  |  | -10.99 | core extracted, other blocks schematic |
| r2_step_residue | `detstep.step_residue_lsb` | <= 0.25 LSB | 0.03604 | 0.07224 | 0.01136 | 0.1778 | schematic |
| lsb_mv | `dac.lsb_mv` | >= 0.2 and <= 0.3 mV | 0.276 | 0.2757 | 0.2647 | 0.02405 | core extracted, other blocks schematic |
| range_mv | `dac.range_mv` | >= 16 mV | 17.39 | 17.37 | 16.68 | 0.6781 | core extracted, other blocks schematic |
| dac_iv | `dac.dac_iv_err_lsb` | <= 0.5 LSB | 0.04532 | 0.05428 | 0.0616 | 0.4384 | core extracted, other blocks schematic |
| startup_aux_gates | `startup_core.aux_gate_err_mv` | <= 11 mV | 2.743 | 1.317 | 3.102 | 7.898 | core extracted, other blocks schematic |
| startup_gm_gates | `startup_core.gm_gate_err_mv` | <= 0.8 mV | 0.253 | 0.154 | 0.215 | 0.547 | core extracted, other blocks schematic |
| startup_e_star | `startup_core.e_star_err_mv` | <= 28 mV | 0.203 | 0.121 | 0.173 | 27.8 | core extracted, other blocks schematic |

Configuration iris_core (kind analog: the core drawn and extracted):

| row | figure | limit | tt | slow_cold | fast_hot | worst margin | from |
|---|---|---|---|---|---|---|---|
| cg_extracted | `core_cg.cg_db` | >= 3 dB | 9.028 | 8.335 | 9.279 | 5.335 | extracted |

### Release check

`signoff run --release` was run on both configurations in the clean clone of cc48d84 (2026-12-21
08:13-09:02 UTC): **iris_core SIGNOFF PASS**; **iris_upmix SIGNOFF FAIL**, no release, on
`r7_lo_halves` alone (an open row may not stand at a release). It was not run again on d7cf94f,
80f5340 or 7fa7da3: the same row misses there, and on 7fa7da3 `core_offset_mc` too. The crossings,
CPU-time and other parts listed in `signoff/pending` stand open too.

### CPU time (design review R9 and T1)

The clean-clone run of 7fa7da3 took 1242.6 s (20.7 minutes) wall and 7457 CPU-seconds (124
CPU-minutes), `.ci/run`'s own line, against an aim of 30 minutes and 120 CPU-minutes: the wall time
met, the CPU time 4 minutes over. Against 80f5340's 874.6 s and 96 CPU-minutes on the same machine,
the additions are the noise bench with the LO path in its circuits a and b (five runs of about 3.5-4.5
CPU-minutes, against three of 1.5) and the aux bench with its chains loaded as the top loads the core
(18 CPU-minutes at tt, against 5-10). On the earlier machine d7cf94f's clean-clone run took 2097 s
and 230 CPU-minutes, 2.4 times 80f5340's here; at that ratio this tree would take about 300
CPU-minutes there, some 150 minutes on 2 cores against CI's 120, so `r9_ci_time` stays in
`signoff/pending`. Each bench's CPU at tt on the
earlier machine: `runs/bench_times.md` (`make bench-times`).

### Runs outside CI (runs/, each with its command)

- The detector's noise with lo_rep driving it (`noise`, rows `noise` and `noise_hot_low`): on the
  circuit before lo_rep's PTAT bias (`runs/noise_lo_path_before.txt`: 59.7 / 78.8 / 47.2 uV at tt /
  ss / ff transistors at 105 C with vcc 1.71 V and vdd 1.14 V, lo_rep's output 0.27 / 0.19 / 0.36 Vpp)
  and on this circuit at those three and the locked corners (`runs/noise_lo_path_after.txt`: 35.2 /
  42.9 / 30.3 uV there, 26.4 / 23.4 / 29.1 uV at the corners; schematic).
- The aux devices' OIP3 gain with each chain loaded as the top loads the core (`aux`): 0.66 dB with
  the detector's tap biased (`runs/aux_loaded_before.txt`), 6.05 dB with it unbiased as in operation
  (`runs/aux_loaded_after.txt`), and the scratch variants that separate the detector's share from the
  DACs' (`runs/aux_loaded_variants.txt`: the DACs take 2.3 dB, not mended; design notes); tt,
  extracted core.
- The core's code-zero offset over 40 fixed-seed samples at tt (`runs/core_offset_40.txt`): sigma
  18.9 / 14.5 LSB on I / Q, the larger axis at most 61.0 LSB, against 15.5 / 15.6 and 40.6 LSB on the
  tree before lo_rep's bias changed (the same core, other draws); `core_offset_mc` stands in
  `signoff/pending`.
- The core's bias after a power-up (`startup_core`, the rows `startup_*`): on the circuit before its
  mend (`runs/startup_core_before.txt`: the aux gates 366-428 mV, the gm gates 5.7-5.9 mV and e*
  529-976 mV off their settled values when the search starts, all three rows missed at every
  corner), and with rail ramps of 1, 2, 5 and 20 us at the three corners (`runs/startup_core_ramps.txt`:
  met up to 2 us; 5 us misses at fast_hot and 20 us everywhere, where the search starts while vcc
  still rises: hence the condition on rst_n in "Using it"). The rows' limits come from the code move
  per mV of each error over the ten fixed-seed samples at tt (`make startup-sens`,
  `runs/startup_sens.txt`: 0.0283, 0.412 and 0.0114 LSB/mV for the aux gates, the gm gates and e*;
  `runs/startup_sens_before.txt` on the circuit before the mend), and the gate networks' time
  constants from `runs/if_net_ac.txt`. At the six crossings (`runs/crossings_startup.md`) the three
  rows hold (at worst 4.7 mV, 0.44 mV and 0.47 mV at ff MOS with wcs passives); core_cg there misses
  only what `signoff/pending` lists (e* and the aux |Vds|).
- Crossings of the ranges (`runs/crossings.md`: `make crossings`' runner without the model bench, on
  8859621, whose circuits and benches are d7cf94f's): each block's shortest bench at six crossings. Misses, each
  listed in `signoff/pending`: e* at three crossings (0.382-0.557 V) and the aux PMOS's |Vds| at two
  (1.506-1.515 V); an e* servo (two designs) and a cascode under each aux device were tried and not
  kept (the cascode met |Vds| everywhere but took the aux bench's OIP3 gain from 9.26 to 4.40 dB;
  `runs/core_crossings.md`, design notes). Everything else held, with thin margins at ss hot low
  supplies (lo_swing 2.5%, range_mv 0.5%, noise 3%) and lsb_mv at ff MOS with wcs passives (0.4%).
  The first run of the crossings (bd1f755) also missed the mute (lo_mute -32.2 dB), the LSB (0.307
  mV) and the noise (57.3 uV): mended by lo_buf's NMOS tail switch with a kit buf_4 into inv_16 as
  the top's mute driver (`runs/lo_buf_mute_driver.txt`), the DAC's cascoded reference mirror and
  PMOS bleeds on the preamp's first stage (`runs/dac_noise_crossings.md`).
- The model bench at the same six crossings (`make crossings-model`, `runs/crossings_model.md`, no
  mismatch, an earlier tree, before the mends above): the calibrated leakage -47.7 to -51.4 dBc and the detector's rotation 0.7-16.4 degrees
  hold everywhere; OIP3 (model) misses at ss hot with low supplies (3.7 dBm), listed in
  `signoff/pending` (`crossing_oip3`). The transistors' own two-tone there (the aux bench at that
  crossing, signoff sim) reads 5.97 dBm with the aux devices, 3.89 without: the model's static k3 is
  pessimistic by 2.3 dB there (by 12.3 dB at tt).
- Mismatch at slow_cold and fast_hot (`make mismatch-corners`, 10 fixed seeds each): the core's
  offset at most 40.5 LSB (row limit 50), the comparator's trip point -0.067..+0.130 mV.
- The detector over mismatch (6 fixed seeds at tt, `runs/det_mismatch.txt`, det_axis at reltol
  1e-4): axis rotation -1.1 to +3.3 degrees, and 2 seeds at fast_hot -5.8 to +6.7 degrees. In CI
  the model bench fits each sample's axes from its leak block run (rot_deg in the table).
- Design review R3 (`make r3-codes`): the whole circuit at fast_hot with codes +60 / -60 loaded
  converts at 9.95 dB with e* 0.514 V, DAC headroom 0.746 V and the ripple spur at -57.7 dBc.
- Design review R5 (`make r5-unmute`): at slow_cold the LO at rf+- is back within 1% of its settled
  value 0.415 ns after the unmute (lo_buf's tail switch, the top's buf_4 / inv_16 driver); the muted
  LO path converts -68.85 dB of the unmuted.
- Code-zero LO leakage of the whole circuit before the model's codes were loaded (no mismatch;
  `top` at code zero, signoff sim of an earlier tree): -57.9 dBc (tt), -57.1 (slow_cold), -58.7
  (fast_hot).

## Using it

- Start-up: release `rst_n` with the LO on and the IF **off** (or at zero): counted from the later
  of reset release and `bias_ok`, the logic waits 16 cycles of the 250 MHz clock, mutes the core for
  auto-zero, searches both codes, and raises `cal_done` with the final codes at cycle 96 (the
  datasheet, section 4). A live IF during the search would steer it. `bias_ok` rises once the
  reference is up and vcc is above its sense (1.58-1.62 V), after a delay (0.31-1.15 us over the
  corners) that also lets the IF networks' gate bias settle after a power-up, so that the search runs
  on the core's settled bias (rows `startup_aux_gates`, `startup_gm_gates`, `startup_e_star`). That
  holds for rails that reach their range within 2 us (`runs/startup_core_ramps.txt`: ramps of 0.1, 1
  and 2 us met at the three corners, 5 us missed at fast_hot, 20 us everywhere); with slower rails,
  hold `rst_n` low until both rails have been in range for 1.2 us (eight time constants of the gate
  networks at slow_cold; derived, not simulated).
- After `cal_done` the codes are kept through a loss of `bias_ok`; only a reset recalibrates. The
  codes are not tracked: the leakage holds -40 dBc at the temperature and supplies where the
  calibration ran; after a change of temperature, a reset must recalibrate.
- Test mode: `load_en` high applies `load_i`/`load_q` as the trim codes and unmutes the core.
- The detector runs only while the calibration does: from `cal_done` on, and in test mode, its tap
  amplifier is unbiased, so it adds no third-order products at rf_p/rf_n.
- Codes are two's complement, -64..+63; one step is 0.26-0.28 mV IF-referred (row `lsb_mv`), so the
  range reaches at least 16 mV on either side at every corner (row `range_mv`).

## What you need

- `signoff`, the sign-off command of this workplace, which the project needs and does not contain:
  it runs every bench at the corners and holds each figure to the specification. Its last line is
  the verdict, and **only `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means that everything that
  failed stands on the pending list (`signoff/pending`); `SIGNOFF FAIL` or `SIGNOFF ERROR` means
  something failed that is not listed, or the configuration cannot be read.
- ngspice 45 (with XSPICE d_cosim and its Icarus bridge), OpenVAF (the model), Icarus Verilog 13, OpenROAD-flow-scripts
  in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE` (the
  kit's PCells for the layout), Magic and netgen (signoff's extraction and LVS), Python 3 with numpy,
  pytest, gdstk and matplotlib (installed by `.ci/run` and by `make` from `requirements.txt`).

## Two commands

    make top        # the main job: the whole circuit on transistors at the typical corner, printing its figures
    bash .ci/run    # installs what the project uses, then `make test`: unit tests, the logic's build, the
                    # core's layout and extraction, and `signoff run` on every configuration in signoff/

Longer runs are make targets whose results are committed under `runs/`, failures too:
`make crossings`, `make crossings-model`, `make mismatch-corners`, `make r3-codes`, `make r5-unmute`,
`make bench-times`, `make startup-sens` (see `runs/README.md`).

## The tree

| path | what |
|---|---|
| `cells/` | one leaf block a file (hand-written SPICE): `bias`, `lo_buf`, `lo_rep`, `if_net`, `core`, `trim_dac`, `detector`, `comparator`; the top level `iris_upmix.spice` |
| `layout/` | the core's layout script (gdstk with the kit's npn13G2 cell and PCells), its picture, and the finger merge of the extracted netlist |
| `rtl/iris_cal.sv` | the calibration logic; `rtl/tb_iris_cal.sv` its self-checking Icarus bench and reset test |
| `benches/` | plain ngspice decks, one a bench, and their post scripts; `benches/lib/sources.sp` the bench sources and the RF load; the command benches `model.py` (block runs in `benches/model/` into the model's parameters), `top_cal.py` (the whole circuit with the model's codes) and `startup_core.py` (the core's bias after a power-up, through the calibration's search) |
| `models/iris_upmix.va` | the complex-envelope Verilog-A model (OpenVAF), run with the logic in d_cosim by `benches/model_cal.sp` and `model_lin.sp` |
| `models/ind.lib` | the inductor model (an estimate: the kit has none) |
| `flow/` | the logic through the kit's stock OpenROAD flow (`make flow`) |
| `iris/` | measurement code: ngspice raw files, tones demodulated by exactly f_LO, least-squares fits, leakage vectors, MOS terminal voltages, the search's window after a power-up (`startup.py`); the model's parameters (`model_params.py`, `params.py`) and runner (`model.py`) |
| `tools/` | gm/ID tables (`gmid.py`), the crossings runner (`crossings.py`), each bench's CPU at tt (`bench_times.py`), the results table (`results_table.py`), the datasheet's generated sections and plots (`datasheet.py`), the codes per mV of core-bias error (`startup_sens.py`) |
| `signoff/` | the two configurations, the project's copies of the locked limits, and the pending list |
| `runs/` | results of the runs outside CI, with the commands that made them |
| `tests/` | unit tests (`tests/cases/`: inputs the project writes; `tests/faults/`: planted faults) |
| `doc/` | the datasheet (`datasheet.md`, with `datasheet_blocks.md` for the blocks and `plots/`), the description of the benches (`benches.md`), design review table (`design_review.rst`), design notes (`design_notes.md`), the core's layout picture |
