# iris_upmix -- 24.125 GHz I/Q up-conversion mixer with LO-leakage calibration, IHP SG13G2.
#
#   make top     the main job: the whole circuit on transistors at the typical corner, printing its figures
#   make test    what CI runs: unit tests, the logic's build, and `signoff run` on every configuration
#   make gmid    gm/ID sizing tables from the kit's models (build/gmid/)
#   make layout  the drawn I and Q core: build/gds/core.gds and doc/core_layout.png
#   make extracted  the core's extracted netlist that the configurations simulate (multi-finger MOS merged)
#
# Longer runs outside CI, their results committed under runs/ (failures too):
#   make crossings          each block's shortest bench at the crossings of the ranges (runs/crossings.md)
#   make crossings-model    the model bench at the crossings (runs/crossings_model.md)
#   make mismatch-corners   the mismatch rows at slow_cold and fast_hot (runs/mismatch_corners.txt)
#   make r3-codes           the whole circuit at fast_hot with codes +60 / -60 loaded (runs/r3_codes.txt)
#   make r5-unmute          the LO's return after the mute, at slow_cold (runs/r5_unmute.txt)
#   make bench-times        each bench's CPU time at tt and what CI's runs of it cost (runs/bench_times.md)
#   make startup-sens       the codes per mV of core-bias error over the mismatch samples, and if_net's
#                           gate networks (runs/startup_sens.txt, runs/if_net_ac.txt)
#
# Every ngspice run is single-threaded (signoff sets num_threads=1).

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps top test unit rtl model-va gmid signoff clean logic-bench flow layout extracted crossings crossings-model mismatch-corners r3-codes r5-unmute bench-times startup-sens

all: test

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@for tool in ngspice iverilog vvp openvaf signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@touch $@

deps: build/.deps

# The calibration logic, compiled for Icarus and ngspice's d_cosim.
rtl: build/rtl/iris_cal.vvp
build/rtl/iris_cal.vvp: rtl/iris_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The complex-envelope model, compiled by OpenVAF for ngspice (pre_osdi in the model's decks).
model-va: build/models/iris_upmix.osdi
build/models/iris_upmix.osdi: models/iris_upmix.va
	@mkdir -p build/models
	openvaf $< -o $@

# The logic's self-checking Icarus bench (behavioural loop: offsets, rotations, noise,
# saturation, bias_ok and load_en cases, each decision against the plan's search) and its reset
# test; prints failures and reset_unknowns. Design review R1's two 25-degree cases run as single
# passes from tests/cases and are printed as listed misses, apart from the failures.
LOGIC_CASES := +case0=tests/cases/r1_rot25_plus6_minus16.txt +case1=tests/cases/r1_rot25_minus14p5_minus6p5.txt
logic-bench: build/rtl/iris_cal.vvp
	iverilog -g2012 -o build/rtl/tb_iris_cal.vvp rtl/iris_cal.sv rtl/tb_iris_cal.sv
	vvp -n build/rtl/tb_iris_cal.vvp $(LOGIC_CASES)

# The logic through the kit's stock OpenROAD flow; prints violations and slack at slow and fast.
flow:
	bash flow/run_flow.sh

# The I and Q core's layout (gdstk; the kit's npn13G2 cell and its PCells through KLayout's Python in
# $$PYTHON_EXE, one PCell a process) and its picture for the docs.
layout: deps
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE (KLayout's Python) is not set" >&2; exit 1; }
	$(PYTHON) layout/core.py --png doc/core_layout.png

# signoff's capacitance-only extraction of the core, then each multi-finger MOS (one device a finger
# there) written as one device, every capacitor kept: the `extracted` netlist of both configurations.
extracted: layout
	signoff extract -D core_netlist= signoff/iris_core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

gmid: deps
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss --temp -40
	$(PYTHON) tools/gmid.py --corner ff --temp 105

top: deps rtl model-va extracted
	signoff sim signoff/iris_upmix.toml top --corner tt

crossings: deps rtl model-va extracted
	$(PYTHON) tools/crossings.py -j 2

# Written by this target: the model bench (detector axes, calibration) at the crossings.
crossings-model: deps rtl model-va extracted
	$(PYTHON) tools/crossings.py --benches model --parallel 3 --out runs/crossings_model.md

# Written by this target: each bench once at tt under signoff sim, with its CPU time (design review T1).
bench-times: deps rtl model-va extracted
	$(PYTHON) tools/bench_times.py --parallel 4

# Written by this target: signoff's own output of the mismatch rows' benches at the two other corners.
mismatch-corners: deps rtl extracted
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/iris_upmix.toml core_offset cmp_offset --corner slow_cold,fast_hot --samples 10 -j 2 \
	  --out build/mismatch_corners 2>&1 | tee runs/mismatch_corners.txt

# Written by this target: design review R3, the whole circuit with codes near both ends of the range.
r3-codes: deps rtl extracted
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/iris_upmix.toml top --corner fast_hot --at code_i=60 --at code_q=-60 \
	  --out build/r3_codes 2>&1 | tee runs/r3_codes.txt

# Written by this target: design review R5, the mute bench with en rising again at 5.24 ns.
r5-unmute: deps extracted
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/iris_upmix.toml mute --corner slow_cold --at mute_ns=3 --at t_end=8n \
	  --out build/r5_unmute 2>&1 | tee runs/r5_unmute.txt

# Written by this target: the power-up rows' limits come from it (the description of the benches,
# section 21); three leak block runs at once in each of two samples.
startup-sens: deps extracted
	@mkdir -p runs
	set -o pipefail; { echo '$$ signoff sim runs/startup_sens.toml if_net_ac --corner tt,slow_cold,fast_hot -j 3 --out build/if_net_ac'; \
	  signoff sim runs/startup_sens.toml if_net_ac --corner tt,slow_cold,fast_hot -j 3 --out build/if_net_ac 2>&1; } | tee runs/if_net_ac.txt
	set -o pipefail; { echo '$$ SENS_PARALLEL=3 signoff sim runs/startup_sens.toml startup_sens --corner tt --samples 10 -j 2 --out build/startup_sens'; \
	  SENS_PARALLEL=3 signoff sim runs/startup_sens.toml startup_sens --corner tt --samples 10 -j 2 --out build/startup_sens 2>&1; } | tee runs/startup_sens.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# signoff run on every configuration; SIGNOFF OPEN (exit 0) is the expected verdict while
# signoff/pending lists rows; FAIL or ERROR stops CI.
signoff: deps rtl model-va extracted
	@echo "== signoff/pending (not met yet, or not built yet):"; cat signoff/pending; echo
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

test: unit signoff

clean:
	rm -rf build spec
