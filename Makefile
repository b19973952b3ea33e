CELLS := cml_buf_l cml_buf_m cml_buf_h
ROW_CELLS := tspc_dff_1
# the kit cell that doc/tspc_vs_kit.rst compares tspc_dff_1 with
KIT_FLOP := sg13g2_dfrbp_1
SPEC := build/signoff/cml_central/spec
CENTRAL_OUT := build/signoff-cml_central.out
TSPC_OUT := build/signoff-tspc.out
EXTRACTED := build/extracted/.stamp
LIBERTY := build/lib/.stamp
COUNTER := build/counter/.stamp
COUNTER_RESULTS := build/counter/flow/results/ihp-sg13g2/counter/base

# logs at tt, 25 C, 2.5 V that lutrim hand compares with its hand calculations
TT_POINT := tt_temp_25_vdd_2.5
HAND_LOGS := $(foreach cell,$(CELLS),$(cell)=$(SPEC)/$(cell)/$(TT_POINT)/run.log \
    $(cell)_timing=$(SPEC)/$(cell)_timing/tt/run.log) \
    soa=$(SPEC)/soa/$(TT_POINT)/run.log \
    ring_m=$(SPEC)/ring_m/tt/run.log \
    fmax_scan_m=$(SPEC)/fmax_scan_m/tt/run.log \
    tspc_fmin=build/signoff/tspc/spec/tspc_fmin/fh/run.log \
    tspc_counter=build/signoff/tspc/spec/tspc_counter/tt/command.log \
    counter_sta=$(subst /results/,/reports/,$(COUNTER_RESULTS))/6_finish.rpt

SOURCES := $(wildcard bin/lutrim lutrim/*.tcl cells/* layout/* sizing/*)
INPUTS := $(wildcard benches/* signoff/* lef/* tests/faults/*)

# the kit for every tool, whatever the machine sets, and one thread for each ngspice run
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all job layout liberty counter compare first order hand stages test unit verdict views clean

# the main job: draw and extract the cells, one signoff run with every bench,
# the hand checks and the datasheet table from that run, and each stage's time
all: job stages

job: order hand build/cells.rst compare

layout: $(EXTRACTED)

$(EXTRACTED): $(SOURCES)
	@start=$$(date +%s); \
	bin/lutrim build all && signoff extract signoff/cml_central.toml $(CELLS) \
	    && signoff extract signoff/tspc.toml $(ROW_CELLS) $(KIT_FLOP) || exit 1; \
	mkdir -p build/stages; echo "$$(( $$(date +%s) - start ))" > build/stages/build; \
	touch $@

# Liberty and Verilog of the row cells from their extracted netlists
liberty: $(LIBERTY)

$(LIBERTY): $(EXTRACTED) lutrim/char.tcl
	@start=$$(date +%s); \
	bin/lutrim char all || exit 1; \
	echo "$$(( $$(date +%s) - start ))" > build/stages/characterise; \
	touch $@

# the counter block placed and routed on the committed row-cell views, then extracted and its
# routed netlist simulated; the flow's own make runs without this make's flags
counter: $(COUNTER)

$(COUNTER): $(EXTRACTED) $(wildcard flow/counter/*) lef/tspc_dff_1.lef $(wildcard lib/lutrim_tspc_*.lib) lutrim/counter.tcl
	@start=$$(date +%s); \
	if [ -z "$$FLOW_HOME" ] || [ ! -f "$$FLOW_HOME/Makefile" ]; then \
	    echo "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"; exit 1; fi; \
	rm -rf build/counter; mkdir -p build/counter/flow build/stages; \
	( cd build/counter/flow && env MAKEFLAGS= MAKELEVEL= TMPDIR=/tmp make -f "$$FLOW_HOME/Makefile" \
	    DESIGN_CONFIG=$(CURDIR)/flow/counter/config.mk ) > build/counter/flow.log 2>&1 \
	    || { tail -n 20 build/counter/flow.log; echo "the counter flow failed, see build/counter/flow.log"; exit 1; }; \
	cp $(COUNTER_RESULTS)/6_final.odb $(COUNTER_RESULTS)/6_final.gds build/counter/ \
	    && cp $(COUNTER_RESULTS)/6_final.v build/counter/tspc_counter.v || exit 1; \
	bin/lutrim counter extract && bin/lutrim counter logic || exit 1; \
	echo "$$(( $$(date +%s) - start ))" > build/stages/counter; \
	touch $@

# the first stage: cml_central beside the TSPC library, which waits for its Liberty and the
# routed counter; signoff exits 1 on FAIL, and its output is kept either way for lutrim verdict.
# The inner runs call make by name, because a line that names $(MAKE) runs even under make -n.
first: $(CENTRAL_OUT) $(TSPC_OUT)

$(CENTRAL_OUT) $(TSPC_OUT) &: $(EXTRACTED) $(INPUTS) lutrim/char.tcl lutrim/counter.tcl $(wildcard flow/counter/*)
	@signoff run signoff/cml_central.toml > $(CENTRAL_OUT).part 2>&1 & central=$$!; \
	{ start=$$(date +%s); bin/lutrim char $(KIT_FLOP); echo $$? > build/char-kit.status; \
	  echo "$$(( $$(date +%s) - start ))" > build/stages/kit; } > build/char-kit.out 2>&1 & kit=$$!; \
	{ make --no-print-directory liberty & liberty=$$!; \
	  make --no-print-directory counter; routed=$$?; \
	  wait $$liberty && [ $$routed -eq 0 ] && signoff run signoff/tspc.toml; } > $(TSPC_OUT).part 2>&1; \
	wait $$central $$kit; \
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

# tspc_dff_1 against the kit's flip-flop, characterised beside the first stage, with fmin from tspc's run
compare: $(TSPC_OUT)
	@cat build/char-kit.out; [ "$$(cat build/char-kit.status 2>/dev/null)" = 0 ] \
	    || { echo "lutrim char $(KIT_FLOP) failed"; exit 1; }
	bin/lutrim compare tspc_dff_1 $(KIT_FLOP) build/signoff/tspc/spec/tspc_fmin/fh/run.log

hand: $(CENTRAL_OUT) $(TSPC_OUT)
	bin/lutrim hand $(HAND_LOGS)

build/cells.rst: $(CENTRAL_OUT)
	bin/lutrim table $(SPEC) $@

stages: $(CENTRAL_OUT) $(TSPC_OUT)
	@echo "signoff/cml_central.toml, with the stages outside signoff:"
	@bin/lutrim stages $(CENTRAL_OUT) "build and extract=$$(cat build/stages/build 2>/dev/null)" $(STAGE_TESTS)
	@echo "signoff/tspc.toml, run beside it, after lutrim char and the counter flow side by side:"
	@bin/lutrim stages $(TSPC_OUT) "characterise=$$(cat build/stages/characterise 2>/dev/null)" \
	    "routed counter=$$(cat build/stages/counter 2>/dev/null)" \
	    "kit flip-flop, beside both=$$(cat build/stages/kit 2>/dev/null)"

unit:
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	mkdir -p build/stages; echo "$$(( $$(date +%s) - start ))" > build/stages/tests; exit $$status

verdict: $(CENTRAL_OUT) $(TSPC_OUT)
	@echo "signoff/pending:"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	bin/lutrim verdict $(CENTRAL_OUT) $(TSPC_OUT)
	bin/lutrim counter judge

# simulates nothing that the main job has run
test: job unit
	@$(MAKE) --no-print-directory stages verdict STAGE_TESTS="tests=$$(cat build/stages/tests)"

# copies the rebuilt LEF, Liberty and Verilog of the row cells over the committed views
views: $(LIBERTY)
	cp build/lef/tspc_*.lef lef/
	cp build/lib/lutrim_tspc_*.lib lib/
	cp build/verilog/tspc_*.v cells/

clean:
	rm -rf build
