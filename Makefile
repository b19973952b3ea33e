CONFIG := signoff/cml_central.toml
CELLS := cml_buf_l cml_buf_m cml_buf_h
SIGNOFF_OUT := build/signoff-cml_central.out

BENCHES := cml_buf_l cml_buf_m cml_buf_h soa ring_m fmax_scan_m
RUNS := build/signoff
TT = spec/$(1)/tt_temp_25_vdd_2.5/run.log

# the kit for every tool, whatever the machine sets, and one thread for each ngspice run
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all layout characterise test unit clean

# the main job: draw the cells, extract them, run every bench at every corner,
# check the figures by hand calculations and second simulations, write the table
all: layout characterise

layout:
	bin/lutrim build all
	signoff extract $(CONFIG) $(CELLS)

characterise: layout
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done
	bin/lutrim hand \
	    cml_buf_l=$(RUNS)/cml_central.sim.cml_buf_l/$(call TT,cml_buf_l) \
	    cml_buf_m=$(RUNS)/cml_central.sim.cml_buf_m/$(call TT,cml_buf_m) \
	    cml_buf_h=$(RUNS)/cml_central.sim.cml_buf_h/$(call TT,cml_buf_h) \
	    soa=$(RUNS)/cml_central.sim.soa/$(call TT,soa) \
	    ring_m=$(RUNS)/cml_central.sim.ring_m/spec/ring_m/tt/run.log \
	    fmax_scan_m=$(RUNS)/cml_central.sim.fmax_scan_m/spec/fmax_scan_m/tt/run.log
	bin/lutrim table $(RUNS) build/cells.rst

unit:
	tclsh tests/all.tcl

# signoff exits 0 on OPEN and PARTIAL alike, so lutrim verdict reads its last line
test: all unit
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_OUT)
	@echo "signoff/pending:"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	bin/lutrim verdict $(SIGNOFF_OUT)

clean:
	rm -rf build
