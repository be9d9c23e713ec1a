# ADPLL tile clock: build, tests, benches.
#   make              build everything from source (the Verilated logic for ngspice's d_cosim, and
#                     the loop model build/model/adpll_model with the logic's bench build/model/logic_bench)
#   make test         the short tests of the project's own code, then `signoff run` whole
#   make lock         the main job: the closed loop at the typical corner (bench loop, tt)
#   make bench-B-C    one bench B (dco tdc divider outbuf model loop) at one corner C (tt ss ff)
#   make logic reset  the logic's bench around the model, and its reset test in Icarus (no corner)
#   make lock-full    the whole transistor lock at every corner (not in CI; results recorded)
#   make loop-ff-starts the loop bench at ff from four starts of its transistor run (not in CI; results recorded)
#   make fine-reversed the loop bench at tt on a copy with the transistor run's fine bus reversed (must not lock)
#   make sizing       regenerate the sizing tables in doc/sizing
#   make plots        the datasheet's plots from the last whole sign-off run (RUN=build/signoff/adpll)
#   make flow         the logic through the kit's stock OpenROAD flow (flow/run.sh) in build/flow/orfs,
#                     and doc/plots/flow_layout.png from its final report's routing image
#   make solver-study the loop bench's runs at tt rerun with one solver option loosened at a time
#   make crossings    each block's shortest bench at the crossings of the ranges, and at tt ss ff (doc/crossings.md)
#   make divider-sweep the divider's restart released every 0.25 ps across both apertures at tt ss ff
#                     (doc/runs/divider-release-sweep.md)
#   make wire-study   every bench of the blocks, model and loop at tt, ss, ff with every wire load doubled,
#                     then doc/wire_study.md against the 1x run RUN (its report.json; else the README's
#                     record, before which WIRE_OWN1's benches run at 1x stand); WIRE_BENCHES= WIRE_ASIS=
#                     narrow the runs (both empty: the doc alone)
PY      ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG  := signoff/adpll.toml
BENCHES := dco tdc divider outbuf model loop
CORNERS := tt ss ff

RTL      := $(wildcard rtl/*.sv)
COSIM    := build/cosim/adpll/adpll_cosim.so build/cosim/settle/settle_cosim.so

.PHONY: all test unit signoff lock lock-full loop-ff-starts fine-reversed sizing plots solver-study crossings divider-sweep clean logic reset wire-study flow

MODEL_BIN := build/model/adpll_model build/model/logic_bench

all: $(COSIM) $(MODEL_BIN)

$(COSIM) &: $(RTL) $(wildcard rtl/cosim/*.v) model/divider_beh.v rtl/cosim/build.sh
	bash rtl/cosim/build.sh build/cosim

# The loop model: adpll_ctrl Verilated (C++ library in build/model/obj) under the event-driven
# loop of model/*.cpp. Portable flags only (no -march=native).
VERILATOR  ?= verilator
CXX        ?= g++
MODEL_CXX  := -O2 -std=c++17 -Wall -Wextra -Wno-unused-parameter
MODEL_RTL  ?= $(RTL)
MODEL_LIB  := build/model/obj/libVadpll_ctrl.a build/model/obj/libverilated.a
MODEL_SRC  := model/common.cpp model/params.cpp model/logic.cpp model/loop.cpp model/spectrum.cpp model/tasks.cpp
MODEL_HDR  := $(wildcard model/*.h)

$(MODEL_LIB) &: $(MODEL_RTL) model/public.vlt
	rm -rf build/model/obj && mkdir -p build/model
	$(VERILATOR) --cc --build -j 2 -Wno-fatal -O3 --top-module adpll_ctrl --Mdir build/model/obj model/public.vlt \
	  -CFLAGS -O2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" $(MODEL_RTL) >build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

MODEL_INC := -Ibuild/model/obj -isystem $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include \
             -isystem $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd

build/model/adpll_model: model/main.cpp $(MODEL_SRC) $(MODEL_HDR) $(MODEL_LIB)
	$(CXX) $(MODEL_CXX) $(MODEL_INC) -o $@ model/main.cpp $(MODEL_SRC) $(MODEL_LIB) -lpthread

build/model/logic_bench: model/logic_bench.cpp $(MODEL_SRC) $(MODEL_HDR) $(MODEL_LIB)
	$(CXX) $(MODEL_CXX) $(MODEL_INC) -o $@ model/logic_bench.cpp $(MODEL_SRC) $(MODEL_LIB) -lpthread

# The README's test command: own tests first, then the sign-off of every configuration.
test: all unit signoff

unit: all
	$(PY) -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/rtl_unit.sh

signoff:
	$(SIGNOFF) run $(CONFIG)

logic reset: all
	$(SIGNOFF) sim $(CONFIG) $@

lock: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

define bench_rule
bench-$(1)-$(2): all
	$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call bench_rule,$(b),$(c)))))

# The whole closed loop on transistors, from preset codes with a phase error to lock, at each
# corner: over 30 minutes a corner (design review R9), so it is not in CI. Its results are
# recorded in doc/runs/lock-full.md.
lock-full: all
	for c in $(CORNERS); do LOOP_FULL=1 $(SIGNOFF) sim $(CONFIG) loop --corner $$c || exit 1; done

# The ff transistor run from four starts (design review R41): div late by four TDC steps (the
# bench's own start, which CI runs), div early by four, and the bench's start with the reference
# 1 ps later and 1 ps earlier; each a whole loop bench at ff in its own folder, two at a time.
# Results recorded in doc/runs/loop-ff-starts.md.
FF_STARTS_DIR ?= build/ff-starts
loop-ff-starts: all
	mkdir -p $(FF_STARTS_DIR)
	( LOOP_OFFSET_SIGN=1 $(SIGNOFF) sim $(CONFIG) loop --corner ff --out $(FF_STARTS_DIR)/late > $(FF_STARTS_DIR)/late.log 2>&1; \
	  LOOP_OFFSET_SIGN=1 LOOP_REF_SHIFT_PS=1 $(SIGNOFF) sim $(CONFIG) loop --corner ff --out $(FF_STARTS_DIR)/ref_later > $(FF_STARTS_DIR)/ref_later.log 2>&1 ) & \
	( LOOP_OFFSET_SIGN=-1 $(SIGNOFF) sim $(CONFIG) loop --corner ff --out $(FF_STARTS_DIR)/early > $(FF_STARTS_DIR)/early.log 2>&1; \
	  LOOP_OFFSET_SIGN=1 LOOP_REF_SHIFT_PS=-1 $(SIGNOFF) sim $(CONFIG) loop --corner ff --out $(FF_STARTS_DIR)/ref_earlier > $(FF_STARTS_DIR)/ref_earlier.log 2>&1 ) & \
	wait
	for s in late early ref_later ref_earlier; do echo "== $$s"; grep -E '^(locked|correction_ok|tran_offset_ps|tran_ref_shift_ps|tran_gain|tran_dith_gain|tran_phase_first_ps|tran_phase_last_ps|tran_sign_wrong|counts_ok)' $(FF_STARTS_DIR)/$$s/spec/loop/ff/command.log || echo "no figures: $$s failed"; tail -n 2 $(FF_STARTS_DIR)/$$s.log; done

sizing:
	$(PY) tools/sizing.py --out doc/sizing

# The loop bench's planted fault (tests/faults/loop_fine_reversed.patch: the transistor run's fine
# bus reversed), on a copy of the project's files in FR_DIR, bench loop at tt: about 20 minutes
# wall, so not in CI. The copy's run must read correction_ok 0 and locked 0, and its settling run
# (not patched) settle_locked 1. Result recorded in doc/runs/loop-fine-reversed.md.
FR_DIR ?= build/fine-reversed
fine-reversed:
	rm -rf $(FR_DIR) && mkdir -p $(FR_DIR)
	git ls-files -z | xargs -0 tar cf - | tar xf - -C $(FR_DIR)
	cd $(FR_DIR) && patch -p1 < tests/faults/loop_fine_reversed.patch && $(MAKE) all
	cd $(FR_DIR) && $(SIGNOFF) sim $(CONFIG) loop --corner tt > fine_reversed.log 2>&1 || true
	$(PY) tools/fault_expect.py $(FR_DIR)/build/signoff/adpll.sim.loop/spec/loop/tt/command.log correction_ok=0 locked=0 settle_locked=1

# The loop bench's two runs, each rerun with one solver option loosened (or the tolerances at
# ngspice's defaults), compared with the bench's own run on counts, codes, frequency and
# div - ref, one run at a time: about four CPU hours. Results recorded in doc/runs/solver.md.
# LOOP_RUN: a finished loop bench folder (made by `make lock` when missing).
LOOP_RUN ?= build/signoff/adpll.sim.loop/spec/loop/tt
solver-study: all
	test -f $(LOOP_RUN)/loop_tran.vcd -a -f $(LOOP_RUN)/loop_settle.vcd || $(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PY) tools/solver_study.py $(LOOP_RUN) --out build/solver

# Each analog block's shortest bench (dco, tdc, divider, outbuf) at the crossings of the
# specification's ranges (tools/crossings.toml: slow and cold, fast and hot at the low supply,
# passives against transistors) and at tt, ss and ff, two benches at a time on two cores (the TDC
# bench, two ngspice itself, alone): about 45 CPU minutes. Not in CI; the results, failures too,
# are recorded in doc/crossings.md.
crossings:
	$(PY) tools/crossings.py

# The divider's restart released every 0.25 ps from 3 ps before to 3 ps after each of its two
# apertures (measured first by the divider bench's bisection), N = 24, each followed to its first div
# edge: bench divsweep of tools/divider_sweep.toml at tt, ss and ff, the three corners at once, one
# ngspice each, about 9 CPU minutes a corner (design review R40). Not in CI; the page, failures too,
# is doc/runs/divider-release-sweep.md, its last section tools/divider_sweep_notes.md as written.
divider-sweep:
	$(PY) tools/divider_sweep.py

RUN ?= build/signoff/adpll
LABEL ?= signoff run signoff/adpll.toml
plots:
	$(PY) tools/plots.py $(RUN) doc/plots "$(LABEL)"

# The doubled-wire study, in place of layout: configurations in build/wire_study (not among the
# sign-off configurations) with cw and cwl doubled; each bench at each corner by `signoff sim`, one
# after another (bench model runs 3 ngspice at once, bench loop 2 to 3), tdc, divider, model and
# loop through tools/wire_study_bench.py (the timing constants they hold from 1x runs re-measured),
# and tdc and divider also as written (WIRE_OWN1: benches also run at 1x, for a 1x that the
# README's record no longer gives); each run's figures, exit, commit and CPU seconds kept in
# build/wire_study/runs (asis)/BENCH/CORNER. About half an hour of CPU for the blocks, 12 minutes
# on 3 cores for the model, and 25 to 40 minutes wall a corner for the loop.
WIRE_BENCHES ?= dco tdc divider outbuf model loop
WIRE_ASIS    ?= tdc divider
WIRE_OWN1    ?=
WIRE_CORNERS ?= tt ss ff
WIRE_1X      ?= $(if $(wildcard $(RUN)/report.json),$(RUN),readme)
WIRE_LABEL1  ?= $(LABEL)
wire-study: all
	$(PY) tools/wire_study.py config build/wire_study
	for b in $(WIRE_ASIS); do for c in $(WIRE_CORNERS); do bash tools/wire_study_run.sh $$b $$c asis; done; done
	for b in $(WIRE_BENCHES); do for c in $(WIRE_CORNERS); do bash tools/wire_study_run.sh $$b $$c; done; done
	for b in $(WIRE_OWN1); do for c in $(WIRE_CORNERS); do bash tools/wire_study_run.sh $$b $$c 1x; done; done
	$(PY) tools/wire_study.py doc --run1 $(WIRE_1X) --label1 "$(WIRE_LABEL1)" --run2 build/wire_study/runs \
	  --asis build/wire_study/asis $(if $(filter readme,$(WIRE_1X)),--own1 build/wire_study/runs1x) --out doc/wire_study.md

# The logic through the kit's stock OpenROAD flow on asap7, 4 cores (detailed route on nproc - 2), about 15 to 40 minutes on this
# machine; bench flow (signoff sim signoff/adpll.toml flow) runs the same script in its own folder
# and times the routed design. The layout plot is the final report's image, reduced.
FLOW_RUN ?= build/flow/orfs
flow:
	bash flow/run.sh $(FLOW_RUN)
	convert $(FLOW_RUN)/reports/asap7/adpll_ctrl/base/final_routing.webp.png -resize 480x480 -colors 32 \
	  PNG8:doc/plots/flow_layout.png

clean:
	rm -rf build
