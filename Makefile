CONFIG := signoff/cml_central.toml
CELLS := cml_buf_l cml_buf_m cml_buf_h
SIGNOFF_OUT := build/signoff-cml_central.out

.PHONY: all test unit clean

all:
	bin/lutrim build all
	signoff extract $(CONFIG) $(CELLS)

unit:
	tclsh tests/all.tcl

# signoff exits 0 on OPEN and PARTIAL alike, so the verdict is read from its last line
test: all unit
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_OUT); \
	echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi; \
	verdict=$$(tail -n 1 $(SIGNOFF_OUT) | tr -d '\r'); \
	case "$$verdict" in \
	"SIGNOFF PASS"|"SIGNOFF OPEN") ;; \
	*) echo "make: signoff ended with '$$verdict'"; exit 1 ;; \
	esac

clean:
	rm -rf build
