# iris_upmix

A 24.125 GHz I/Q up-conversion mixer in IHP SG13G2 that nulls its own LO leakage at start-up. It is
the transmit mixer of a 24 GHz wireless-backhaul chip: I and Q Gilbert cells (npn13G2 quads on
sg13_lv NMOS transconductors) with complementary derivative superposition (a PMOS auxiliary device
on each transconductor's drain cancels its gm3 and pre-distorts the quad's, after C.-W. Byeon, "A 28
GHz Highly Linear Up-Conversion Mixer for 5G Cellular Communications", Technologies 12(3), 35, 2024,
Section 2 and Figure 4), LO buffers, 7-bit trim DACs on the emitter nodes, a leakage detector whose
LO comes through a delay-matched replica path, auto-zeroed comparators, and a successive-
approximation calibration in synthesisable SystemVerilog. HBT blocks run from 1.71-1.89 V (vcc),
MOS blocks and logic from 1.14-1.26 V (vdd, shared with baseband logic), -40 to 105 C.

## Block diagram

```
 vcc 1.8 V (HBT)                                                       vdd 1.2 V (MOS, logic; rippled)
 lo_ip/in ─┬► lo_buf I ─C─► quad bases I ◄─ Vbe-replica base bias (e* = 0.5 V)
 lo_qp/qn ─┼► lo_buf Q ─C─► quad bases Q        ▲ en (mute)
           │                                    │
 if_ip/in ─┼► if_net I ─► gm + aux I ─► core: I and Q Gilbert cells ─► rf_p/rf_n ─► load: L-match, 100 Ω diff
 if_qp/qn ─┼► if_net Q ─► gm + aux Q ─►   ▲ emitter nodes e*               │
           │               trim_dac I/Q ──┘                                ▼
           │                                            detector: tap amp ─► passive mixers I/Q ─► RC
           └► lo_rep I/Q: lo_buf copy + tap copy + tank copy ─► mixer gates │
                                                                  comparator I/Q ◄──┘
 bias ─► reference currents, bias_ok          iris_cal (SV) ◄── cmp, clk, rst_n, bias_ok ──► codes, mute, az, strobe
```

## Results

All figures are from the schematic (no block is drawn yet), from the `signoff run` of this tree on
2026-12-20 (a clean clone, as CI runs it), unless the row says otherwise. The model rows have no
bench yet. The verdict of that run is **SIGNOFF OPEN**: every row that fails stands in
`signoff/pending` with its reason. Nothing here is signed off.

| row | limit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| conversion gain, IF -30 dBm (`core_cg.cg_db`) | >= 3 dB | 9.33 | 7.68 | 10.63 | schematic (the core is not drawn yet) |
| quad peak Vcb, IF -10 dBm (`core_cg.vcb_max_v`) | <= 1.6 V | 1.10 | 0.85 | 1.36 | schematic |
| OIP3, model (`model.oip3_dbm`) | >= +4 dBm | not built | | | model not built |
| OIP3 with aux minus without (`aux.oip3_gain_db`) | >= 4 dB, tt | **1.37 (unmet)** | | | schematic; OIP3 11.81 / 10.44 dBm, IM3 slope 1.4: not yet small-signal |
| LO leakage after calibration, model (`model.leak_dbc`) | <= -40 dBc | not built | | | |
| calibration cycles (`model.cal_cycles`) | <= 128 | not built (the logic alone: 96) | | | Icarus bench of the RTL |
| detector rotation (`model.rot_deg`) | <= 25 deg | not built (0.3) | (5.3) | (6.0) | in brackets: `benches/det_axis.sp`, schematic, run outside CI |
| LO leakage, whole circuit with the model's codes (`top.leak_dbc`) | <= -40 dBc | not built | | | |
| detector + comparator noise (`noise.vin_uv`) | <= 50 uV | 29.4 | 28.5 | 43.6 | schematic, an estimate from .noise |
| ripple spur at LO +- 250 MHz (`top.spur_dbc`) | <= -45 dBc | -89.2 | -84.1 | -74.8 | whole circuit on transistors, schematic |
| power, both rails (`top.power_mw`) | <= 70 mW, tt | 48.2 | (33.0) | (70.3) | whole circuit; in brackets: not a row |
| whole circuit up-converts, IF -20 dBm (`top.cg_db`) | >= 3 dB | 9.96 | 8.36 | 11.25 | whole circuit on transistors, with the logic in d_cosim |
| model's gain against the transistors (`model.cg_err_db`) | <= 1 dB | not built | | | |
| bias start-up in every rail order (`startup.iref_ratio`) | 0.95-1.05 | 1.000 | 1.000 | 1.000 | schematic |
| logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | | | Icarus; worst residue 2.36 LSB over +-15 deg with noise |
| flow violations; slack slow / fast (5% derate) | 0; >= 0 ns | 0; +0.221 / +0.076 | | | the kit's stock OpenROAD flow, routed and extracted |

The project's own rows (design review cases kept as rows):

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| R4: search starts after bias_ok, vcc 0.5 us late (ns) | >= 50 | 64.5 | 64.3 | 64.9 |
| R4: vcc when the search starts (V) | >= 1.70 | 1.80 | 1.71 | 1.89 |
| S3: vcc when the search starts, vcc over 6 us (V) | >= 1.55 | 1.70 | 1.71 | 1.67 |
| LO swing at the quad bases (Vpp diff) | >= 0.5 | 0.835 | 0.885 | 0.776 |
| S1: LO left at the bases in mute (dB) | <= -30 | -66.8 | -65.9 | -55.4 |
| S2: comparator trip after auto-zero, 10 mismatch samples (mV) | +-0.33 | -0.022..+0.063 | | |
| R3: emitter nodes e* (V) | 0.45-0.55 | 0.514 | **0.439** | **0.615** |
| R3: DAC headroom (V) | >= 0.45 | 0.687 | 0.700 | 0.645 |
| R7: LO bin, window halves apart (dB) | <= 0.5 | **1.08** | **0.55** | **1.89** |

Code-zero LO leakage of the whole circuit (no mismatch, not a calibrated figure): -46.5 dBc (tt),
-38.4 (slow_cold), -43.5 (fast_hot).

CPU time at tt, one thread a run: `top` 11.6 min, `core_cg` 11.5 min, `aux` about 30 min (two
whole chains at two levels), `startup_slow` 3.5 min, `startup_logic` 1.3 min, `flow` 3.6 min,
`cmp_offset` 22 s a sample, `logic` 12 s. The whole CI run took 34 minutes (141 CPU-minutes) on 8
cores, against an aim of 30 minutes; `aux` sets most of it (design review R9 is still open).

## Using it

- Start-up: release `rst_n` with the LO on and the IF **off** (or at zero): the calibration starts 16
  cycles of the 250 MHz clock after `bias_ok` (vcc in range, reference up, settled), mutes the core
  for auto-zero, and gives final codes and `cal_done` 96 cycles after that. A live IF during the
  search would steer it.
- After `cal_done` the codes are kept through a loss of `bias_ok`; only a reset recalibrates.
- Test mode: `load_en` high applies `load_i`/`load_q` as the trim codes and unmutes the core.
- Codes are two's complement, -64..+63, 0.25 mV IF-referred per step.

## What you need

- `signoff`, the sign-off command of this workplace, which the project needs and does not contain:
  it runs every bench at the corners and holds each figure to the specification. Its last line is
  the verdict, and **only `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means that everything that
  failed stands on the pending list (`signoff/pending`); `SIGNOFF FAIL` or `SIGNOFF ERROR` means
  something failed that is not listed, or the configuration cannot be read.
- ngspice 45 (with XSPICE d_cosim and its Icarus bridge), Icarus Verilog 13, OpenROAD-flow-scripts
  in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy and pytest (installed by
  `.ci/run` and by `make` from `requirements.txt`).

## Two commands

    make top        # the main job: the whole circuit on transistors at the typical corner, printing its figures
    bash .ci/run    # installs what the project uses, then `make test`: unit tests, the logic's build,
                    # and `signoff run` on every configuration in signoff/

Longer sweeps are make targets whose results are committed under `runs/`, failures too.

## The tree

| path | what |
|---|---|
| `cells/` | one leaf block a file (hand-written SPICE): `bias`, `lo_buf`, `lo_rep`, `if_net`, `core`, `trim_dac`, `detector`, `comparator`; the top level `iris_upmix.spice` |
| `rtl/iris_cal.sv` | the calibration logic; `rtl/tb_iris_cal.sv` its self-checking Icarus bench and reset test |
| `benches/` | plain ngspice decks, one a bench; `benches/lib/sources.sp` the bench sources and the RF load |
| `models/ind.lib` | the inductor model (an estimate: the kit has none) |
| `flow/` | the logic through the kit's stock OpenROAD flow (`make flow`) |
| `iris/` | measurement code: ngspice raw files, tones demodulated by exactly f_LO |
| `tools/gmid.py` | gm/ID sizing tables from the kit's models (`make gmid`) |
| `signoff/` | the configuration, the project's copy of the locked limits, and the pending list |
| `tests/` | unit tests (`tests/cases/`: inputs the project writes; `tests/faults/`: planted faults) |
| `doc/` | design review table (`design_review.rst`), design notes (`design_notes.md`) |
