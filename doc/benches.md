# iris_upmix — description of the benches

What each bench drives, over which window it reads, and what each printed figure means: one section
a bench, after a first section on the sources and loads they share. Each deck carries a short label
and a pointer to its section here; the comparison runs that justify a tolerance, a step or a window
stay as short comments beside the line they justify. Figures quoted here are the ones the decks
gave for those runs, with the corner and tolerance the decks name; "first cut" marks runs on the
first sizes of the blocks. The decks do not say, for these runs, whether the core was its schematic
or its extracted netlist. CPU times are as the decks state them; where a deck states none, the
section says so.

Every deck runs under `signoff sim` or `signoff run` (the configuration sets `method=gear
reltol=1e-4`, one thread a run); a deck that sets its own reltol says so in its section.

## 1. Shared sources and loads (benches/lib/sources.sp)

The conventions every bench follows are these:

| quantity | convention |
|---|---|
| LO | 24.125 GHz, 0 dBm available per phase from 50 ohm per leg (100 ohm differential): EMF 0.894 V peak differential, so 0.447 V peak differential across a matched 100 ohm. The Q phase lags the I phase by 90 degrees: lo_i = cos(wLO t), lo_q = sin(wLO t) |
| IF | per channel, from 50 ohm per leg; amp is the peak differential EMF (-20 dBm: 89.4 mV, -30 dBm: 28.3 mV, -10 dBm: 283 mV). The whole EMF appears at the high-impedance IF input. if_i = cos(wIF t), if_q = -sin(wIF t): with the LO above and the I and Q collector currents summed on rf+-, the wanted sideband is LO + IF |
| load | per side, a shunt inductor (Q = 10, models/ind.lib) from rf to vcc carries the DC, and a series MIM capacitor feeds 50 ohm (100 ohm differential): the L-match |

The library's subcircuits are these:

| subcircuit | what |
|---|---|
| gen_diff p n amp f phase rs | differential sinusoidal generator, EMF amp (peak differential), rs per leg, AC-coupled: v(p) - v(n) = amp cos(2 pi f t + phase), phase in degrees of a cosine. Its 3 pF DC blocks are part of the source (a real generator is AC-coupled): 2.2 ohm at f_LO, and with the 100 ohm loop they settle the start-up offset with tau = 0.3 ns |
| rf_load_side rf vcc vss out lval cser | the L-match of one side: ind_q10 of lval from rf to vcc, a cap_cmim of cser into 50 ohm to ground; lval and cser are the core's match (section 7) |
| if_emf a b amp f phase tau | one tone's EMF: v(a) - v(b) = amp cos(2 pi f t + phase) from its first peak t_on on, zero before |
| gen_if p n amp f phase rs tau | one tone per channel, peak differential EMF amp, DC-coupled, rs per leg |
| gen_2t p n amp f1 f2 phase rs tau | two tones per channel (the two-tone test), each of peak differential EMF amp |

The IF generators are DC-coupled (the IF pads hold their own DC reference) and start the IF coupling
networks at their steady state (design review R7), whatever their time constants. Each tone's EMF
is zero in the operating point and until t_on, the first peak of its cosine (t_on = 0 for phase 0,
a quarter period for phase 90), and switches on there with a 1 ps edge. At a peak the waveform has
no slope, so each gate, which gets the switch-on edge through its coupling capacitor, lands on its
steady-state value bias + Re(H V): H = j w tau / (1 + j w tau) (times the capacitive divider) is the
high-pass of the gate network, and at a peak Re(H V) = V (w tau)^2 / (1 + (w tau)^2). The edge is
that value; a DC of V / (1 + (w tau)^2) stays at the pad, where it is blocked. A branch whose tau
differs from the given one starts off by V / (w tau)^2 at most (13 uV per leg at 100 MHz, -20 dBm,
tau 92 ns), against V / (w tau) (0.8 mV) for a switch-on at a zero crossing, the first cut's start,
which left a decaying offset on the gates of the branch whose tau differed from the preset. The
default tau, 92 ns, is the time constant of if_net's NMOS gate branch with the core's gates as load
as first measured (tt; 146 ns slow_cold, 53 ns fast_hot). The if_net_ac deck (section 21,
runs/if_net_ac.txt) reads 87 / 139 / 49 ns for it and 89 / 142 / 50 ns for the PMOS branch at tt /
slow_cold / fast_hot: the PMOS branch's resistors are half the NMOS branch's for twice its
capacitance, so one preset fits both.

The runs behind that start, on core_cg's circuit with the IF at -20 dBm (28 ns, reltol 1e-3,
schematic), LO bin of 10 ns least-squares fits sliding by 2 ns over 4..28 ns, gave these:

| run | LO bin | gates |
|---|---|---|
| tt, if_net's first 2 pF, preset 75 ns | 134-152 uV, no trend (139 uV steady with the IF at zero) | differential DC within 2 uV (gm) and 38 uV (aux, steady) |
| tt, the first cut's start (zero crossing) | fell from 775 to 622 uV | Q gates off by 386 -> 327 uV (gm) and 1.85 mV (aux) |
| fast_hot, this if_net and preset | 206-266 uV | gm gates 42 -> 34 uV off (V / (w tau)^2 at tau 53 ns) |

What the IF generators leave to the LO's start: the gm gates' common mode is lifted 0.52 mV (tt)
as the LO starts and decays with the gate network's tau, and the HBTs' thermal nodes start from the
LO-off operating point (lo_buf's pair 2.8 K off, 5-6 ns). top presets both (a common-mode step on
the IF pads and .ic on the thermal nodes, beside their lines in the deck). The halves of top's
window are 10 ns least-squares fits of the tones around f_LO and its harmonics up to 5 f_LO
(iris.measure): the collectors carry 3 f_LO - f_IF at -19 dBc of the sideband, which leaked into a
fit of the LO's tones alone (4.8 dB between halves at tt, with the LO bin steady).

## 2. Bias start-up in every rail order (startup)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/startup.sp` |
| circuit | five copies of bias (A to E), each with the consumers' diode loads: sourced ib_lo*, ib_rep*, ib_det into an npn13G2 diode with lo_buf's reference degeneration (~1 V); sourced ib_cmp* into an NMOS diode (~0.5 V); sunk ib_dac* from a PMOS diode to vdd. An ammeter in A, B and C's ib_det line |
| stimulus | rails ramp from 0 V in 1 us. A (node bias_ok): vdd 0-1 us, vcc 0.5 us late (0.5-1.5 us). B (bias_ok_vddfirst): vdd 0-1 us, then vcc 1-2 us. C (bias_ok_vccfirst): vcc 0-1 us, then vdd 1-2 us. D: vdd up, vcc held at 0 V. E: vcc up, vdd held at 0 V |
| window | operating point with the rails at DC, then a 4 us transient from zero (uic); currents averaged over 3.8-4 us; bias_ok of D and E over 1-4 us |
| CPU | not stated in the deck |

The logic in d_cosim on these rails runs in the startup_logic and startup_slow benches (sections 4
and 5). The bench prints these figures:

| figure | definition |
|---|---|
| iref_ratio | ib_det's current at 4 us over its operating-point value (rails at DC), the worst of A-C (farthest from 1); iref_ratio_vcclate, _vddfirst, _vccfirst each case's |
| t_bias_ok_ns | bias_ok rising (vdd/2) in A, from the moment the last rail is up (1.5 us); t_bias_ok_vddfirst_ns, t_bias_ok_vccfirst_ns the same for B and C (from 2 us) |
| vcc_at_bias_ok_v | vcc when A's bias_ok rises |
| bias_ok_vcc0_v, bias_ok_vdd0_v | the highest bias_ok of D and of E over 1-4 us |
| i_cross_vcc0_ua, i_cross_vdd0_ua | magnitude of the current in the rail held at 0 V (D: vcc, E: vdd), mean over 3.8-4 us |
| i_vdd_vcc0_ua, i_vcc_vdd0_ua | current drawn from the live rail in D (vdd) and E (vcc) |

## 3. bias_ok on a slow vcc ramp, bias alone (bias_ok_slow)

This bench is the second review of the plan's slow-ramp case without the logic; its parts are these:

| item | what |
|---|---|
| deck | `benches/bias_ok_slow.sp` |
| circuit | bias with the consumers' diode loads, as in the startup bench (section 2) |
| stimulus | vdd ramps 0-1 us, vcc slowly 0.5-6.5 us, so the reference is up long before vcc is in range and only bias's vcc sense (1.58-1.60 V) holds bias_ok low |
| window | 7.6 us transient (bias_ok rises by 7.3 us at slow_cold) |
| CPU | not stated in the deck; the same case with the logic and its 250 MHz clock (section 5) costs about ten times as much |

The bench prints one figure:

| figure | definition |
|---|---|
| vcc_at_bias_ok_slow_v | vcc when bias_ok rises through vdd/2 |

## 4. Calibration waits for bias_ok with vcc late (startup_logic)

This bench checks design review R4; its parts are these:

| item | what |
|---|---|
| deck | `benches/startup_logic.sp` |
| circuit | bias with the consumers' diode loads (as in the startup bench) and the calibration logic (rtl/iris_cal.sv) in d_cosim on the same rails |
| stimulus | vdd ramps 0-1 us and reset follows it (released as vdd comes up, the plan's worst case); vcc ramps 0.5 us late (0.5-1.5 us). The 250 MHz clock runs from the start through a kit buffer on vdd; the comparators read low; load_en is low |
| window | 3.2 us transient (cal_done by about 3.0 us at slow_cold), one analysis only: a d_cosim (Icarus) instance runs once per ngspice process |
| CPU | not stated in the deck |

The search must start (az rises) only after bias_ok, so only once vcc is up. The bench prints these
figures:

| figure | definition |
|---|---|
| cal_start_after_ok_ns | az rising minus bias_ok rising (the logic waits 16 cycles: ~60 ns) |
| vcc_at_cal_start_v | vcc when az rises (its full value at this corner) |
| cal_done_after_ok_ns | cal_done rising minus bias_ok rising |

## 5. Calibration waits for bias_ok on a slow vcc ramp (startup_slow)

This bench is the second review of the plan's slow-ramp case with the logic; its parts are these:

| item | what |
|---|---|
| deck | `benches/startup_slow.sp` |
| circuit | bias with the consumers' diode loads (as in the startup bench) and the calibration logic (rtl/iris_cal.sv) in d_cosim on the same rails |
| stimulus | vdd ramps 0-1 us and reset follows it; vcc ramps slowly, 0.5-6.5 us, so the reference is up long before vcc is in range and only bias's vcc sense (1.58-1.60 V) holds bias_ok low. The clock, through a kit buffer on vdd, runs for 300 cycles from the start (through reset, which the logic takes on its clock edges) and again from 5.2 us: in between the logic only waits for bias_ok, and a bias_ok that rose there would start the search at 5.26 us with vcc at most 1.50 V (fast_hot), below the row's 1.55 V, so the row still sees it. The comparators read low; load_en is low |
| window | 7.6 us transient (the search starts by 7.4 us at slow_cold), one analysis only (one d_cosim instance a process) |
| CPU | not measured on this window (4.7 CPU-minutes a corner at tt with the clock from 5 us to 7 us); a clock running throughout cost 11-21 CPU-minutes a corner under load |

The bench prints these figures:

| figure | definition |
|---|---|
| vcc_at_cal_start_slow_v | vcc when az rises (the search starts) |
| vcc_at_bias_ok_slow_v | vcc when bias_ok rises |

## 6. LO buffer (lo_buf)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/lo_buf.sp` |
| circuit | two copies of lo_buf side by side, one on (en = vdd) and one muted (en = 0), each on its own vcc source. Their ib comes from the bias block (ib_loi into the on copy through an ammeter, ib_loq into the muted one: the bandgap share), so the swing over corners is the product's; the bias outputs not used here end in kit resistors at their consumers' diode voltage, as in core_cg. Each output drives a quad-base load |
| load | `quadload`, a stand-in for the quad bases of one Gilbert cell: 4 x npn13G2 (Nx=2), two bases per output side, their emitters joined in pairs at e ~ 0.5 V by a resistive tail, bases biased through 2k from a Vbe replica, plus 10 fF of wiring per side (all the kit's rppd and MIM: 333 ohm, 280 ohm, 2k, 167 ohm, 20 pF) |
| stimulus | each copy from its own gen_diff at 0 dBm per leg, 50 ohm, 24.125 GHz |
| window | 5 ns transient; figures over 4-5 ns (gen_diff starts at a cosine peak: its 3 pF DC blocks settle with tau = 0.3 ns into the terminations) |
| CPU | not stated in the deck |

The bench prints these figures:

| figure | definition |
|---|---|
| lo_vpp_diff | peak-to-peak differential voltage at the on copy's quad bases, V |
| lo_mute_db | the muted copy's peak-to-peak over the on copy's, dB |
| icc_lobuf_ma | the on copy's vcc current, transient average, mA |
| ib_ua | the bias block's ib_loi into the on copy, uA |
| vib_v | the on copy's ib pin voltage |
| e_quad_v | mean voltage of e1, one emitter pair of the on copy's load |
| pair_vcb_max_v, pair_vbc_fwd_max_v | the on copy's pair device: largest Vcb, and largest forward Vbc (minus the smallest Vcb) |
| tail_vce_min_v | the on copy's tail: smallest Vce |

## 7. Conversion gain and voltages of the core (core_cg)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/core_cg.sp`, figures by `benches/post_core_cg.py` |
| circuit | bias, lo_buf x2 (on), if_net x2, core, trim_dac x2 at code 0, the detector as the tap load on rf+- (en low: its tap unbiased, as in operation; its LO inputs quiet: lo_rep is not in this bench), and the L-match load per side (rf_load_side) |
| stimulus | LO from gen_diff at 0 dBm per phase (I = cos, Q = sin), each from its zero crossing (zstart=1: no LO in the operating point); IF 100 MHz per channel in quadrature (I = cos, Q = -sin), so the wanted sideband is f_LO + f_IF |
| start | the IF coupling networks start at their steady state (design review R7): an AC run at f_IF gives each network node's phasor, and the .ic of each node is its operating point plus the real part of its phasor (the sources are cosines at t = 0). The LO networks settle within 0.5 ns: the 10 ns least-squares CG of a 28 ns run moved 0.003 dB between windows starting at 0.5 and 8 ns, and e* 1.2 mV (tt, first cut), so each window starts at 1 ns. Started at the I LO's crest, a half-period window from 1 ns held the start's decay (LO bin -33 dBc, image -39 dBc, CG +0.11 dB); from the zero crossings it agrees with the whole period's (below) |
| run 1 | IF at -30 dBm per channel (28.3 mV peak differential EMF), 0..6 ns, window 1..6 ns (half an IF period, least-squares fits). Against 1..11 ns from the LO's crest, at tt: cg_db 9.115 / 9.093, lo_dbc -41.1 / -42.95, image_dbc -60.7 / -59.5, e_star_v 0.4892 / 0.4878 V |
| run 2 | IF at -10 dBm (283 mV), 0..3.5 ns, window 1..3.5 ns around the Q channel's peak at 2.5 ns (the sideband's envelope is constant, so the collectors swing fully in any window; the p and n halves and the I and Q cells are alike); every node saved |
| step, tolerance | largest step 1 ps, reltol 1e-3 (the comparisons beside the deck's lines) |
| CPU | 157 CPU-seconds for both runs at reltol 1e-3 (327 at 1e-4), tt, with the 11 ns run 1; run 1 of 6 ns takes about half of its time |

The load (lval, cser): the quads are current sources into the collector node. A shunt 350 pH (Q =
10: 530 ohm parallel loss) resonates the collector capacitance (4 quad collectors, wiring, the
detector's tap input, the inductor's ends, the match's own shunt share) at 24.2 GHz, and a 100 fF
series MIM into 50 ohm presents about 100 ohm per side. An AC sweep (lval 200-800 pH, cser 20-200
fF) gave 3 dB more sideband power at 500 pH / 35 fF (380 ohm per side), but there the collectors
swing +-0.94 V at IF -10 dBm and the quads' Vcb peaks at 1.66 V (limit 1.6 V, design target 1.2 V).
350 pH / 100 fF trades those 3 dB for a third of the swing.

The figures, from `benches/post_core_cg.py`, are these:

| figure | run | definition |
|---|---|---|
| cg_db | 1 | wanted sideband power into the 100 ohm load over one IF channel's available power, from a least-squares fit of the known tones (the window is half an IF period, so the demodulated FFT of iris.measure.upconversion does not apply) |
| lo_dbc, image_dbc | 1 | the LO bin and the image (f_LO - f_IF), relative to the wanted sideband, same fit |
| e_star_v | 1 | the mean emitter-node voltage (eip, ein, eqp, eqn) farthest from 0.5 V: each node's constant in a least-squares fit with the IF's first three harmonics and 2 f_LO (over half an IF period a plain mean would hold 2/pi of the node's IF swing) |
| dac_headroom_v | 1 | vdd less the highest mean emitter-node voltage |
| vcb_max_v | 2 | the peak of max(rfp, rfn) - min(quad bases): every quad device has its collector on rfp or rfn and its base on one of the four LO nodes, and each collector node meets every base node in some device |
| mos_vds_max_v, mos_vgs_max_v, mos_vgd_max_v | 2 | the largest \|Vds\|, \|Vgs\|, \|Vgd\| of every sg13_lv device of the core and of both DACs (iris.devices) |
| mos_v_max_v | 2 | the largest of the three |

Any missing file or vector raises, so the run fails.

## 8. OIP3 with and without the auxiliary devices (aux)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/aux.sp`, figures by `benches/post_aux.py` |
| circuit | two chains, each loaded as the top netlist loads the core: bias (its currents for lo_buf, lo_rep, the detector and the DACs' references), lo_buf x2 (on) and lo_rep x2 on the LO lines, if_net x2, core, both trim DACs at code 0 on the emitter nodes, the detector on rf+- with lo_rep's LO and its en low (its tap unbiased, as after the calibration), the top netlist's wire estimates (10 fF on the quad bases and rf+-, 8 fF on lo_rep's outputs, 5 fF on the emitter nodes and the detector's outputs), the L-match load per side (rf_load_side, lval 350 pH, cser 100 fF as in core_cg). The comparators, which load only the detector's DC outputs, are left out. Both chains use the same `core` subcircuit (the one signoff gives: the extracted core once it is drawn). Chain a: the core as it is. Chain n: a second instance of `core` with its four aux gates tied to vcc (Vsg = 0: the aux devices off), its if_net's aux outputs left on their own bias network. So the two chains differ only by the aux devices' share of gm and of IM3 |
| stimulus | LO: gen_diff 0 dBm per phase (I = cos, Q = sin). IF: gen_2t, two tones per channel at 200 and 250 MHz in quadrature (I = cos, Q = -sin), each tone's EMF ifamp (peak differential) from 50 ohm per leg into the high-impedance input. Run 1: ifamp 28.3 mV (-30 dBm per tone per channel); run 2: 50.3 mV (-25 dBm) for the IM3 slope |
| start | each tone switches on at its own first peak (gen_2t, if_emf: section 1), which puts every IF coupling branch at its steady state whatever its time constant (design review R7). The LO networks settle in the 8 ns lead-in (20 ns windows from 4, 6, 8, 10 and 12 ns gave OIP3s within 0.3 dB) |
| window | the last 20 ns of each 28 ns run: every tone on the 50 MHz grid after demodulation by exactly f_LO |
| step, tolerance | largest step 1 ps, reltol 1e-3 (the comparison beside the deck's reltol) |
| CPU | 971 s for both levels at tt with the detector's tap biased, about 1160 s with it unbiased, as it is here (signoff sim, extracted core); 324 s for the first cut's unloaded chains |

The levels: at -35 dBm the aux chain's weaker product sat at -109 to -114 dBm, within 10 dB of bins
that carry no product (LO, image: -104 to -122 dBm at reltol 1e-4), and the 1e-3 and 1e-4 runs
disagreed by 1.5 dB on its OIP3; at -30 dBm the products are -86 to -103 dBm, and the bins that
carry none (LO, both tones' images, the products' images) -122 to -132 dBm (tt, this deck).

The tolerance at these sizes: against reltol 1e-4 at -30 dBm (tt), OIP3 with aux 18.91 against
19.97 dBm, without 12.38 against 13.26, gain 6.53 against 6.71 dB; the aux chain's single products
moved by up to 8 dB (its two sides swap), and at 1e-4 the empty bins rise to -107..-109 dBm (the
adaptive step breaks the I/Q symmetry that the 1 ps step keeps), 1-9 dB under the aux chain's
products, which sit 20-30 dB over the empty bins at 1e-3. So the aux chain's OIP3 is known to about
1 dB; the gain agrees within 0.2 dB between the two tolerances.

Each chain's differential load voltage (outp_x - outn_x) is demodulated by exactly f_LO over the
last 20 ns of each record (iris.spectrum.tones). Wanted sideband tones sit at f_LO + 200 and + 250
MHz, third-order products at f_LO + 150 and + 300 MHz. The figures, from `benches/post_aux.py`, are
these (the suffix _noaux marks chain n):

| figure | definition |
|---|---|
| oip3_dbm, oip3_noaux_dbm | OIP3 = P_tone + (P_tone - P_IM3) / 2, dBm into the 100 ohm load, with P_tone and P_IM3 the power means of the two tones and of the two products, from run 1. The power mean weights the larger product: a null on one side (the two sides differ by up to 10 dB here) cannot lift the figure by more than 1.5 dB |
| oip3_gain_db | oip3_dbm - oip3_noaux_dbm |
| im3_slope, im3_slope_noaux | the rise of P_IM3 over the rise of P_tone from run 1 to run 2: 3 in the small-signal region |
| cg_aux_db, cg_noaux_db | the mean tone power over one channel's available power per tone (run 1); cg_diff_db their difference |
| tone(_noaux)_dbm | P_tone (run 1) |
| im3_low(_noaux)_dbm, im3_high(_noaux)_dbm | the products at f_LO + 150 and + 300 MHz (run 1) |
| oip3_lower(_noaux)_dbm, oip3_upper(_noaux)_dbm | each side's own intercept: the 200 MHz tone with the 150 MHz product, the 250 MHz tone with the 300 MHz product |
| oip3_gain_worst_side_db | the worse side's intercept with aux less the worse side's without |

Any missing file or vector, or an empty tone, raises, so the run fails.

## 9. Trim DAC: IF-referred LSB, range and output current (dac)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/dac.sp` |
| circuit | bias, if_net x2, core, trim_dac x2 on the core's emitter nodes (as in the top netlist), the L-match load per side with an ammeter in each collector line. A third trim_dac, fed by a second bias block, drives bench sources for the current-voltage check (design review R3) |
| no LO | the I cell's quad bases are steered statically by kit resistors (bi_p about 0.1 V above the base-bias node, bi_n about 0.1 V below), so the I cell's e+ current leaves on rfp and its e- current on rfn; the Q cell's bases stay balanced (its currents split evenly, no differential). Then the differential collector current d = i(rfp) - i(rfn) carries the I cell's e+ minus e- current, and both the DAC and the IF are referred through the same quads |
| stimulus | I DAC codes 0, +63, -64 from bench bit sources (Q at code 0), each an operating point; at code 0 an AC point at 100 MHz from gen_diff (50 ohm per leg, through if_net); DAC 3's outputs both on one source swept 0.35..0.70 V in 5 mV steps at codes 0, +63 and -64 |
| CPU | DC and AC only: about 20-40 s of CPU a corner (three operating points, one AC point, three DC sweeps of 71 points) |

The bench prints these figures:

| figure | definition |
|---|---|
| lsb_mv | (d(+63) - d(-64)) / 127 over Gd; Gd = d / (v(if_ip) - v(if_in)) from the AC run at 100 MHz at code 0 (the core's gm with its aux devices and the gate coupling), all at the same corner in this run |
| range_mv | the smaller of \|d(-64) - d(0)\| (dn_mv) and \|d(+63) - d(0)\| (up_mv) over Gd |
| gd_ms, gd_phase_deg | the real part of Gd, mS, and its phase |
| i_lsb_ua | (d(+63) - d(-64)) / 127, uA |
| e_static_v | mean of eip and ein at code 0 |
| dac_iv_err_lsb | DAC 3: the largest change of I(outn) - I(outp) over the sweep from its value at 0.5 V, at any of the three codes, in that DAC's LSB (its differential current per code at 0.5 V, lsb3_ua); iv_err_m64_lsb, iv_err_0_lsb, iv_err_p63_lsb each code's |
| iv_se_err_lsb | the same for each output's own current (a common-mode change, printed for reference) |

## 10. The core's offset on each axis (core_offset)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/core_offset.sp`, figures by `benches/post_core_offset.py` |
| circuit | bias, lo_buf x2 (on), if_net x2 with the IF pads terminated in 50 ohm per leg (IF off), core, trim_dac x2, the L-match load. Run with mismatch (fixed seeds): every device draws its own |
| stimulus | the LO from its zero crossings (gen_diff zstart=1: no LO in the operating point); codes from kit buffers driven by bench pulses: (0, 0) from the operating point; I at +32 from 1.1 ns; I back to 0 and Q at +32 from 2.0 ns |
| window | the LO bin of the differential load voltage over 12 whole LO periods in each segment: L0 (codes 0, 0) from 0.6 ns (the LO's start settled within 1%), L_I from 1.5 ns and L_Q from 2.4 ns, 0.4 ns after each code change; 2.92 ns transient. Started at the I LO's crest, as first built, the operating point charged lo_buf I's couplings to one side and L0, read at 0.8 ns, held about 1.2 LSB of that start (design notes, "The LO's start in the benches") |
| step, tolerance | largest step 1 ps, reltol 1e-3: against 24-period windows 0.5 ns after each change at reltol 1e-4, the worst of ten samples (tt, seed 5) moved from (-33.49, -14.78) to (-34.00, -14.75) LSB |
| CPU | 40 CPU-seconds (120 with the 24-period windows at 1e-4) |

The DAC vectors per LSB are D_I = (L_I - L0)/32 and D_Q = (L_Q - L0)/32; the leakage is resolved on
them, L0 = a D_I + b D_Q (iris.leakage.resolve), so the code that nulls it is (-a, -b). The figures,
from `benches/post_core_offset.py`, are these:

| figure | definition |
|---|---|
| offset_i_lsb, offset_q_lsb | a and b |
| offset_lsb | the larger magnitude of the two (the trim range is -64..+63: a worst offset within 50 LSB leaves it 25% to spare) |
| leak0_uv | \|L0\| at the load |
| dac_i_uv, dac_q_uv | \|D_I\|, \|D_Q\| per LSB |
| dac_iq_deg | the angle from D_I to D_Q (90 degrees with ideal quadrature) |

## 11. Detector axes against the leakage (det_axis)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/det_axis.sp` |
| circuit | three copies (a, b, c) of the whole detector path as in the chip: LO I and Q from gen_diff into lo_buf (en high, ib 100 uA) and lo_rep (ib 100 uA) in parallel, as in the top netlist; lo_buf drives an estimated quad-base load (4 x npn13G2 Nx=2 per cell, emitters near 0.5 V, the lo_buf bench's load); lo_rep drives the detector's gates (with the top netlist's 8 fF of wiring). rf+-: the L-match load per side (rf_load_side, lval 350 pH and cser 100 fF as in core_cg, not final) with the collector capacitance of the core's quads and wiring estimated as 45 fF per side (lo_rep's c_rf = 60 fF adds the detector's input and the inductor's end) |
| stimulus | LO 0 dBm per phase, 50 ohm per leg, Q lagging I by 90 degrees. Leakage: the core's LO leakage is the quads' commutated offset current, in phase with the LO at the quad bases; it is injected as a small current (gleak = 120 uA/V) into the L-match node, proportional to the differential voltage at the I (circuit a) or Q (circuit b) quad bases; circuit c has none and gives the detector's own offset. The quads' own switching delay (about 0.5-1 ps) is not in the injection |
| window | 16 ns transient at 0.5 ps; detector outputs averaged over 14-16 ns, peak-to-peak readings over 15-16 ns |
| CPU | not stated in the deck |

The bench prints these figures:

| figure | definition |
|---|---|
| rot_i_deg, rot_q_deg | angle between each axis's leakage vector (detector outputs I, Q, the detector's own offset removed) and its own detector axis (I leakage against the I output, Q leakage against the Q output), folded to -90..90 degrees (the comparator's sense is set in the logic) |
| det_gain_i, det_gain_q | V of detector output (leakage vector length) per V of LO-frequency amplitude (differential) at rf+- |
| sign_i, sign_q | +1 if the detector output has the leakage's sign, -1 if inverted |
| rf_amp_mv | differential amplitude at rf+- in circuit a |
| lo_gate_vpp | differential peak-to-peak at the I gates of circuit a's detector |
| lo_base_vpp | differential peak-to-peak at circuit a's I quad bases |
| icc_rep_ma | one lo_rep's vcc current |
| icc_det_ma | the detector's vcc current |
| offset_i_mv, offset_q_mv | the detector's own output offset (circuit c) |

## 12. Detector and preamp settling (detstep)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/detstep.sp` |
| circuit | the detector and the I comparator (idle: clk and az low, loading the I outputs as in operation; the Q outputs, which the bench does not read, unloaded: without the Q comparator the figures moved by at most 0.009 LSB of residue and 0.5% of tau_det at tt, in 63% of the time); their currents from the bias block, as in the top netlist (a fixed 100 uA, as first built, hid the preamp's loss of gain at the crossings) |
| stimulus | rf+-: a step from 0 to 28 LSB (28 x 0.31 mV = 8.7 mV differential amplitude at 24.125 GHz, in phase with the I LO) at t0 = 5 ns, from 25 ohm per leg, DC at vcc. LO as lo_rep's outputs: 0.50 V peak-to-peak differential EMF per axis, 75 ohm per leg (150 ohm differential), quadrature, with a 10 kohm DC return per pin: 0.43 Vpp at the gates, what lo_rep delivers at tt (the noise bench's gate_i_vpp) |
| window | 60 ns at reltol 1e-3 and a 1 ps largest step; the settled value over 55..60 ns (14 tau_det after the step), the start over 3..5 ns |
| CPU | 220 CPU-seconds with both comparators and bench currents (476 for 75 ns at 1e-4 and 0.5 ps); with the I comparator alone and the bias block, about the same, tt |

The bench prints these figures:

| figure | definition |
|---|---|
| det_tau_ns | detector output: time from t0 to 63 % of the settled step |
| step_residue_lsb | preamp output at t0 + 28 ns (32.9-33.1 ns, the strobe of the first decision) against the settled value, in LSB of the 28 LSB step |
| det_gain | V of DC output per V of rf amplitude, from the settled step |
| pre_gain | the settled step at the preamp output over the one at the detector output |

## 13. Noise referred to the detector input (noise)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/noise.sp`, figures by `benches/post_noise.py` (its arithmetic in `iris/detector.py`) |
| method | ngspice has no periodic noise analysis, so the figure is an estimate from .noise: (1) .noise of detector + preamp (circuit n) with the passive mixers held in one LO phase: the I switches at the LO peak (gates at their bias +- 0.106 V, the peak that lo_rep gives them at tt, set by noiseless currents through the detector's 19 kohm gate resistors), the Q switches at their bias; (2) a transient of the same circuit with its LO running (circuits a and b, rf in phase with the I and with the Q LO) for the conversion gain from the LO-frequency amplitude at rf+- to the preamp output, along the I axis: the magnitude of the two circuits' readings (rf at 0 and -90 degrees of the LO at the generator) |
| circuit n | rf+- at vcc through 25 ohm (the source's impedance); LO pins held by 10 kohm to ground (as the lo_rep outputs' DC return); the output is the I preamp's differential output |
| circuits a, b | rf amplitude 10 mV from 25 ohm per leg; the LO path as the top netlist wires it: I and Q LO at 0 dBm per phase from 50 ohm per leg on the LO lines, lo_buf (on, its quad-base stand-in `quad_bases` of `benches/lib/sources.sp` on its outputs) and lo_rep in parallel on each line, lo_rep's outputs with the top's 8 fF of wiring into the detector's gates; lo_rep's differential output is printed (rep_i_vpp, rep_q_vpp) |
| window | noise integrated from 1 MHz to 20 GHz (the preamp's pole sets the band that the latch sees); transient 24 ns at reltol 1e-3 and a 1 ps largest step, outputs averaged over 20-24 ns |
| currents | all from one bias block in circuit n, as in the top netlist: the detector's and the I comparator's, and lo_buf's and lo_rep's four (into kit resistors there); circuits a and b take copies of those six currents (CCCS on ammeters), since a bias block in each circuit cost 395 CPU-seconds at tt. A fixed 100 uA, as first built, read the preamp's first-stage gain 1.73 at ff MOS with wcs passives and 5.71 at ss hot low supplies, where the bias block's current gives 4.16 and 0.77 (before the preamp's bleeds) |
| CPU | 215-220 CPU-seconds a run at tt and at ss, 105 C, low supplies (signoff sim, one core each, machine otherwise idle) |

Folded noise from around f_LO and its harmonics (the tap's own noise) is not in a static .noise;
the figure is the estimate that the specification names. The bench prints these figures:

| figure | definition |
|---|---|
| vin_uv | the output noise divided by gain_pre_rf: rms, uV at rf+- |
| out_noise_uv | rms noise at the I preamp's output, uV |
| det_gain, det_gain_q | V of I (Q) detector output per V of rf amplitude along its axis: the magnitude of circuits a's and b's readings, averaged over 20-24 ns |
| gain_pre_rf | V of I preamp output per V of rf amplitude along the I axis: sqrt(apre^2 + bpre^2) of circuits a and b |
| rep_i_vpp, rep_q_vpp | lo_rep's I and Q differential output at the detector's LO pins, peak to peak over 23-24 ns |
| gate_i_vpp | the differential LO at the detector's I switch gates (behind its 100 fF coupling), peak to peak over 23-24 ns |
| axis_i_deg, axis_q_deg | I and Q axis angles: detector output against the phase of the I and Q LO generators (the LO lines), from out(phi) = G cos(phi - axis) |

## 14. Comparator trip point, gain and decision time (cmp_offset)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/cmp_offset.sp` |
| circuit | one comparator; ib 100 uA from a bench source (the bias block sources it). Its inputs come from a model of the detector's outputs: 100 ohm per side, 0.5 pF across and 0.1 pF per side to ground, common mode 0.65 V, with a differential offset vos of its own (5 mV: present during az, so the stored offset includes it, as in the calibration). The search is a bench-only integrator (1 pF) that takes one charge packet of +-w_k per decision, w_k = 2 mV / 2^k, 5-6 ns after the k-th strobe rises (clk low, SR latch holding) |
| mismatch | one mismatch sample a run: signoff loads the kit's statistical models for a row with samples (mc_mm_switch marks the deck as one that needs them; the kit's models do not read it) |
| window | 584 ns transient, largest step 20 ps |
| CPU | not stated in the deck |

The sequence runs in 250 MHz cycles of 4 ns, with az and clk never high together (50 ps edges, as
the kit's buffers give); its phases are these:

| time | phase |
|---|---|
| 4-36 ns | az high for 8 cycles, input at the detector's offset only |
| 40-72 ns | gain: +0.1 mV for 16 ns, then -0.1 mV for 16 ns (small: the preamp's gain reaches 190), stages read at the end of each; cmp_tau_ns from the first step |
| 128 ns on | a successive-approximation search for the trip point: 12 decisions, one every 8 cycles (strobe high for the 8th cycle, as the calibration logic does), each step half the last from 2 mV (range +-4 mV, resolution 1 uV); the step is added 1 ns after clk falls, down when outp is high, up when it is low, so the input settles for 27 ns |
| 512-576 ns | three checks at the found trip point +30 uV, -30 uV, +30 uV: after the second outp must be low, after the third high; the decision time is read at these two, where the SR latch must flip |

The last decision of the search is 444 ns after az ends (the calibration's last is 288 ns after), so
the storage nodes' droop is inside the figure. The bench prints these figures:

| figure | definition |
|---|---|
| trip_mv | differential input at the trip point, less the input during az, mV |
| cmp_gain | the three preamp stages, comparator input to the latch's input, V/V |
| cmp_gain1 | stage 1 alone, V/V |
| cmp_tau_ns | 63 % time of the latch input's response to the 0.1 mV step |
| t_dec_ns | the slower of the two checks' decisions: clk rising to the SR latch's output at vdd/2 |
| check_ok | 1 if both checks went the right way |
| idd_ua | vdd current averaged over one 32 ns decision period (160-192 ns), uA; ib comes from the bias block and is not in it |

## 15. LO left at rf+- with the core muted (mute)

This bench checks the second review's S1 and design review T4; its parts are these:

| item | what |
|---|---|
| deck | `benches/mute.sp`, figures by `benches/post_mute.py` |
| circuit | every analog block of the top netlist that touches the LO or rf+-: bias, lo_buf x2, lo_rep x2 (driving the detector's gates), if_net x2 with the IF pads terminated in 50 ohm per leg (IF off), core, trim_dac x2, the detector, and the L-match load. The calibration logic is not in the deck: the DAC codes come from kit tie buffers and the mute from the top netlist's mute driver (kit buf_4 into inv_16, with its 10 fF of wire) driven by a bench pulse, as the logic drives lo_buf's en in the top netlist |
| offset | the DACs hold +60 LSB on I and -60 LSB on Q (15 mV IF-referred on each axis, the end of the trim range), which the muted core converts as it would a core offset of that size |
| stimulus | unmuted from the operating point; en falls at 2.2 ns (the logic's mute). The run outside CI for design review R5 (`make r5-unmute`) sets mute_ns and t_end so that en rises again (the logic's unmute) and the LO's return is followed |
| window | 5.1 ns transient (t_end), largest step 1 ps, at the configuration's tolerance |
| CPU | not stated in the deck |

The figures, from `benches/post_mute.py`, take the LO bin of the differential load voltage over
whole LO periods (every LO harmonic is coherent there, and the IF is off); they are these:

| figure | definition |
|---|---|
| lo_on_mv | unmuted, 24 LO periods from 1.0 ns |
| lo_off_mv | muted, 24 LO periods from 4.0 ns |
| mute_conv_db | lo_off over lo_on (design review T4: a full-range offset must leave at most 0.5 LSB after the search, which nulls to what auto-zero stored while muted: <= -42 dB) |
| unmute_ns | only when en rises again: the time from en rising until the LO bin of every later 12-period window stays within 1% of the last one's (0.25 LSB of a 25-LSB offset) |

## 16. The calibration logic in ngspice (logic_cosim)

The bench's parts are these:

| item | what |
|---|---|
| deck | `benches/logic_cosim.sp` |
| circuit | rtl/iris_cal.sv compiled by Icarus to build/rtl/iris_cal.vvp (`make rtl`: `iverilog -g2012 -o build/rtl/iris_cal.vvp rtl/iris_cal.sv`), in d_cosim. d_cosim takes one input vector and one output vector, in the module's port order (bits MSB first): in = clk rst_n bias_ok cmp_i cmp_q load_en load_i[6:0] load_q[6:0]; out = code_i[6:0] code_q[6:0] mute az strobe cal_done. Inputs through adc_bridges (30 ps); outputs through dac_bridges with 40 ps edges into the kit's sg13g2_buf_1 on vdd, each loaded with 5 fF of wiring |
| stimulus | 250 MHz clock from a pulse source with 50 ps edges; rst_n released at 20 ns with bias_ok already high (from 10 ns); the comparators a fixed pattern: cmp_i high at every strobe (residual positive: the I code steps down to -64), cmp_q low (the Q code steps up to +63); load_en low |
| window | 500 ns transient |
| CPU | not stated in the deck |

The bench prints these figures:

| figure | definition |
|---|---|
| cal_cycles | clock cycles from reset release to cal_done rising |
| code_i, code_q | the final codes, read from the buffers' outputs (two's complement) |
| az_cycle | cycles from reset release to az rising |
| unmute_cycle | cycles from reset release to mute falling |

## 17. The whole circuit with the model's codes (top)

The bench's parts are these:

| item | what |
|---|---|
| command | `benches/top_cal.py`: the model bench's block runs at this corner (section 18, without its signal-path run), the model's calibration with the logic in d_cosim (section 19), then `benches/top.sp` with the codes it found (`.param code_i`, `code_q`), figures by `benches/post_top.py` |
| circuit | the whole iris_upmix (cells/iris_upmix.spice: every analog block as transistors, the core extracted, the logic in d_cosim) with the L-match load per side |
| stimulus | LO 24.125 GHz in quadrature, 0 dBm per phase from 50 ohm per leg (Q lags I by 90 degrees); IF 100 MHz at -20 dBm per channel in quadrature from 50 ohm per leg (wanted sideband f_LO + f_IF); vdd with a 20 mVpp, 250 MHz square ripple of 100 ps edges; clock 250 MHz through a kit buffer; reset released; codes through load_en |
| start | each IF tone switches on at its first peak (gen_if); the gm gates' common mode and the HBTs' thermal nodes start at their LO-on values (the lines beside them in the deck, design review R7); the Q channel switches on at 2.5 ns |
| window | 3..23 ns (20 ns: coherent for f_LO +- k x 50 MHz, design review R8) |
| step, tolerance | largest step 1 ps, reltol 1e-3, xtrtol 7 (the configuration's options; the comparisons beside them) |
| CPU | 3.4 CPU-minutes of block runs and about 15 of the whole circuit at tt (signoff sim) |

With `--at code_i=N --at code_q=M` (design review R3's record, `make r3-codes`) the codes are given and no calibration runs.

The figures are these:

| figure | definition |
|---|---|
| cg_db | wanted sideband into 100 ohm over one IF channel's available power (-20 dBm) |
| spur_dbc | the larger of f_LO +- 250 MHz, relative to the wanted sideband |
| power_mw | mean power drawn from vcc and vdd over the window |
| leak_dbc | the LO bin with the model's codes loaded, relative to the wanted sideband (row leak_transistors) |
| lo_bin_a_dbc, lo_bin_b_dbc, lo_halves_db | the LO bin of each half of the window, least-squares fits of the known tones up to 5 f_LO, and their difference (design review R7) |
| leak0_dbc | the code-zero leakage of the block run (its l0) over the same sideband |
| model_leak_dbc, code_i, code_q | the model's own leakage after its calibration, and the codes it found |
| e_star_v, dac_headroom_v | the mean emitter node farthest from 0.5 V; vdd less the highest |

## 18. The complex-envelope model's parameters and figures (model)

The bench's parts are these:

| item | what |
|---|---|
| command | `benches/model.py`, at each corner and mismatch sample: the block decks of `benches/model/` written into the run folder on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, run one at a time; `iris/params.py` turns their records into the model's parameters (`iris/model_params.py`); `iris.model.run` runs the model |
| leak.sp | a DC sweep of the DAC bit weights, then 3.8 ns of the whole LO and rf+- chain (bias, lo_buf x2, lo_rep x2, if_net x2 with the IF off, core, trim_dac x2, detector, the idle comparators, the L-match load; the codes from bench sources with 20 ps edges): the LO, started at its zero crossings, settles in 0.6 ns; the LO bin over 12 periods at codes (0, 0) from 0.6 ns, I at +32 (edge 1.1 ns), Q at +32 (2.0 ns), and muted (2.9 ns), each window 0.4 ns after its edge, and the detector's outputs over the whole record (its axes, offsets and time constant) |
| gain.sp | no LO, the quads steered by bench currents: the IF path's transconductance at 100 MHz, k3 and k5 from a +-0.45 V DC sweep, and the I path's response over IF frequency (for the datasheet's plot) |
| cmp.sp | both comparators' trip points after auto-zero (a shortened cmp_offset search) |
| noise.sp | .noise of the detector and the I preamp (the noise bench's circuit) |
| cg.sp | at the corners only: the transistors' conversion gain over half an IF period (1..6 ns, the LO from its zero crossings), IF -30 dBm |
| CPU | about 3.4 CPU-minutes a mismatch sample and 7.5 a corner at tt (the printed cpu_total_s) |

The figures are these:

| figure | definition |
|---|---|
| leak_dbc, cal_cycles, code_i, code_q | the model's leakage after its calibration (relative to the sideband at -20 dBm IF), the clock cycles from reset release to cal_done, and the final codes |
| rot_deg | the larger angle between a DAC's leakage vector and its detector axis (rot_i_deg, rot_q_deg each) |
| oip3_dbm, im3_slope, op1db_dbm, irr_db | the model's two-tone OIP3 (tones at 200 and 250 MHz), the IM3 slope where it is read, OP1dB and the image rejection |
| cg_model_db, cg_tr_db, cg_err_db, cg_diff_db | at the corners: the model's conversion gain, the transistors', the magnitude of their difference (row model_cg) and the difference with its sign |
| every parameter | under a stable name with its unit (g_i_re_vv, l0_re_uv, w_i0_lsb, h_i_re_vv, c_i_mv, vn_rf_uv, ...) and the CPU seconds of each block run |

## 19. The model's calibration and linearity decks (model_cal, model_lin)

The decks' parts are these:

| item | what |
|---|---|
| model_cal.sp | models/iris_upmix.va with the logic (rtl/iris_cal.sv) in d_cosim, 250 MHz clock, bias_ok high, reset released at 12 ns, IF at zero, 450 ns; comparator noise from a seeded trrandom source in series with each comparator input (vn_rf times the detector's gain, a new value each clock period) |
| model_lin.sp | the model alone over 20 ns at 5 ps steps: two tones at 200 and 250 MHz per channel from -40 to -5 dBm, and one tone at 100 MHz from -40 to +15 dBm, the IF driven in quadrature as top drives it |
| runner | `iris/model.py`: writes both decks with the parameters, runs them, and reads the figures of section 18 from their logs and the envelope record |
| CPU | 2-3 CPU-seconds each |

## 20. The core's bias after a power-up (startup_core)

This bench checks that the start-up calibration runs on a settled core; its parts are these:

| item | what |
|---|---|
| command | `python3 benches/startup_core.py`, which writes `benches/startup_core.sp` twice into the run folder on the run's header and netlist (the core extracted): an operating point at the corner's supplies, and a transient from 0 V supplies |
| circuit | the whole circuit (cells/iris_upmix.spice, the logic in d_cosim) with the L-match load |
| stimulus | vcc and vdd ramp together from 0 V in 100 ns (`--at t_ramp=...` for a slower ramp); reset follows vdd through a kit buffer; LO off (each pin terminated in 50 ohm through the generators' DC blocks); IF off (each pad at 0 V from 50 ohm, the path that the coupling capacitors charge through); load_en low. The clock is held low, so the logic waits in its reset state (codes 0, core muted): with the LO off the mute and the search's codes leave the core's common bias alone (lo_buf is AC-coupled into the quad bases; the DACs steer a constant common-mode current), and the search's window is counted from bias_ok as the logic counts it |
| window | the transient to 2.4 us after the ramp, 2 ns largest step, uic (every node at 0 V); the search's window is 31..96 clock periods (4 ns) after bias_ok rises through vdd/2 (iris/startup.py: 16 cycles' wait, two of them in the synchroniser, whose first edge may come a period late; 8 of auto-zero; 8 of settling; 64 of search) |
| CPU | 17-22 CPU-seconds a corner (both runs) |

Each node's settled value is its value in the operating point. The bench prints these figures:

| figure | definition |
|---|---|
| t_ramp_ns, t_bias_ok_ns | the rails' ramp; bias_ok's rise from the ramp's start |
| search_from_ns, search_to_ns | the search's window |
| aux_gate_err_mv | the largest distance of aip, ain, aqp, aqn from their operating point over the window (iris.startup.worst_node); aux_gate_err_at_ns where it stands, aux_gate_settled_v that node's settled value |
| gm_gate_err_mv | the same for gip, gin, gqp, gqn |
| e_star_err_mv | the same for the emitter nodes eip, ein, eqp, eqn |

The rows' limits give each error a third of an LSB of code move at the worst of the ten fixed-seed
samples' sensitivities (section 21), so that the three together move the codes by at most one LSB.

## 21. The codes per millivolt of core-bias error (startup_sens, if_net_ac; outside CI)

`make startup-sens` runs these two benches of `runs/startup_sens.toml`:

| item | what |
|---|---|
| startup_sens | `python3 tools/startup_sens.py` at tt on the ten fixed-seed mismatch samples: the model bench's leak block run (section 18) four times, as it is and with one bench current source for each error in the direction a power-up leaves it: the four aux gates pulled down (about 30 mV), the four gm gates pulled down (about 5.4 mV), e* pushed up through the core's base-bias divider node nx (about 15.6 mV). Each run's operating point gives the error made, its code-zero LO bin l0. The codes that null l solve l + c_i d_i + c_q d_q = 0 with the unperturbed run's DAC vectors, so an error moves the codes by -[d_i d_q]^-1 dl; it prints the larger code move per mV of each error (aux_lsb_per_mv, gm_lsb_per_mv, estar_lsb_per_mv), the errors made, the other nodes' moves, and each sample's code-zero leakage in LSB (offset_i_lsb, offset_q_lsb). Rows sens_*_mc hold each sensitivity to what the power-up rows assume. About 3-4 CPU-minutes a sample |
| if_net_ac | `benches/if_net_ac.sp`: an AC run of the I channel's if_net into the core, biased as in core_cg with the LO off; prints the IF share at the gm and aux gates at 100 MHz, each branch's time constant from its -3 dB corner, and the differential input impedance at the pads at 100 MHz |

