# iris_upmix datasheet

24.125 GHz I/Q up-conversion mixer with start-up LO-leakage calibration, IHP SG13G2.

The hand-written parts of this datasheet describe the circuit. The parts between the marker
comments `<!-- BEGIN generated:NAME -->` and `<!-- END generated:NAME -->` are generated: `python3
tools/datasheet.py` writes them, and the plots under `plots/`, from one signoff run folder
(by default `build/signoff/iris_upmix` and `build/signoff/iris_core`: values.csv, report.json, the
model bench's run folders, and the post logs of `top` and `aux`). Each generated part names the run
that made its figures: the commit of the tree and the date of the run. The command fails, and
writes nothing, when a figure is missing. Nothing is written into these parts by hand.

<!-- BEGIN generated:run -->
Not generated yet. No whole signoff run of this tree exists yet (the model bench and its rows are
still on the pending list), so no figure is printed here. `python3 tools/datasheet.py` writes this
part from such a run.
<!-- END generated:run -->

## 1 Description and block diagram

iris_upmix is the transmit mixer of an industrial 24 GHz wireless-backhaul chip. It up-converts
baseband I and Q to 24.125 GHz and nulls its own LO leakage at start-up. The signal path is two
Gilbert cells: npn13G2 quads on sg13_lv NMOS transconductors. Each transconductor's drain carries a
PMOS auxiliary device. This is complementary derivative superposition with pre-distortion: the
auxiliary device cancels the main device's gm3 and pre-distorts the quad's (C.-W. Byeon, "A 28 GHz
Highly Linear Up-Conversion Mixer for 5G Cellular Communications", Technologies 12(3), 35, 2024,
Section 2 and Figure 4).

Two 7-bit current-steering trim DACs feed the quads' emitter nodes. The leakage detector is a tap
amplifier and passive mixers, whose LO comes through a delay-matched replica path. It takes the
leakage at rf± to DC on two axes. Two auto-zeroed comparators decide its sign. A parallel
successive-approximation search in synthesisable SystemVerilog sets both codes within 96 cycles of
the 250 MHz clock.

The HBT blocks run from vcc (1.71-1.89 V) and the MOS blocks and the logic from vdd (1.14-1.26 V).
vdd is shared with baseband logic, so it carries that logic's ripple. The I and Q core is drawn and
signed off extracted; the other blocks are hand-written SPICE.

The block diagram below shows the signal, LO, trim and calibration paths.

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

### Blocks

Each block's ports, topology, sizes and measured figures are in the companion document, the datasheet
of the blocks (doc/datasheet_blocks.md); the table below lists where.

| block | file | what it does | datasheet of the blocks |
|---|---|---|---|
| bias | cells/bias.spice | reference currents, the DAC's reference, bias_ok | section 1 |
| lo_buf | cells/lo_buf.spice | LO buffer into the quad bases; its tail is the mute switch | section 2 |
| lo_rep | cells/lo_rep.spice | the detector's LO through a replica of the leakage's path | section 3 |
| if_net | cells/if_net.spice | IF coupling and gate bias of the transconductors and aux devices | section 4 |
| core | cells/core.spice, layout/core.py | I and Q Gilbert cells with complementary derivative superposition (drawn) | sections 5, 12 |
| trim_dac | cells/trim_dac.spice | 7-bit current-steering trim DAC on the emitter nodes | section 6 |
| detector | cells/detector.spice | tap amplifier and passive I/Q mixers at rf+- | section 7 |
| comparator | cells/comparator.spice | auto-zeroed preamplifier and StrongARM latch | section 8 |
| iris_upmix | cells/iris_upmix.spice | the top level, the logic in d_cosim | section 9 |
| iris_cal | rtl/iris_cal.sv | the calibration's search (SystemVerilog) | sections 10, 11 |


## 2 Ports

The top level (`iris_upmix`, hand-written SPICE) has these ports.

| port | direction | domain | function |
|---|---|---|---|
| vcc | supply | — | HBT rail, 1.71-1.89 V |
| vdd | supply | — | MOS and logic rail, 1.14-1.26 V, shared with baseband logic (rippled) |
| vss | supply | — | ground, one for both rails |
| lo_ip, lo_in, lo_qp, lo_qn | in | RF | LO in quadrature, 24.125 GHz, 0 dBm per phase, 50 Ω per leg, on-chip 50 Ω terminations |
| if_ip, if_in, if_qp, if_qn | in | IF | baseband I and Q from 50 Ω per leg; AC-coupled (high-pass ≤ 10 MHz), high impedance (≥ 1 kΩ differential at 100 MHz) |
| rf_p, rf_n | out | RF | open collectors; the load's shunt inductors (Q = 10) to vcc carry the DC |
| clk | in | vdd | 250 MHz calibration clock |
| rst_n | in | vdd | reset, active low; the calibration starts after its release once the bias is good |
| load_en | in | vdd | test mode: load_i and load_q become the trim codes, and the core is unmuted |
| load_i[6:0], load_q[6:0] | in | vdd | trim codes for the test mode, two's complement |
| cal_done | out | vdd | high once the codes are final |
| code_i[6:0], code_q[6:0] | out | vdd | the trim codes in force (read back), two's complement |

Conversion gain is transducer gain: the wanted sideband's power into the 100 Ω differential load
over the available power of one IF channel, with both channels driven in quadrature. Leakage and
spurs are in dBc of that sideband with the IF at −20 dBm per channel (89.4 mV peak differential at
the high-impedance input). At that drive, −40 dBc is a leakage-equivalent offset of 0.89 mV, about
3.6 LSB over both axes.

## 3 Operating conditions

The specification's ranges are in the table below.

| quantity | range |
|---|---|
| vcc (HBT blocks) | 1.71 to 1.89 V |
| vdd (MOS blocks, logic) | 1.14 to 1.26 V, with a 20 mVpp, 250 MHz square ripple (100 ps edges) from the baseband logic |
| temperature | −40 to 105 °C |
| LO | 24.125 GHz in quadrature, 0 dBm per phase through 50 Ω |
| IF | I and Q in quadrature, 100-300 MHz; rows taken at −30 dBm (gain), −20 dBm (leakage, spur) and −10 dBm (device voltages) per channel |
| load | L-match with Q-10 inductors into 100 Ω differential |
| calibration clock | 250 MHz |

Every row is judged at the three corners below, unless its row names fewer. Mismatch rows use 10
fixed-seed samples at tt.

| corner | process (MOS) | HBT, resistors, capacitors | vdd | vcc | temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 1.80 V | 27 °C |
| slow_cold | ss | wcs | 1.14 V | 1.71 V | −40 °C |
| fast_hot | ff | bcs | 1.26 V | 1.89 V | 105 °C |

Crossings of the ranges (slow and hot, fast and cold at low supply, MOS against passives) were run
outside the signoff run, with each block's shortest bench. Their misses stand on the pending list
(section 9).

## 4 The calibration sequence and its registers

After `rst_n` rises, and once `bias_ok` from the bias block has held, the logic runs the sequence
below. Cycles are of the 250 MHz clock, counted from the later of reset release and `bias_ok`
rising. A loss of `bias_ok` before `cal_done` restarts the sequence, with the codes back at 0. After
`cal_done` the codes and `cal_done` are kept through any loss of `bias_ok`, and only `rst_n`
recalibrates. The IF must be off, or at zero, until `cal_done`: a live IF would steer the search.

| cycles | phase | mute | az | strobe | what happens |
|---|---|---|---|---|---|
| 0-15 | wait | 1 | 0 | 0 | bias_ok must hold for 16 cycles (2 of them in its synchroniser) |
| 16-23 | auto-zero | 1 | 1 | 0 | core muted (lo_buf tails off); the comparators store their offsets |
| 24-31 | settle | 0 | 0 | 0 | core unmuted; the detector settles |
| 32-95 | search | 0 | 0 | cycle 7 of each decision | 8 decisions of 8 cycles on both axes at once: new trial codes at cycle 0, strobe high in cycle 7, decision at the edge that ends cycle 7 |
| 96 | done | 0 | 0 | 0 | codes final, `cal_done` = 1 |

Each decision moves both codes by its weight, down when the comparator reads a positive residual
and up when it reads a negative one. The weights are 28, 16, 12, 8, 5, 3, 2 and 1 LSB. They are
sub-binary, with one redundant decision: they sum to 75, which covers ±64 LSB with 11 LSB to spare
for the detector's cross-axis rotation and comparator noise. Trial and final codes are kept in a
wider signed accumulator and saturated to −64 and +63 at every step, so the search never wraps.
The specification's budget is 128 cycles; the sequence takes 96.

The logic holds these registers and signals (the calibration logic, iris_cal):

| signal | width | direction | meaning |
|---|---|---|---|
| code_i, code_q | 7 | out | trim codes in force, two's complement, −64..+63. One step is one LSB, 0.27-0.28 mV referred to the IF input (row `lsb_mv`). Read back at any time. With load_en high they show load_i and load_q |
| cal_done | 1 | out | set at cycle 96, held until reset |
| load_en | 1 | in | test mode: codes from load_i and load_q, core unmuted, az and strobe held low; the search state underneath is unchanged |
| load_i, load_q | 7 | in | codes for the test mode (the whole-circuit bench loads the model's codes through them) |
| mute | 1 | internal | high mutes the core: the lo_buf tails are switched off through lo_buf's en |
| az | 1 | internal | the comparators' auto-zero |
| strobe | 1 | internal | the comparators' clock, high in the last cycle of each decision |
| bias_ok | 1 | internal | from the bias block: the reference is at least 70% of nominal and vcc is above its sense threshold (1.58-1.62 V), after a settling delay |

## 5 Results at each corner

The tables below hold every row of both configurations, with its limit, its figure at each corner
(the range over the samples of a mismatch row), the margin to the limit at the worst corner or
sample, and its source. The sources are: the model, for figures of the model bench (`model.*`);
"core extracted, other blocks schematic" for a bench whose circuit holds the core (it is simulated
from the core's extracted netlist); the schematic for the other blocks; and the RTL for the logic
and flow. The signoff column is the run's verdict on the row, with "(pending)" where the row stands
on the pending list.

<!-- BEGIN generated:results -->
Not generated yet: `python3 tools/datasheet.py` writes these tables from a whole signoff run of
this tree, with the run's commit and date. No such run exists yet.
<!-- END generated:results -->

## 6 LO leakage before and after trim

The first table below gives the LO leakage before trim (codes at zero) and after the start-up
calibration, with the final codes and the cycles taken. It covers each corner and each mismatch
sample, from the model with its parameters from block runs at the same corner and sample. The
second table gives the whole circuit on transistors at each corner: its code-zero leakage, and its
leakage with the model's codes loaded through load_en (row `leak_transistors`).

<!-- BEGIN generated:leakage -->
Not generated yet: `python3 tools/datasheet.py` writes these tables from the model bench's run
folders and the whole-circuit bench's logs of a signoff run of this tree. The model bench is not
part of a whole run yet.
<!-- END generated:leakage -->

## 7 Linearity, noise, power

The table below gives the rows of linearity (conversion gain, OIP3 and the auxiliary devices'
share, OP1dB, image rejection, the model's gain against the transistors), noise (an estimate from
`.noise`: ngspice has no periodic noise analysis), and power. A second table gives the figures that
the benches print beside those rows: the two gains that `model_cg` compares, the IM3 slope that the
OIP3 was read at, and both chains of the auxiliary-device comparison.

<!-- BEGIN generated:linearity -->
Not generated yet: `python3 tools/datasheet.py` writes these tables from a signoff run of this
tree.
<!-- END generated:linearity -->

## 8 Plots

The plots are small PNG files written by the same command from the same run: (a) conversion gain
against IF frequency, (b) the model's two-tone spectrum, (c) LO leakage before and after trim, and
(d) the drawn core.

<!-- BEGIN generated:plots -->
Not generated yet: `python3 tools/datasheet.py` writes plots (a) to (c) from a signoff run of this
tree.

### (d) The drawn I and Q core

![The drawn I and Q core](core_layout.png)

The core's layout (`make layout`). The rows marked extracted simulate the netlist extracted from it.
<!-- END generated:plots -->

## 9 What is not met

The list below is the pending list of the tree: every row and part of the specification that is
not met or not built yet, under the key that signoff reads. No release is cut while one stands.
After it come the rows that failed in the run but are not on that list.

<!-- BEGIN generated:unmet -->
Not generated yet: `python3 tools/datasheet.py` copies the pending list here, with the rows that
failed in the run it reads.
<!-- END generated:unmet -->
