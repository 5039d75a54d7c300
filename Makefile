ROOT := $(CURDIR)
BUILD := build
CONFIG := signoff/eskora.toml
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
JOBS ?= $(shell nproc)

IVERILOG ?= iverilog
NGSPICE ?= ngspice
SIGNOFF ?= signoff

TYPICAL := func loadreg error dropout loop startup psrr noise iq step limit bias filter

# stop with the name of a missing tool
require = @command -v $(1) >/dev/null 2>&1 || { echo "make: $(1) is not installed, it is needed for $@" >&2; exit 1; }

.PHONY: all sim check kit rtl seq-sim measure review

all: sim

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, the IHP SG13G2 kit is needed" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "make: the kit's ngspice models are missing at $(KIT)" >&2; exit 1; }

rtl: $(BUILD)/rtl/eskora_seq.vvp

$(BUILD)/rtl/eskora_seq.vvp: rtl/eskora_seq.sv
	$(call require,$(IVERILOG))
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# the deck reads the compiled model through $ROOT, which is filled in here
seq-sim: $(BUILD)/rtl/eskora_seq.vvp tests/seq/seq.sp
	$(call require,$(NGSPICE))
	@mkdir -p $(BUILD)/seq
	sed 's|\$$ROOT|$(ROOT)|g' tests/seq/seq.sp > $(BUILD)/seq/seq.sp
	cd $(BUILD)/seq && $(NGSPICE) -b seq.sp > seq.log 2>&1 || { cat seq.log; exit 1; }
	@grep -E '^(fail:|[a-z_]+ = )' $(BUILD)/seq/seq.log
	@grep -qx 'seq_failures = 0' $(BUILD)/seq/seq.log || { echo "seq-sim failed, see $(BUILD)/seq/seq.log" >&2; exit 1; }

# every bench at the typical corner, figures only
sim: kit rtl
	$(call require,$(SIGNOFF))
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/typical | tee $(BUILD)/typical.log

# known answers for the figures that the decks compute
measure:
	$(call require,tclsh)
	$(call require,$(NGSPICE))
	tclsh tests/measure.tcl

check: kit rtl seq-sim measure
	$(call require,$(SIGNOFF))
	$(SIGNOFF) run $(CONFIG)
