CELLS := cml_buf_l cml_buf_m cml_buf_h cml_and2_l cml_and2_m cml_and2_h cml_latch_l cml_latch_m cml_latch_h \
    cml_div2_l cml_div2_m cml_div2_h
ROW_CELLS := tspc_dff_1 tspc_div2_1
# the kit cell that doc/tspc_vs_kit.rst compares tspc_dff_1 with, its committed report,
# and the log of the lowest clock frequency of tspc_dff_1
KIT_FLOP := sg13g2_dfrbp_1
KIT_REPORT := runs/tspc_vs_kit.csv
FMIN_LOG := build/signoff/tspc/spec/tspc_fmin/fh/run.log
# signoff's tspc_toggle runs of tspc_div2_1, whose decks also run the kit flip-flop as a divider
TOGGLE_RUN := build/signoff/tspc/spec/tspc_toggle
SPEC := build/signoff/cml_central/spec
CENTRAL_OUT := build/signoff-cml_central.out
TSPC_OUT := build/signoff-tspc.out
EXTRACTED := build/extracted/.stamp
LIBERTY := build/lib/.stamp
COUNTER := build/counter/.stamp
COUNTER_RESULTS := build/counter/flow/results/ihp-sg13g2/counter/base
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# logs at tt, 25 C, 2.5 V that lutrim hand compares with its hand calculations
TT_POINT := tt_temp_25_vdd_2.5
HAND_LOGS := $(foreach cell,$(CELLS),$(cell)=$(SPEC)/$(cell)/$(TT_POINT)/run.log \
    $(cell)_timing=$(SPEC)/$(cell)_timing/tt/run.log) \
    cml_and2_m_fmax=$(SPEC)/cml_and2_m_fmax/tt/run.log \
    soa=$(SPEC)/soa/$(TT_POINT)/run.log \
    ring_m=$(SPEC)/ring_m/tt/run.log \
    fmax_scan_m=$(SPEC)/fmax_scan_m/tt/run.log \
    ring_and2_m=$(SPEC)/ring_and2_m/tt/run.log \
    fmax_scan_and2_m=$(SPEC)/fmax_scan_and2_m/tt/run.log \
    cml_div2_m_fmax=$(SPEC)/cml_div2_m_fmax/tt/run.log \
    toggle_scan_div2_m=$(SPEC)/toggle_scan_div2_m/tt/run.log \
    ring_latch_m=$(SPEC)/ring_latch_m/tt/run.log \
    ripple=$(SPEC)/ripple/tt/run.log \
    tspc_fmin=build/signoff/tspc/spec/tspc_fmin/fh/run.log \
    tspc_slew=build/signoff/tspc/spec/tspc_slew/fh_temp_125/run.log \
    tspc_toggle=build/signoff/tspc/spec/tspc_toggle/tt/run.log \
    toggle_scan_tspc=build/signoff/tspc/spec/toggle_scan_tspc/tt/run.log \
    tspc_counter=build/signoff/tspc/spec/tspc_counter/tt/command.log \
    counter_sta=build/counter/tspc_counter_tt.sta

SOURCES := $(wildcard bin/lutrim lutrim/*.tcl cells/* layout/* sizing/*)
INPUTS := $(wildcard benches/* signoff/* lef/* runs/* tests/faults/*)

# Writes build/stages/NAME as 'WALL CPU', the seconds since $$start and the user and system
# seconds of the children that the recipe's shell has waited for. The shell's own times builtin
# gives the latter, so it must run in the shell that started the stage and outside a pipeline.
stage_time = mkdir -p build/stages && times > build/stages/$(1).times \
    && awk -v wall=$$(( $$(date +%s) - start )) 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); \
        cpu += part[1] * 60 + part[2] } } END { if (NR != 2) exit 1; printf "%d %.1f\n", wall, cpu }' \
        build/stages/$(1).times > build/stages/$(1) && rm build/stages/$(1).times

# the kit for every tool, whatever the machine sets, and one thread for each ngspice run
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all job layout liberty counter counter-range compare kit first order hand stages test unit verdict views clean

# the main job: draw and extract the cells, one signoff run with every bench,
# the hand checks and the datasheet table from that run, and each stage's time
all: job stages

job: order hand build/cells.rst compare

layout: $(EXTRACTED)

$(EXTRACTED): $(SOURCES)
	@rm -f build/stages/build; start=$$(date +%s); \
	bin/lutrim build all && signoff extract signoff/cml_central.toml $(CELLS) \
	    && signoff extract signoff/tspc.toml $(ROW_CELLS) || exit 1; \
	$(call stage_time,build); \
	touch $@

# Liberty and Verilog of the row cells from their extracted netlists
liberty: $(LIBERTY)

$(LIBERTY): $(EXTRACTED) lutrim/char.tcl
	@rm -f build/stages/characterise; start=$$(date +%s); \
	bin/lutrim char all || exit 1; \
	$(call stage_time,characterise); \
	touch $@

# the counter block placed and routed on the committed row-cell views, its schematic and LEF
# written for signoff's block cell, extracted, and its routed netlist simulated for function and
# with derated SDF delays; the flow's own make runs without this make's flags
counter: $(COUNTER)

$(COUNTER): $(EXTRACTED) $(wildcard flow/counter/*) $(wildcard lef/tspc_*.lef) $(wildcard lib/lutrim_tspc_*.lib) lutrim/counter.tcl \
    lutrim/gate.tcl lutrim/timing.tcl runs/counter_derate.csv
	@start=$$(date +%s); \
	if [ -z "$$FLOW_HOME" ] || [ ! -f "$$FLOW_HOME/Makefile" ]; then \
	    echo "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"; exit 1; fi; \
	rm -rf build/counter; mkdir -p build/counter/flow build/stages; \
	( cd build/counter/flow && env MAKEFLAGS= MAKELEVEL= TMPDIR=/tmp make -f "$$FLOW_HOME/Makefile" \
	    DESIGN_CONFIG=$(CURDIR)/flow/counter/config.mk ) > build/counter/flow.log 2>&1 \
	    || { tail -n 20 build/counter/flow.log; echo "the counter flow failed, see build/counter/flow.log"; exit 1; }; \
	cp $(COUNTER_RESULTS)/6_final.odb $(COUNTER_RESULTS)/6_final.gds build/counter/ \
	    && cp $(COUNTER_RESULTS)/6_final.v build/counter/tspc_counter.v || exit 1; \
	env COUNTER_ODB=build/counter/6_final.odb COUNTER_CDL=build/counter/tspc_counter.cdl \
	    COUNTER_LEF=build/counter/tspc_counter.lef LUTRIM_ROOT=$(CURDIR) \
	    openroad -no_init -exit flow/counter/views.tcl > build/counter/views.log 2>&1 \
	    || { cat build/counter/views.log; echo "writing the counter's schematic and LEF failed"; exit 1; }; \
	{ echo "// tspc_counter's routed netlist with the models of the cells it holds, for signoff's view checks;"; \
	  echo "// written by make counter from build/counter/tspc_counter.v, cells/tspc_dff_1.v, cells/tspc_div2_1.v"; \
	  echo "// and the kit's sg13g2_udp.v and sg13g2_stdcell.v; do not edit"; \
	  cat build/counter/tspc_counter.v cells/tspc_dff_1.v cells/tspc_div2_1.v $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v; \
	} > build/counter/tspc_counter_models.v || exit 1; \
	signoff extract signoff/tspc.toml tspc_counter && bin/lutrim counter logic \
	    && bin/lutrim counter sdf && bin/lutrim counter timing || exit 1; \
	$(call stage_time,counter); \
	touch $@

# the first stage: cml_central beside the TSPC library, which waits for its Liberty and the
# routed counter; signoff exits 1 on FAIL, and its output is kept either way for lutrim verdict.
# The inner runs call make by name, because a line that names $(MAKE) runs even under make -n.
# Each signoff run is timed in a subshell of its own, so that its CPU time is its own.
first: $(CENTRAL_OUT) $(TSPC_OUT)

$(CENTRAL_OUT) $(TSPC_OUT) &: $(EXTRACTED) $(INPUTS) lutrim/char.tcl lutrim/counter.tcl $(wildcard flow/counter/*)
	@rm -f build/stages/cml_central build/stages/tspc; \
	( start=$$(date +%s); signoff run signoff/cml_central.toml; status=$$?; \
	  $(call stage_time,cml_central); exit $$status ) > $(CENTRAL_OUT).part 2>&1 & central=$$!; \
	{ make --no-print-directory liberty & liberty=$$!; \
	  make --no-print-directory counter; routed=$$?; \
	  wait $$liberty && [ $$routed -eq 0 ] \
	    && ( start=$$(date +%s); signoff run signoff/tspc.toml; status=$$?; \
	         $(call stage_time,tspc); exit $$status ); } > $(TSPC_OUT).part 2>&1; \
	wait $$central; \
	cat $(CENTRAL_OUT).part $(TSPC_OUT).part; \
	mv $(CENTRAL_OUT).part $(CENTRAL_OUT); mv $(TSPC_OUT).part $(TSPC_OUT)

# cml_core runs only after cml_central and tspc pass, and demo only after cml_core;
# a configuration that is not run says why
order: $(CENTRAL_OUT) $(TSPC_OUT)
	@ended() { tail -n 1 "$$1" 2>/dev/null | cut -d ' ' -f 1-2; }; \
	for step in "cml_core:cml_central tspc" "demo:cml_core"; do \
	    name=$${step%%:*}; out=build/signoff-$$name.out; waiting=""; \
	    for before in $${step#*:}; do \
	        [ "$$(ended build/signoff-$$before.out)" = "SIGNOFF PASS" ] || waiting="$$waiting signoff/$$before.toml"; \
	    done; \
	    if [ -n "$$waiting" ]; then \
	        echo "not run: not yet SIGNOFF PASS:$$waiting" > $$out; \
	    elif [ ! -f signoff/$$name.toml ]; then \
	        echo "not run: the file is not written yet" > $$out; \
	    else \
	        signoff run signoff/$$name.toml 2>&1 | tee $$out; \
	    fi; \
	done; \
	for name in cml_central tspc cml_core demo; do \
	    echo "signoff/$$name.toml: $$(tail -n 1 build/signoff-$$name.out)"; \
	done

# the rows of tspc_dff_1 and tspc_div2_1 in the committed comparison with the kit's flip-flop against this run
compare: $(TSPC_OUT)
	bin/lutrim kitcheck $(KIT_REPORT) $(FMIN_LOG) $(TOGGLE_RUN)

# The kit's flip-flop extracted and characterised, run as a divider in signoff's tspc_toggle
# decks, and the comparison written to $(KIT_REPORT). It takes the results of tspc_dff_1 from
# lutrim char all and the tspc_fmin and tspc_toggle runs of the last signoff run of
# signoff/tspc.toml, so make must have run first. Not part of CI.
kit: $(LIBERTY)
	@[ -f $(FMIN_LOG) ] || { echo "no $(FMIN_LOG): run make first"; exit 1; }
	@for corner in tt ss; do [ -f $(TOGGLE_RUN)/$$corner/run.sp ] || { echo "no $(TOGGLE_RUN)/$$corner/run.sp: run make first"; exit 1; }; done
	signoff extract signoff/tspc.toml $(KIT_FLOP)
	bin/lutrim char $(KIT_FLOP)
	bin/lutrim kitdivider $(TOGGLE_RUN)
	bin/lutrim compare tspc_dff_1 $(KIT_FLOP) $(FMIN_LOG) $(TOGGLE_RUN)
	mkdir -p $(dir $(KIT_REPORT)) && cp build/char/compare.csv $(KIT_REPORT)

hand: $(CENTRAL_OUT) $(TSPC_OUT)
	bin/lutrim hand $(HAND_LOGS)

build/cells.rst: $(CENTRAL_OUT)
	bin/lutrim table $(SPEC) $@

stages: $(CENTRAL_OUT) $(TSPC_OUT)
	@echo "signoff/cml_central.toml, with the stages outside signoff:"
	@bin/lutrim stages $(CENTRAL_OUT) "$$(cat build/stages/cml_central 2>/dev/null)" \
	    "build and extract=$$(cat build/stages/build 2>/dev/null)" $(if $(STAGE_TESTS),"$(STAGE_TESTS)")
	@echo "signoff/tspc.toml, run beside it, after lutrim char and the counter flow side by side:"
	@bin/lutrim stages $(TSPC_OUT) "$$(cat build/stages/tspc 2>/dev/null)" \
	    "characterise=$$(cat build/stages/characterise 2>/dev/null)" \
	    "routed counter=$$(cat build/stages/counter 2>/dev/null)"

unit:
	@rm -f build/stages/tests; start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	$(call stage_time,tests); exit $$status

verdict: $(CENTRAL_OUT) $(TSPC_OUT)
	@echo "signoff/pending:"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	bin/lutrim verdict $(CENTRAL_OUT) $(TSPC_OUT)

# simulates nothing that the main job has run
test: job unit
	@$(MAKE) --no-print-directory stages verdict STAGE_TESTS="tests=$$(cat build/stages/tests)"

# every N of the counter at the design frequency at tt and ss on the netlist and header of the
# last tspc run; its report names the worst N that the counter bench takes. Not part of CI.
counter-range: $(TSPC_OUT)
	bin/lutrim counter range

# copies the rebuilt LEF, Liberty and Verilog of the row cells over the committed views
views: $(LIBERTY)
	cp build/lef/tspc_*.lef lef/
	cp build/lib/lutrim_tspc_*.lib lib/
	cp build/verilog/tspc_*.v cells/

clean:
	rm -rf build
