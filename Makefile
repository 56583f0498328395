# ----------------------------------------------------------------------------
# Makefile    logic build, tests, benches and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/harmix.toml
CORNER  ?= tt
BENCHES := chain compress lo_range top top_lsb tia_stb startup core_startup gm comp_offset detect

.PHONY: all logic test signoff check $(BENCHES)

all: logic

# sequencer for the whole-circuit benches
logic: build/logic/seq.vvp

build/logic/seq.vvp: logic/seq.sv logic/seq_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

test:
	python3 -m pytest -q

# one bench at one corner while designing
$(BENCHES): logic
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every configuration, whole
signoff: logic
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; done; exit $$status

check: logic test signoff
