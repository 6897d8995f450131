# iris_upmix — datasheet of the blocks

Each block's ports, operation and sizing, one section a block, in the order of the signal and bias
paths. The figures are those written beside each block when it was designed; each names the bench
it came from, and says whether it is the schematic (all blocks are schematic except the drawn core,
which the benches simulate extracted). Where a figure has since moved, the section says which run
gave the newer one.

## 1. Bias: reference currents, the DAC reference and bias_ok

The block's ports, as its subcircuit line in `cells/bias.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vdd, vss | supply | 1.8 V HBT rail, 1.2 V MOS and logic rail, ground |
| ib_loi, ib_loq | out | 100 uA sourced into lo_buf I and Q (bandgap share: 7/8 CTAT, 1/8 PTAT) |
| ib_repi, ib_repq | out | 100 uA PTAT sourced into lo_rep I and Q |
| ib_det | out | 100 uA PTAT sourced into the detector |
| ib_daci, ib_dacq | out | about 91 uA sunk from each trim DAC's PMOS reference (the DAC reference) |
| ib_cmpi, ib_cmpq | out | 100 uA PTAT sourced into the comparators |
| bias_ok | out | vdd logic: reference and vcc good, after a settling delay |

Core (vcc): self-biased bipolar constant-gm reference, no amplifier: a PMOS 1:1 mirror forces equal currents into npn13G2 Nx=1 (diode) and Nx=8 with R0 in its emitter, so I0 = Vt*ln(8)/R0 = 25 uA (tt): an npn's gm at a fixed multiple of I0 is 1/R0-referred. Start-up: a divider holds an NMOS on that pulls the mirror gate down while the core is off; once the core's current is up (a PMOS copy of I0 into a resistor), a second NMOS shorts the divider and the first is off. Bandgap-referenced share (no amplifier): an npn at I0 with its Vbe held across R1 by an NMOS follower gives a CTAT unit Vbe/R1; summed with PTAT units (Vt ln 8/R0) it gives currents (a Vbe + b Vt ln 8)/R, all resistors rppd, so a current times an rppd load follows only junction voltages and resistor ratios. Each consumer's mix of the two is set by what must hold. Outputs: ib_loi/q (100 uA, tt): 7/8 CTAT, 1/8 PTAT, for lo_buf, so that the LO swing at the quad bases (and with it e*) holds over corners; ib_repi/q (100 uA): PTAT units, for lo_rep, whose swing at the detector's gates must grow with T as the switches' subthreshold slope does (section 3); ib_det and ib_cmp* (100 uA): PTAT units, for the consumers whose gain follows gm. All sourced from vcc into the consumers' diodes (npn diode ~0.95-1.1 V, NMOS diode ~0.5 V). ib_daci/q: sunk from the DAC's PMOS diode (to vdd): the current difference of a replica of the core's NMOS transconductor (same finger, same gate bias as if_net's replica, drains at ~0.5 V) driven by +-Vs/2 about its bias, Vs a resistor ratio of the bandgap share, so the DAC's unit current is gm x a fixed voltage and its IF-referred LSB a voltage (design review T3). bias_ok (vdd logic): high once (a) the reference is >= ~70% of nominal, (b) vcc is above ~1.58-1.60 V, and (c) an RC delay has run since both held: Rd (rhigh) into Cd (2 pF MIM), 0.31 / 0.62 / 1.15 us at fast_hot / tt / slow_cold after vcc passes its sense on a 100 ns ramp (bias_ok 392 / 711 / 1247 ns after the ramp's start, startup_core bench). The delay also waits for the core's bias: if_net's gate networks (the same rhigh and MIM, 49-142 ns) start from 0 V at a power-up, and must stand within 0.8 mV (gm gates) and 11 mV (aux gates) of their operating point when the search starts 31 clock periods later; the delay puts the search about 8 of their time constants after the ramp. (a) and (b) reach the vdd domain only as NMOS gate voltages below 0.7 V, so neither rail at 0 V forward-biases a junction to the other. Loss of either condition discharges the RC at once.

Supply (DC, outputs into their consumers' diodes): vcc 1.63 mA at tt (1.37 slow_cold, 1.96 fast_hot): PTAT core, start-up sense and vcc sense ~0.1 mA, CTAT unit 0.05 mA, seven ~100 uA outputs 0.7 mA, DAC reference ~0.8 mA (replica bias 0.1, step 0.1, pair 0.4, mirrors 0.2 mA); vdd ~3 uA (bias_ok high) besides the two DAC references it sinks (~91 uA each).

## 2. LO buffer (lo_buf)

The block's ports, as its subcircuit line in `cells/lo_buf.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vss | supply | HBT rail, ground |
| inp, inn | in | LO, 50 ohm per leg on chip |
| outp, outn | out | to the quad bases, AC-coupled |
| en | in | vdd logic, high = on; low mutes the core |
| ib | in | 100 uA from the bias block's bandgap share, diode near 0.95 V |

npn13G2 CML pair, rppd load with series shunt-peaking inductor, outputs AC-coupled (MIM) into the quad bases, whose DC bias is the core's Vbe replica. Tail from a degenerated npn mirror of ib (100 uA sourced by the bias into the diode held here). en (vdd logic level, high = on) gates a 160/0.13 um NMOS switch under the tail's degeneration (about 21 ohm of rppd over a Ron of about 3 ohm: the switchless mirror's 24 ohm); en low opens the tail's emitter, which turns the tail off and mutes the core (its quads then get no LO), while the base network stays biased, so the unmute waits only for the switch's gate. The two lo_bufs' gates (about 0.9 pF with the wire) are the load of the top's mute driver, a kit buf_4 into an inv_16. Cross-coupled dummy npn13G2 (emitter tied to base) neutralise the pair's Cbc, so that the LO which reaches the quad bases in mute stays > 42 dB below the on-state swing (design review T4; lo_buf bench, schematic: -65.6 / -63.0 / -73.6 dB at tt / slow_cold / fast_hot, -56.7 dB at the worst crossing, ss at 105 C with low supplies).

ib takes the bias block's bandgap share, about 7/8 Vbe/R1 and 1/8 PTAT, so the swing at the bases holds over corners (lo_buf bench: 0.856 / 0.864 / 0.817 Vpp differential at tt / slow_cold / fast_hot, 0.512 at ss 105 C with low supplies). Supply from vcc: 3.96 mA at tt (lo_buf bench: the tail, about 3.86 mA, and the input common-mode divider's 0.1 mA); the 0.1 mA reference comes in through ib from the bias block. Muted: the divider and the reference only.

## 3. Replica LO path (lo_rep)

The block's ports, as its subcircuit line in `cells/lo_rep.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vss | supply | HBT rail, ground |
| inp, inn | in | LO, in parallel with lo_buf (no termination here) |
| outp, outn | out | to the detector's gate coupling capacitors |
| ib | in | 100 uA PTAT from the bias block, diode near 0.99 V (tt) |

The detector's LO passes copies of the stages that the leakage passes, so that its axis follows the leakage over corners:

1. a scaled copy of lo_buf: npn13G2 CML pair, rppd load with series shunt peaking, degenerated tail mirror and neutralising dummies, at 0.7 mA (lo_buf: 4 mA), no mute; it limits, as lo_buf;
2. a copy of the detector's tap stage, run in its linear region: the same 30 fF input coupling, npn13G2 Nx=1 pair and Nx=1 cascodes (bases at vcc), an ind_q10 resonant load of the same kind as the detector's; 1.1 mA (detector: 1.6 mA). Its input is attenuated (30 fF into a 30 fF shunt) to 28 mV peak per side at tt (1.1 Vt: its fundamental about 12% under a linear pair's, 15% at fast_hot), so its phase is the tap's near small signal, not a limiter's;
3. the output tank's phase: the leakage current develops rf+- across the core's L-match (shunt ind_q10 lval to vcc, series MIM cser into 50 ohm, and the collector capacitance c_rf of the quads, the detector and the wiring), whose phase theta_load is near 0 with the values below (a 21 degree lag with the first match, 500 pH and 35 fF). A series RC after the tap copy cannot give such a lag without loading the tank (the gate network is its capacitance) and rotated the axis the wrong way; the copy's tank is tuned instead (ltc = 0.89 nH, below the node's resonance near 1.05 nH) so that the whole replica matches the leakage path at tt in the det_axis bench (0.97 nH with the first match). The tank then moves with capacitance as the detector's tap tank does (both about 2 degrees per % of C, same sign in the axis), not as the L-match does.

The tap-copy tank drives the detector's 100 fF gate coupling caps through 20 ohm of wiring isolation; 0.43 Vpp differential reaches the gates at tt (gate_i_vpp, same run; their DC is the detector's). Inputs sit in parallel with lo_buf's on the LO lines: no termination here, only a 5k bias to a common mode that copies lo_buf's (0.83 vcc), so the 50 ohm match is lo_buf's alone.

ib is PTAT (four of the bias block's constant-gm units, as the detector's): the CML copy's swing (I x rppd) grows with T as the detector switches' subthreshold slope n kT/q does, which sets the gate swing that their conversion needs, and the tap copy's gm (I/Vt) holds, as the detector tap's. lo_rep's output at the detector's LO pins (rep_i_vpp): 0.52 / 0.31 / 0.85 Vpp differential at tt / slow_cold / fast_hot, 0.41 at ss, 105 C, low supplies (noise bench, schematic, runs/noise_lo_path_after.txt). Supply (tt, det_axis): 1.65 mA (0.7 mA CML tail, 1.1 mA tap copy less the shared reference, 20 uA divider).

Parameters: lval, cser (the core's L-match, 350 pH and 100 fF as in core_cg; not final) and c_rf (estimated collector capacitance at rf+-) give theta_load below for reference; ltc is the tap copy's inductor, tuned at tt against them: re-tune it in det_axis when the match is final.

## 4. IF network (if_net)

The block's ports, as its subcircuit line in `cells/if_net.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vss | supply | HBT rail, ground |
| inp, inn | in | IF pads (AC-coupled, high impedance) |
| gp, gn | out | gates of the core's NMOS transconductors |
| ap, an | out | gates of the core's PMOS auxiliary devices |

Both pairs of gates get the IF in phase through their own MIM coupling capacitors, and their DC from a gate-bias replica. NMOS: diode-connected sg13_lv_nmos, 1/28 of a transconductor, fed from vcc by an rppd resistor (TC1 +170 ppm/K), so the transconductor runs at a fixed 28 x the replica's current. PMOS: diode-connected sg13_lv_pmos, 8/7 of an aux device, drawing its current to vss through an rhigh resistor; the aux devices run at the replica's current density in weak inversion. rhigh's TC1 of -2300 ppm/K raises that current when hot, where the aux's gm3 per uA falls. The gate networks, from an AC run of the I channel's if_net into the core (the if_net_ac deck, runs/if_net_ac.txt: schematic blocks with the extracted core, LO off), are these (tt / slow_cold / fast_hot):

- gm gates: 2.5 pF against the NMOS gate's 0.09 pF, bias resistors 35.6 kOhm: 96.98 / 97.21 / 96.67% of the differential IF at 100 MHz; tau = 87 / 139 / 49 ns, high-pass corner 1.8 / 1.1 / 3.3 MHz.
- aux gates: 5 pF against the PMOS gate's 0.13 pF, bias resistors 17.7 kOhm (half the gm branch's for twice its capacitance): 98.22 / 98.36 / 98.04%; tau = 89 / 142 / 50 ns, corner 1.8 / 1.1 / 3.2 MHz. With one time constant in both branches the IF reaches a side's two gates with one phase, and at a power-up both settle within bias_ok's delay.

(2 pF on the gm gates gave 95.5 / 95.9 / 95.1%, too close to the plan's 95% floor for if_net.) The benches start both branches at their steady state (benches/lib/sources.sp, gen_if: each tone switches on at a peak, design review R7). Input at 100 MHz, the same run: 40 kOhm per side to vss in parallel with the two coupling branches, 13.8 / 15.8 / 10.5 kOhm differential. Supply: 0.10 mA (NMOS replica) + 0.01 mA (PMOS replica) from vcc.

## 5. Mixer core (core)

The block's ports, as its subcircuit line in `cells/core.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vss | supply | HBT rail, ground |
| gip, gin, gqp, gqn | in | NMOS transconductor gates, I and Q (from if_net) |
| aip, ain, aqp, aqn | in | PMOS auxiliary gates, I and Q (from if_net) |
| loip, loin, loqp, loqn | in | quad bases, LO AC-coupled from lo_buf; DC set here |
| eip, ein, eqp, eqn | inout | emitter nodes e*, the IF current inputs of the quads, for the trim DACs |
| rfp, rfn | out | open collectors of both cells, summed |

Each cell: an npn13G2 switching quad on two sg13_lv NMOS transconductors (gates gip/gin, gqp/gqn), with an sg13_lv PMOS auxiliary device on each transconductor drain (gates aip/ain, aqp/aqn): complementary derivative superposition with pre-distortion (C.-W. Byeon, "A 28 GHz Highly Linear Up-Conversion Mixer for 5G Cellular Communications", Technologies 12(3), 35, 2024, Section 2, Figure 4). The NMOS sits past its gm3 zero (gm3 < 0); the PMOS, in weak inversion, adds gm3 > 0 on the same node, cancelling the NMOS's gm3 and pre-distorting against the quad's. Signal: the IF drives gip and aip in phase (and gin, ain), so both devices raise the quad current together: gm per side = gm(NMOS) + gm(PMOS).

Emitter nodes eip/ein/eqp/eqn are the IF current inputs of the quads, exposed for the trim DACs. Target 0.5 V: the quad bases are biased by a Vbe replica (qrep) standing on a vcc divider node (nx), so e* = nx + Vbe(replica) - Vbe(quad) follows no absolute Vbe. e* also carries a share of the LO amplitude, which the replica does not see: 0.517 V at tt, but 0.44 V (slow_cold) and 0.62 V (fast_hot) in core_cg, outside 0.5 +- 0.05 V (open; see the design notes). LO arrives AC-coupled (the lo_buf holds the coupling capacitors); the base DC is set here through rbb*. Collectors of both cells are summed on rfp/rfn (open collectors; the load's shunt inductors to vcc carry the DC).

The quad devices are named q<cell><n> for the common-centroid drawing, cell i or q, with n as this table gives:

| n | collector | base | emitter |
|---|---|---|---|
| 1 | rfp | lo+ | e+ |
| 2 | rfn | lo- | e+ |
| 3 | rfn | lo+ | e- |
| 4 | rfp | lo- | e- |

Supply: 5.0 mA per cell from vcc at tt (2 x 2.65 mA transconductors less the DAC's 0.35 mA common-mode current from vdd), of which 0.27 mA is each cell's share of the base bias.

## 6. Trim DAC (trim_dac)

The block's ports, as its subcircuit line in `cells/trim_dac.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vdd, vss | supply | output switch wells on vcc; units and bias on vdd; ground |
| b0 .. b6 | in | vdd logic, two's complement, b6 the sign bit, b0 the LSB |
| outp, outn | out | into e+ and e- of one Gilbert cell (0.5 V) |
| ib | bias | cascode gate; the bias block sinks the DAC reference out of it |

The units and the bias run from vdd. The bias block sinks its DAC reference out of this pin through rc and the PMOS reference md1 (35 units) with its cascode md2 (35 cascode units, gate on the ib pin): a wide-swing cascode mirror, so md1 sits at the units' Vsd (0.2-0.3 V) and every unit source mirrors it within 0.3% (as a plain diode at its own Vsg, md1 gave units 3.4-6.0% low, lowest at ss MOS). That reference is not a bias current but 3/8 of the current difference of a replica of the core's NMOS transconductor driven by a fixed step Vs (a resistor ratio of a junction voltage, see bias): ~91 uA at tt, so one unit is ~2.6 uA (dac bench, outputs at 0.5 V) and tracks gm x Vs (design review T3).

Transfer: I(outn) - I(outp) = 2 x code x Iu, code = -64 b6 + 32 b5 + ... + b0. Bits 0..5 (2^k units) steer to outn when high, to outp when low; bit 6 (64 units, weight -64) steers to outp when high. One fixed unit always flows into outp. Code 0 then gives zero differential current; every code keeps 128 units (~0.3 mA) of common-mode current. LSB: 2 Iu over the core's differential transconductance from the IF pads (16.5 mS at tt with the aux devices, if_net's coupling and the quads). The dac bench (signoff sim, schematic blocks with the extracted core) gives 0.276 / 0.276 / 0.265 mV at slow_cold / tt / fast_hot, range 17.37 / 17.39 / 16.68 mV IF-referred, and over the six crossings of the specification's ranges 0.255 mV (ss, 105 C, low supplies: range 16.09 mV) to 0.299 mV (ff MOS with wcs passives) (runs/dac_noise_crossings.md). The window is narrow: range >= 16 mV asks LSB >= 0.254 mV, so the LSB may spread 18% in all; it spreads 17%. What moves it (dac bench operating points): the quads' emitter impedance takes 7-34% of the transconductor's current away from the collectors (13.5 mS at ff MOS with wcs passives and HBT), but it takes the same share of the DAC's current, so the LSB sees only the difference between DC and 100 MHz there (+1.9 to +6.7%, highest with wcs HBT); if_net's coupling (0.966-0.974) and the aux devices (+-0.3%) barely move it; the replica's drains sit 17 mV over e* at wcs HBT and 31 mV under at bcs (+-1%); the bias block's NMOS sink at the DAC's ib pin voltage (-6 / +6% at slow_cold / fast_hot against tt, which the CTAT Vs balances) and Vs's own process spread (+-1.4% at 27 C) are the rest. With outn on e- (and outp on e+), a positive code acts like a positive IF offset on (gp - gn): it takes current from the e- side of the quad, as a lower gate voltage on gn would.

Unit: current source L = 1 um, W = 2 um (gm/ID 9.7, WL 2 um^2 for matching; Vdsat 0.2 V), cascode L = 0.3 um W = 2 um at gm/ID 15, switches L = 0.13 um sized for a Vds under 30 mV. Headroom: rc drops 0.2 V so the current sources keep Vsd 0.3 V; the outputs work down to vdd - 0.45 V (cascode Vsd 0.1 V at the edge). Wells: current sources, cascodes and the bias devices in the vdd well; the output switches in a well on vcc. During power-up, in either rail order and with both rails ramped together, the cascodes' drains can rise above the vdd well and forward-bias their junctions to it: the vdd supply must accept current from vcc while the rails come up. Logic inputs through the kit's buffer and inverter cells (complementary switch gates). Supply: ~0.3 mA units + ~0.09 mA bias from vdd (tt).

## 7. Leakage detector (detector)

The block's ports, as its subcircuit line in `cells/detector.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vdd, vss | supply | HBT rail, MOS rail, ground |
| rfp, rfn | in | the core output (tap amplifier input) |
| loip, loin, loqp, loqn | in | replica LO from lo_rep I and Q (mixer gates, AC-coupled) |
| outip, outin, outqp, outqn | out | DC outputs of the I and Q mixers, to the comparators |
| ib | in | 100 uA from the bias block into the diode qd (about 0.85 V) |
| en | in | vdd logic, high = the tap biased (while the calibration runs); low opens the tap's tail |

rf+- --C_in--> npn13G2 cascoded tap pair, resonant load (ind_q10 1.1 nH || 2 kohm, tuned with the mixers' input at f_LO; about 5x from rf+- to the tap output at tt) --C_c--> two double-balanced passive sg13_lv NMOS mixers (I: gates from loip/loin, Q: gates from loqp/loqn, AC-coupled) --R_f--> C_d: DC outputs outip/outin and outqp/outqn for the comparators. Gain from the LO-frequency amplitude at rf+- to the DC output (det_gain, noise bench with lo_rep on the LO lines, schematic, runs/noise_lo_path_after.txt): 2.94 / 2.32 / 3.20 V/V at tt / slow_cold / fast_hot and 2.09 at ss, 105 C, low supplies, so the output capacitor's kT/C is referred to rf+- divided by 2-3; tau_det = 2 (R_f + mean switch resistance + tap source) C_d, 3.26 ns at tt (detstep). The tap tank's phase at f_LO is part of the detector's axis; lo_rep carries a copy of this tap stage (same pair and cascode, an ind_q10 tank of the same kind) so that its LO follows it over corners.

Bias: ib (100 uA sourced by the bias block) into the diode qd (about 0.85 V). An npn copy draws 100 uA from a vcc PMOS mirror, which feeds

- the tap's base-bias replica qr + r_rep: V(nbb) = Vbe(0.1 mA) + 0.1 mA * r_rep; the pair's emitters sit on r_tail (about r_rep/20), so the tap current tracks ib and Vbe over temperature;
- the mixer bias: 20 uA through the diode-connected switch replica mnr (gate ng) into r_m (node nvm). nvm (about 0.65 V) is the DC level of every mixer node and so the comparators' input common mode; ng = nvm + Vgs(replica at the switches' current density): a threshold-tracking gate bias that sits the switch gates at the edge of conduction, so each switch conducts for about half an LO period whatever the LO amplitude; the conversion still needs a gate swing of several n kT/q, which lo_rep's PTAT bias keeps in proportion (section 3).

Supply: vcc 1.68 mA at tt (tap about 1.5 mA, mirrors and replicas 0.2 mA; ib not included), vdd none (the outputs load it with nothing; the comparators' gates take no DC).

Enable: en (vdd logic) gates an 80/0.13 um NMOS under the tap's tail resistor (Ron about 6 ohm, r_tail shortened to keep the switchless tail's current within 1%). The tap is biased only while the calibration runs. With en low the tail is open: the pair's emitters float to 0.5-0.7 V at nA (detector alone, operating point at the three corners), so the tap carries no diffusion charge or base current, and its junctions are no longer a nonlinear load on rf+-. Biased, they put third-order products on the load about 20 dB over those of the aux-cancelled core (aux bench, tt). The bases stay at nbb, every device stays within its ratings, and the tap's 1.5 mA is saved. The mixers' bias and lo_rep keep running.

## 8. Comparator (comparator)

The block's ports, as its subcircuit line in `cells/comparator.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vdd, vss | supply | MOS rail, ground |
| inp, inn | in | the detector's DC outputs, common mode 0.54-0.80 V over the corners and crossings (0.69 V at tt) |
| clk | in | strobe: high evaluates |
| az | in | auto-zero, while the core is muted and clk is low |
| outp, outn | out | SR latch outputs; outp = 1 when v(inp) > v(inn) at clk's rising edge |
| ib | in | 100 uA PTAT from the bias block (75-148 uA over the corners and crossings) into the diode xmnd (about 0.5 V) |

The signal passes, from inp/inn:

1. stage 1: resistively loaded NMOS pair with PMOS bleeds (0.45 ib into each load node), so the 4.7 kohm loads carry about 0.6 of the pair's current and drop 0.25-0.45 V: the pair keeps Vds >= 0.2 V with its inputs at the detector's common mode, and the gain (gm x 4.7k) from the detector's outputs is 5.2-7.6 over the locked corners and the six crossings with the bias block's current (6.9 at tt; noise bench, runs/dac_noise_crossings.md); without the bleeds the pair fell to Vds 0.04-0.08 V at ff MOS with wcs passives and at ss, 105 C, low supplies (gain 4.2 and 0.8). Outputs pop/pon; its 200 fF per side is the chain's dominant pole (the noise bench reads pop/pon);
2. series storage caps cs1/cs2 (700 fF), then stage 2: resistively loaded NMOS pair, gain 2.9-4.6;
3. series storage caps cs3/cs4 (700 fF), then stage 3: a copy of stage 2, outputs q3p/q3n;
4. StrongARM latch, DC-coupled (clk high evaluates), inverters, NOR SR latch, outp/outn.

Preamp gain (input to the latch's gates) 47 (fast_hot), 97 (tt), 192 (slow_cold), measured before the bleeds and not re-measured; step response to 63 % in 1.7-2.1 ns. outp = 1 when v(inp) > v(inn) at the rising edge of clk; the SR latch holds the decision while clk is low. Auto-zero (az high, core muted, clk low): PMOS switches tie each stage-2 and stage-3 gate to its own drain. Each stage then sits at its diode-connected operating point, and each pair of storage caps holds the previous stage's output offset (the detector's offset included) on one plate and the next stage's own offset, reduced by (1 + A), on the other. Not stored: stage 2's offset / (1 + A2) and stage 3's / (1 + A3) A2, divided again by A1 at the input, and the latch's offset divided by the whole preamp gain. Kickback: the latch hangs on stage 3's driven outputs (3.4 kohm), not on a floating node; the floating gates see it only through stage 3's Cgd (a few fF against 700 fF). The diode connection sets the floating nodes' common mode at every az (0.75-0.90 V), so the latch's gates sit at a defined level at every corner. (A first version hung the latch pair on the floating storage nodes: its gate charge pulled them 0.28 V down at each strobe; see the design notes.) Bias: ib (100 uA sourced by the bias block) into the diode xmnd (about 0.5 V); xmnb mirrors 0.45 ib into the bleeds' PMOS diode. vdd: 0.66 mA at tt before the bleeds (three tails of 0.2 mA, 0.63-0.68 mA over corners), about 10 uA more while strobing once in eight cycles; the bleeds add their diode branch, 48 uA at tt (operating point; the bleeds themselves take their current out of the loads' share), about 0.71 mA in all (not re-measured on a transient).

## 9. Top level (iris_upmix)

The top level's ports, as `cells/iris_upmix.spice` orders them, are these:

| port | direction | what |
|---|---|---|
| vcc, vdd, vss | supply | 1.71-1.89 V HBT rail; 1.14-1.26 V MOS and logic rail; ground |
| lo_ip, lo_in, lo_qp, lo_qn | in | LO in quadrature, 24.125 GHz, 0 dBm per phase, 50 ohm per leg |
| if_ip, if_in, if_qp, if_qn | in | IF I and Q, AC-coupled, high impedance |
| rf_p, rf_n | out | open collectors into the L-match load |
| clk, rst_n | in | 250 MHz clock; reset, active low |
| load_en, load_i6..0, load_q6..0 | in | test mode: load trim codes (two's complement) |
| cal_done, code_i6..0, code_q6..0 | out | calibration done; trim codes read back |

The top level includes the leaf blocks (one file each; signoff replaces them with its own copies of the listed cells, a plain ngspice run reads them through `cells/iris_upmix_leaves.spice`) and runs the calibration logic (`rtl/iris_cal.sv`, compiled to build/rtl/iris_cal.vvp by `make rtl`) in ngspice's d_cosim through bridges of 30-40 ps edges into the kit's standard cells on vdd. Inter-block wiring is estimated with the kit's cparasitic on each net (dropped once drawn). The detector's en is a kit nor2_1 of the logic's cal_done and load_en: the tap is biased from reset until cal_done, and unbiased in operation and in test mode.

## 10. Calibration logic (iris_cal)

The module's ports are these:

| port | direction | what |
|---|---|---|
| clk | in | 250 MHz clock |
| rst_n | in | asynchronous reset, active low |
| bias_ok | in | asynchronous, from the bias block |
| cmp_i, cmp_q | in | comparator decisions (SR latch outputs) |
| load_en, load_i[6:0], load_q[6:0] | in | test mode: codes loaded from outside |
| code_i[6:0], code_q[6:0] | out | trim codes, two's complement |
| mute | out | high = core muted (lo_buf en is its inverse) |
| az | out | comparator auto-zero |
| strobe | out | comparator clock |
| cal_done | out | codes final |

Start-up LO-leakage calibration of the I/Q mixer: a parallel successive-approximation search on the I and Q trim codes, one redundant decision per axis, sub-binary weights 28 16 12 8 5 3 2 1 (sum 75 covers +-64 LSB with 11 LSB of redundancy, which absorbs the detector's cross-axis rotation and comparator noise).

The sequence runs on the 250 MHz clock, its cycles counted from the later of reset release and bias_ok rising:

| cycles | phase | controls |
|---|---|---|
| 0..15 | bias_ok must hold (2 of these cycles are the synchroniser) | mute = 1 |
| 16..23 | mute and az: the comparators store their offsets | mute = 1, az = 1 |
| 24..31 | unmute, the detector settles | mute = 0 |
| 32..95 | 8 decisions of 8 cycles each: new trial codes at cycle 0, strobe (comparator clock) high in cycle 7, the decision taken at the edge that ends cycle 7 | strobe in cycle 7 of each |
| 96 | codes final | cal_done = 1 |

Comparator sign convention: cmp high means the residual (untrimmed leakage plus the DAC's contribution, projected on that axis by the detector) is positive, so the code steps DOWN by the decision's weight; cmp low steps it UP. The benches and the top netlist wire the detector and comparator polarity to match (a positive code adds positive leakage on its axis).

Trial and final codes live in a 9-bit signed accumulator and are saturated to [-64, +63] at every step, so a search that runs into an end of the range stays there and never wraps.

bias_ok: loss of bias_ok before cal_done restarts the whole sequence (codes back to 0); after cal_done the codes and cal_done are kept through any loss of bias_ok, and only rst_n recalibrates (a supply dip must not recalibrate on a live IF).

load_en (test mode) overrides the codes with load_i/load_q, unmutes the core and holds az and strobe low; the search state underneath is unchanged.

cmp_i/cmp_q come from the comparators' SR latches, which resolve within a fraction of the strobe cycle and hold their value while strobe is low; they are sampled once per decision, at the edge that ends the strobe cycle.

## 11. Logic bench (tb_iris_cal)

A self-checking bench of iris_cal around a behavioural model of the analog loop. The loop model, in LSB at the detector input: leakage e = untrimmed offset + code, per axis (a positive code adds positive leakage); detector I reads e_i cos(th_i) + e_q sin(th_i), detector Q reads e_q cos(th_q) + e_i sin(th_q) (th_i = -th_q is a pure rotation of the detector axes; other pairs rotate each DAC vector alone); comparator: cmp = (reading + noise) > 0, noise Gaussian of SIGMA LSB rms from a seeded generator, decided at the rising edge of strobe, held by the SR latch until the next strobe.

Checks: a grid of offsets over +-64 LSB and rotations up to +-15 degrees; the ends of the range; in every grid and range case, each decision's codes against a reference search with the plan's weights (28 16 12 8 5 3 2 1, saturated to [-64, +63]) fed the same comparator decisions; bias_ok low, late and glitching, before and after cal_done; load_en; reset recalibrates; a reset test that counts unknown outputs. Listed misses: each file named by a plusarg +case0=PATH, +case1=PATH, ... (tests/cases) is one single pass of the search; its residue is printed as a listed miss and not counted in failures. A file that can't be read or parsed, or a search that does not finish, is a failure. Prints: failures = N, worst_residue_lsb = X (rotations to 15 deg), worst_residue_10deg_lsb = X, reset_unknowns = N, cal_cycles = N, listed_misses = N, listed_passes = N, and the counts.

`make logic-bench` builds and runs it, with the listed cases of design review R1 from tests/cases as plusargs.

## 12. Layout of the core

`layout/core.py` writes build/gds/core.gds (`make layout`). The npn13G2 is the kit's own cell from sg13g2_pr.gds; the MOS devices, rppd resistors and MIM capacitors are the kit's PCells (KLayout library SG13_dev), each written by layout/pcell.py under $PYTHON_EXE, one PCell a process. All wiring is hand placed here.

The floor plan puts the rf+- axis at x = 0, with the Q cell the I cell mirrored about it; its rows, in um, are these:

| y (um) | what |
|---|---|
| 8 .. 4.5 | rfp, rfn buses (Metal3), joined on the axis, where their ports are |
| 0 | quad row, per cell D q1 q2 q3 q4 D from the outer edge (npn13G2, pitch NPN_PITCH): rfp on the outer pair, rfn on the inner pair (common centroid of the two collector nets), e+ on the outer half, e- on the inner half (each half the mirror of the other), lo+ and lo- alternating; D: dummies, C, B and E tied together |
| -5 .. -7 | lo+, lo- buses (Metal3); the base resistors rb at the outer end |
| -10 | e+ / e- bus (Metal3), one track, each half under its own pair |
| -12 .. -28 | the transconductor (NMOS) and the aux (PMOS, AUX_ROWS rows in parallel) of each half, centred under it; each half's e node runs down a Metal4 spine to their drains; sources on Metal1 to their tap strips (vss, vcc), which run across the whole core |
| -29.5 | bb bus (Metal4) |
| below -31 | Vbe-replica base bias on the axis: qrep, rrep, rda, rdb and the two MIM caps |

Metal1/2 carry the device straps; Metal3 the horizontal buses; Metal4 the emitter drops, e spines and bb.

`layout/merge_fingers.py` merges the finger-by-finger MOS devices of an extracted netlist into one multi-finger device each (`make extracted`). Magic extracts every gate stripe of a PCell as its own device (336 sg13_lv devices for the core's 8 multi-finger ones), which doubles a core_cg run. Fingers with the same gate, bulk, model and finger size and the same pair of source/drain nets are written as one device with ng = the number of fingers, w = the sum of their widths, and the junction areas and perimeters summed per node (a finger drawn the other way round gives its drain area to the source node). Every other line, each capacitor among them, is kept as it is.
