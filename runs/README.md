# runs/

Runs outside CI on the whole circuit (the core drawn and extracted wherever a bench holds it), with
signoff's own output. "Generated" files are written by the command named; "by hand" files are not.

| File | What it holds | Written by | Kind |
|---|---|---|---|
| crossings.toml | the two passives-against-transistors corners (ss_mos_bcs, ff_mos_wcs) for `make crossings` | by hand | configuration |
| crossings.md | each block's shortest bench at the six crossings, on 8859621 (the clean-clone CI's circuits and benches, d7cf94f); below the rule, the verdict per crossing | `python3 tools/crossings.py --benches lo_buf,dac,core_cg,mute,noise,startup --parallel 3 -j 1` (`make crossings` without the model bench), then the last section by hand | generated, last section by hand |
| crossings_model.md | the model bench (detector axes against the DAC vectors, calibration, linearity) at the six crossings, nominal circuit (no samples), on an earlier tree (before the mute, DAC and comparator mends) | `python3 tools/crossings.py --benches model --parallel 3 --out runs/crossings_model.md` (`make crossings-model`) | generated |
| mismatch_corners.txt | core_offset and cmp_offset, 10 fixed-seed samples at slow_cold and fast_hot | `signoff sim signoff/iris_upmix.toml core_offset cmp_offset --corner slow_cold,fast_hot --samples 10 -j 1 --out build/mismatch_corners` (`make mismatch-corners`' command, one core) | generated |
| det_mismatch.toml | the det_axis bench and its rows (rotation within 10 degrees per axis, the plan's budget), samples = 10, tt; includes signoff/iris_upmix.toml | by hand | configuration |
| det_mismatch.txt | the detector's axes over fixed-seed mismatch samples at tt | `signoff sim runs/det_mismatch.toml det_axis --corner tt --samples 6 -j 2 --out build/det_mismatch` (the command is also its first line) | generated |
| det_mismatch_fast_hot.txt | the detector's axes over 2 fixed-seed samples at fast_hot | `signoff sim runs/det_mismatch.toml det_axis --corner fast_hot --samples 2 -j 2 --out build/det_mismatch_fast_hot` (also its first line) | generated |
| r3_codes.txt | design review R3: the whole circuit at fast_hot with codes +60 / -60 (top was a plain deck then; it is now a command whose codes come from --at when given) | `signoff sim signoff/iris_upmix.toml top --corner fast_hot --at code_i=60 --at code_q=-60 --out build/r3_codes` (`make r3-codes`' command) | generated |
| r5_unmute.txt | design review R5: the mute bench at slow_cold with en rising again at 5.24 ns | `signoff sim signoff/iris_upmix.toml mute --corner slow_cold --at mute_ns=3 --at t_end=8n --out build/r5_unmute` (`make r5-unmute`' command) | generated |
| lo_buf_tail_switch.txt | the lo_buf bench with a tail switch tried in lo_buf (commit d9d14a4, since taken out), at ss_hot_low, ss_mos_bcs and the locked corners | the commands it lists, each above its output | generated, with a header by hand |
| r5_unmute_tail_switch.txt | R5's run with that tail switch in place: the post failed (the LO did not settle within the record) | `make r5-unmute`'s command, as listed in its header | generated, with a header by hand |
| lo_buf_mute_driver.txt | lo_buf's NMOS tail switch with the top's buf_4 / inv_16 mute driver (kept): lo_buf and mute at the six crossings and the locked corners, R5, core_cg and top at the locked corners | the commands it lists, each above its output | generated, with a header by hand |
| dac_noise_crossings.md | the DAC's cascoded reference mirror and the comparator's stage-1 bleeds (kept): dac and noise at the six crossings and the locked corners, with the trace of both misses | the commands it lists, each above its output | generated, with notes by hand |
| core_crossings.md | the core with a PMOS cascode under each aux device (tried, not kept: the aux bench's OIP3 gain fell to 4.40 dB) and the e* servos: core_cg, dac, mute, aux, model and top runs with it | the commands it lists, each above its output | generated, with notes by hand |
| bench_times.md | each bench once at tt with its CPU time, and what CI's runs of it cost (d7cf94f's benches; its line of the model bench with two samples failed: that run and the model's tt run shared one output folder, which signoff empties first, a fault of the tool mended since and not run again) | `python3 tools/bench_times.py --parallel 5` (`make bench-times` runs it with 4) | generated |
| startup_core_before.txt | the power-up bench (startup_core) and its rows on the circuit before their mend (commit 6bee146: if_net's aux bias resistors 70.6 kOhm, bias_ok's Cd 1 pF): all three rows missed at every corner | the command it lists, in a worktree of 6bee146 with this tree's bench, iris/startup.py and configuration copied in | generated, with a header by hand |
| startup_core_ramps.txt | the power-up bench with rail ramps of 1, 2, 5 and 20 us at the three corners | the command it lists | generated |
| startup_sens.toml | the sensitivity bench (tools/startup_sens.py) and the if_net_ac deck, with rows that hold each sensitivity to what the power-up rows assume; includes signoff/iris_upmix.toml | by hand | configuration |
| startup_sens.txt | the calibration's code move per mV of aux-gate, gm-gate and e* error, ten fixed-seed samples at tt | `make startup-sens` (its second command, the first line) | generated |
| if_net_ac.txt | if_net's gate networks with the core's gates as load: IF share, time constants, input impedance, at the three corners | `make startup-sens` (its first command, the first line) | generated |
| startup_sens_before.txt | the first run of the sensitivity bench, on the circuit before the mend, with placeholder limits on its rows | the command it lists (the tool as it was then) | generated, with a header by hand |
| crossings_startup.md | the power-up bench (startup_core), bias's start-up and core_cg (if_net's gate networks) at the six crossings, on this tree: the startup rows met everywhere; core_cg's misses are the pending e* and aux-|Vds| ones | `python3 tools/crossings.py --benches startup_core,startup,core_cg --parallel 2 -j 1 --out runs/crossings_startup.md` | generated |
| noise_lo_path_before.txt | the noise bench with the detector's LO from lo_buf and lo_rep on the LO lines, on the circuit before lo_rep's mend (bias block's lo_buf mix, 45 fF attenuator shunt): noise_hot_low missed at ss and tt | the command it lists | generated, with a header by hand |
| noise_lo_path_after.txt | the same bench on the mended circuit (lo_rep on PTAT units, a 30 fF attenuator shunt): noise and noise_hot_low met | the command it lists | generated, with a header by hand |
| aux_loaded_before.txt | the aux bench with its chains loaded as in the top netlist (trim DACs, detector with lo_rep), on the circuit before the mend: oip3_aux missed | the command it lists | generated, with a header by hand |
| aux_loaded_after.txt | the same bench on the mended circuit (the detector's tap unbiased after the calibration): oip3_aux met | the command it lists | generated, with a header by hand |
| aux_loaded_variants.txt | scratch variants of the loaded aux bench at tt (without the detector, the detector unbiased, the DACs replaced by ideal currents or behind series resistors, the aux current re-tuned), each variant's first output line | signoff sim of scratch copies of benches/aux.sp, not kept; the variants are described above each line | collected by hand |
| core_offset_40.txt | core_offset over 40 fixed-seed samples at tt, on this tree and on the tree before lo_rep's PTAT bias: the same spread, one sample beyond the row's 50 LSB here | the commands it lists | generated, with a header by hand |
| README.md | this list | by hand | |

The make targets' own commands were run directly, so that `make` did not rebuild the layout and its
plot first (build/extracted was already built from this commit's layout).
