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
 bias: constant-gm (PTAT/R) and Vbe/R (bandgap share, for lo_buf and lo_rep) references, the DAC's
       replica-transconductor reference, bias_ok
 iris_cal (SV) ◄── cmp, clk, rst_n, bias_ok ──► codes, mute, az, strobe, cal_done
```

![The drawn I and Q core](doc/core_layout.png)

## Results

Verdicts: **iris_core SIGNOFF PASS** (the drawn core: DRC clean, LVS matched, `cg_extracted` met at
the three corners, the planted layout fault caught) and **iris_upmix not signed off**. Nothing in
iris_upmix is signed off: the model rows have no bench yet, and the rows and parts below stand in
`signoff/pending`.

Where each figure comes from:
- the clean-clone run `bash .ci/run` of commit a5ef9a4 on 2026-12-21 (02:08-03:05 UTC), for every
  row except those of `top` and `aux`; the circuits have not changed since (comments only). That run ended **SIGNOFF FAIL** for iris_upmix: `top` (three
  corners) and `aux` ran past their allowances (40 and 24 minutes) on a machine that carried other
  runs besides CI (about 11 processes on 8 cores), so they gave no figures;
- `signoff sim signoff/iris_upmix.toml top --corner tt,slow_cold,fast_hot` and
  `signoff sim signoff/iris_upmix.toml aux --corner tt` on that commit afterwards (29 and 14
  CPU-minutes a run, about 8 processes on 8 cores), for the rows of `top` and `aux`;
- `noise` in the CI run had its transient at reltol 1e-4; the tree now runs it at 1e-3 (fast_hot
  44.20 against 43.57 uV, `signoff sim`), and `startup_slow`'s clock pauses between reset and 5 us
  (1.703 V at tt against 1.704, `signoff sim`). Both changes came after the CI run.

"core extracted" means the drawn core's extracted netlist with the other blocks as schematics; the
model rows have no bench yet. The table was written by `tools/results_table.py` from those runs'
values; margins are to the limit at the worst corner (or sample). Rows with fewer corners in the
configuration (power, function_tt, oip3_aux) are judged there alone; the other corners' figures of
`top` are printed for reference.

Configuration iris_upmix (kind models: the locked rows, then the project's own rows):

| row | figure | limit | tt | slow_cold | fast_hot | worst margin | from |
|---|---|---|---|---|---|---|---|
| cg | `core_cg.cg_db` | >= 3 dB | 9.093 | 8.321 | 9.501 | 5.321 | core extracted, other blocks schematic |
| quad_vcb | `core_cg.vcb_max_v` | <= 1.6 V | 1.07 | 0.9227 | 1.21 | 0.3899 | core extracted, other blocks schematic |
| oip3 | `model.oip3_dbm` | >= 4 dBm | no value |  |  |  |  |
| oip3_aux | `aux.oip3_gain_db` | >= 4 dB | 9.26 |  |  | 5.26 | core extracted, other blocks schematic |
| cal_leakage | `model.leak_dbc` | <= -40 dBc | no value |  |  |  |  |
| cal_leakage_mc | `model.leak_dbc` | <= -40 dBc | no value |  |  |  |  |
| cal_cycles | `model.cal_cycles` | <= 128 cycles | no value |  |  |  |  |
| cal_cycles_mc | `model.cal_cycles` | <= 128 cycles | no value |  |  |  |  |
| detector_rotation | `model.rot_deg` | <= 25 deg | no value |  |  |  |  |
| leak_transistors | `top.leak_dbc` | <= -40 dBc | no value |  |  |  |  |
| noise | `noise.vin_uv` | <= 50 uV | 29.42 | 28.48 | 43.57 | 6.433 | schematic |
| ripple_spur | `top.spur_dbc` | <= -45 dBc | -86.31 | -86.85 | -85.4 | 40.4 | core extracted, other blocks schematic |
| power | `top.power_mw` | <= 70 mW | 49.28 | 40.75 | 59.97 | 10.03 | core extracted, other blocks schematic |
| model_cg | `model.cg_err_db` | <= 1 dB | no value |  |  |  |  |
| irr (stretch) | `model.irr_db` | >= 30 dB | no value |  |  |  |  |
| op1db (stretch) | `model.op1db_dbm` | >= -4 dBm | no value |  |  |  |  |
| function_tt | `top.cg_db` | >= 3 dB | 9.549 | 8.801 | 9.952 | 5.801 | core extracted, other blocks schematic |
| function | `top.cg_db` | >= 3 dB | 9.549 | 8.801 | 9.952 | 5.801 | core extracted, other blocks schematic |
| startup | `startup.iref_ratio` | >= 0.95 and <= 1.05 | 1 | 1 | 1 | 0.05 | schematic |
| logic_bench | `logic.failures` | <= 0 | 0 |  |  | 0 | configured |
| logic_reset | `logic.reset_unknowns` | <= 0 | 0 |  |  | 0 | configured |
| flow_violations | `flow.violations` | <= 0 | 0 |  |  | 0 | configured |
| slack_slow | `flow.slack_slow_ns` | >= 0 ns | 0.221 |  |  | 0.221 | configured |
| slack_fast | `flow.slack_fast_ns` | >= 0 ns | 0.0757 |  |  | 0.0757 | configured |
| r4_cal_after_bias_ok | `startup_logic.cal_start_after_ok_ns` | >= 50 ns | 61.29 | 62.14 | 62.61 | 11.29 | schematic |
| r4_vcc_at_cal_start | `startup_logic.vcc_at_cal_start_v` | >= 1.7 V | 1.8 | 1.71 | 1.89 | 0.01 | schematic |
| r4_vcc_slow_ramp | `startup_slow.vcc_at_cal_start_slow_v` | >= 1.55 V | 1.704 | 1.71 | 1.673 | 0.123 | schematic |
| r4_bias_ok_slow_ramp | `bias_ok_slow.vcc_at_bias_ok_slow_v` | >= 1.55 V | 1.684 | 1.71 | 1.653 | 0.1034 | schematic |
| r7_lo_halves | `top.lo_halves_db` | <= 0.5 dB | 4.81 | 5.25 | 1.76 | -4.75 | core extracted, other blocks schematic |
| cmp_trip_mc | `cmp_offset.trip_mv` | >= -0.33 and <= 0.33 mV | -0.02246..0.06348 (10 samples) |  |  | 0.2665 | schematic |
| lo_swing | `lo_buf.lo_vpp_diff` | >= 0.5 V | 0.8458 | 0.8505 | 0.8225 | 0.3225 | schematic |
| lo_mute | `lo_buf.lo_mute_db` | <= -42 dB | -65.92 | -64.7 | -54.5 | 12.5 | schematic |
| r3_e_star | `core_cg.e_star_v` | >= 0.45 and <= 0.55 V | 0.4878 | 0.469 | 0.5093 | 0.019 | core extracted, other blocks schematic |
| r3_dac_headroom | `core_cg.dac_headroom_v` | >= 0.45 V | 0.7105 | 0.6695 | 0.7507 | 0.2195 | core extracted, other blocks schematic |
| mos_voltages | `core_cg.mos_v_max_v` | <= 1.5 V | 1.449 | 1.396 | 1.494 | 0.0062 | core extracted, other blocks schematic |
| s1_muted_leakage | `mute.mute_conv_db` | <= -42 dB | -65.29 | -69.11 | -53.29 | 11.29 | core extracted, other blocks schematic |
| core_offset_mc | `core_offset.offset_lsb` | <= 50 LSB | 1.929..38.76 (10 samples) |  |  | 11.24 | core extracted, other blocks schematic |
| r2_step_residue | `detstep.step_residue_lsb` | <= 0.25 LSB | 0.004664 | 0.06005 | 0.003211 | 0.1899 | schematic |
| lsb_mv | `dac.lsb_mv` | >= 0.2 and <= 0.3 mV | 0.2808 | 0.2774 | 0.2704 | 0.01921 | core extracted, other blocks schematic |
| range_mv | `dac.range_mv` | >= 16 mV | 17.69 | 17.48 | 17.04 | 1.038 | core extracted, other blocks schematic |
| dac_iv | `dac.dac_iv_err_lsb` | <= 0.5 LSB | 0.0433 | 0.05841 | 0.05566 | 0.4416 | core extracted, other blocks schematic |

Configuration iris_core (kind analog: the core drawn and extracted):

| row | figure | limit | tt | slow_cold | fast_hot | worst margin | from |
|---|---|---|---|---|---|---|---|
| cg_extracted | `core_cg.cg_db` | >= 3 dB | 9.093 | 8.321 | 9.501 | 5.321 | extracted |

### CPU time (design review R9 and T1, not met)

The clean-clone run above took 57 minutes wall and 253 CPU-minutes (`.ci/run`'s own line), with
about three more processes of other work on the machine and with `top` and `aux` stopped at their
time-outs. Wall time of each bench's runs in it (one thread each, about 11 processes on 8 cores):
`startup_slow` 3 x 20 min (its clock now pauses: 4.7 CPU-min at tt), `noise` 3 x 13 min (its
transient now at reltol 1e-3: 3.8 CPU-min at fast_hot), `core_cg` 3 x 9 min (iris_upmix) and
3 x 6 min (iris_core), `startup_logic` 3 x 7 min, `mute` 3 x 6 min, `detstep` 3 x 5 min,
`core_offset` 10 x 1.6 min, `cmp_offset` 10 x 1 min, `startup` 3 x 2 min, `lo_buf` 3 x 1.7 min,
`dac` 3 x 1 min, `bias_ok_slow` 3 x 0.7 min. Apart: `top` 29 CPU-minutes a corner and `aux` 14
(signoff sim, about 8 processes on 8 cores). `top` sets the time: under the logic in d_cosim ngspice
steps it at 0.57 ps where the same circuit with the logic's outputs tied steps at 1 ps (design
notes). The aim (30 minutes, 120 CPU-minutes, every run within half its allowance) is not met.

### Runs outside CI (runs/, each with its command)

- Crossings of the ranges (`make crossings`, `runs/crossings.md`): each block's shortest bench at
  six crossings. Every row held at tt with vcc 1.71 / vdd 1.26. Misses, each listed in
  `signoff/pending` with its cause: the mute at ss hot and ss MOS with bcs passives (lo_mute -32.2
  and -40.2 dB), e* at three crossings (0.380-0.557 V), the aux PMOS's |Vds| at high vcc (1.506-1.516
  V), the LSB at ff MOS with wcs passives (0.307 mV), and noise there (57.3 uV).
- Mismatch at slow_cold and fast_hot (`make mismatch-corners`, 10 fixed seeds each): the core's
  offset at most 40.5 LSB (row limit 50), the comparator's trip point -0.067..+0.130 mV.
- The detector over mismatch (6 fixed seeds at tt, `runs/det_mismatch.txt`): axis rotation -1.1 to
  +3.3 degrees, and 2 seeds at fast_hot -5.8 to +6.7 degrees; 10 seeds at tt and slow_cold are still to run (pending `det_mismatch`).
- Design review R3 (`make r3-codes`): the whole circuit at fast_hot with codes +60 / -60 loaded
  converts at 9.95 dB with e* 0.514 V, DAC headroom 0.746 V and the ripple spur at -57.7 dBc.
- Design review R5 (`make r5-unmute`): at slow_cold the LO at rf+- is back within 1% of its settled
  value 0.54 ns after the unmute; the muted LO path converts -69.1 dB of the unmuted.
- Code-zero LO leakage of the whole circuit (no mismatch, not a calibrated figure; `top`, signoff
  sim): -57.9 dBc (tt), -57.1 (slow_cold), -58.7 (fast_hot).

## Using it

- Start-up: release `rst_n` with the LO on and the IF **off** (or at zero): counted from the later
  of reset release and `bias_ok` (vcc in range, reference up, settled), the logic waits 16 cycles of
  the 250 MHz clock, mutes the core for auto-zero, searches both codes, and raises `cal_done` with
  the final codes at cycle 96 (the datasheet, section 4). A live IF during the search would steer it.
- After `cal_done` the codes are kept through a loss of `bias_ok`; only a reset recalibrates.
- Test mode: `load_en` high applies `load_i`/`load_q` as the trim codes and unmutes the core.
- Codes are two's complement, -64..+63; one step is 0.27-0.28 mV IF-referred (row `lsb_mv`), so the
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
`make crossings`, `make mismatch-corners`, `make r3-codes`, `make r5-unmute` (see `runs/README.md`).

## The tree

| path | what |
|---|---|
| `cells/` | one leaf block a file (hand-written SPICE): `bias`, `lo_buf`, `lo_rep`, `if_net`, `core`, `trim_dac`, `detector`, `comparator`; the top level `iris_upmix.spice` |
| `layout/` | the core's layout script (gdstk with the kit's npn13G2 cell and PCells), its picture, and the finger merge of the extracted netlist |
| `rtl/iris_cal.sv` | the calibration logic; `rtl/tb_iris_cal.sv` its self-checking Icarus bench and reset test |
| `benches/` | plain ngspice decks, one a bench, and their post scripts; `benches/lib/sources.sp` the bench sources and the RF load; the command benches `model.py` (block runs in `benches/model/` into the model's parameters) and `top_cal.py` (the whole circuit with the model's codes) |
| `models/iris_upmix.va` | the complex-envelope Verilog-A model (OpenVAF), run with the logic in d_cosim by `benches/model_cal.sp` and `model_lin.sp` |
| `models/ind.lib` | the inductor model (an estimate: the kit has none) |
| `flow/` | the logic through the kit's stock OpenROAD flow (`make flow`) |
| `iris/` | measurement code: ngspice raw files, tones demodulated by exactly f_LO, least-squares fits, leakage vectors, MOS terminal voltages; the model's parameters (`model_params.py`, `params.py`) and runner (`model.py`) |
| `tools/` | gm/ID tables (`gmid.py`), the crossings runner (`crossings.py`), the results table (`results_table.py`), the datasheet's generated sections and plots (`datasheet.py`) |
| `signoff/` | the two configurations, the project's copies of the locked limits, and the pending list |
| `runs/` | results of the runs outside CI, with the commands that made them |
| `tests/` | unit tests (`tests/cases/`: inputs the project writes; `tests/faults/`: planted faults) |
| `doc/` | the datasheet (`datasheet.md`, with `datasheet_blocks.md` for the blocks and `plots/`), the description of the benches (`benches.md`), design review table (`design_review.rst`), design notes (`design_notes.md`), the core's layout picture |
