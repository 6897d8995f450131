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

RESULTS_TABLE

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
