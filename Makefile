# Erdo build and logic checks

IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= python3
BUILD ?= build

SEQ_RTL := rtl/erdo_seq.sv
COSIM_VVP := $(BUILD)/rtl/erdo_seq_cosim.vvp
COSIM_RUN := $(BUILD)/cosim

.PHONY: all cosim-smoke crossings seqbench test typical

all: $(COSIM_VVP) layout layout-netlists

include layout/layout.mk

$(COSIM_VVP): rtl/erdo_seq_cosim.sv $(SEQ_RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s erdo_seq_cosim -o $@ rtl/erdo_seq_cosim.sv $(SEQ_RTL)

# The deck finds the cosim build relative to its run folder. ngspice reports a
# failed measure or a missing file without an exit code, so the log is searched.
cosim-smoke: $(COSIM_VVP)
	mkdir -p $(COSIM_RUN)
	cd $(COSIM_RUN) && $(NGSPICE) -b $(CURDIR)/benches/seq_cosim.sp > seq_cosim.log 2>&1
	! grep -Ei 'error|fatal|failed|mismatched|impossible|in the past|unable to open|cannot open|not available|abort' $(COSIM_RUN)/seq_cosim.log
	grep -E '^(wake|first|frame|next|sleep)_[a-z_]+ += ' $(COSIM_RUN)/seq_cosim.log
	grep -Eq '^seq_misses += +0\.0+e\+00$$' $(COSIM_RUN)/seq_cosim.log

seqbench:
	$(PYTHON) tools/seqbench.py --work $(BUILD)/seqbench

# the whole test: unit tests, then sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m unittest discover -s tests -t .
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the macro at typical: held VREF and wake time, then the average current
typical: all
	signoff sim signoff/erdo.toml refresh --corner tt --samples 0
	signoff sim signoff/erdo.toml power --corner tt --samples 0

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: all
	$(PYTHON) tools/crossings.py --jobs 4 --work $(BUILD)/crossings --out doc/crossings.md

# the sequencer through the kit's stock OpenROAD flow, in build/flow/orfs
.PHONY: flow
flow:
	flow/flow.sh $(abspath $(BUILD))/flow/orfs

# doc/datasheet.md and its plots from a whole signoff run (make test) of commit COMMIT
RUN ?= $(BUILD)/signoff
.PHONY: datasheet
datasheet:
	test -n "$(COMMIT)" || { echo "give COMMIT, the commit whose run is in $(RUN)"; exit 1; }
	$(PYTHON) tools/datasheet.py --commit $(COMMIT) --run $(RUN) --out doc
