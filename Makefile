# ----------------------------------------------------------------------------
# Makefile    logic build, tests, benches and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/harmix.toml
PDK_ROOT ?= /opt/pdk
CORNER  ?= tt
BENCHES := chain compress lo_range lo_phase top top_lsb tia_stb startup core_startup gm comp_offset code_step detect detect_if detect_start noise model_cg model_codes model_trim

VENV    := build/venv

# benches and tests run the environment's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CROSSINGS       := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high
CROSSING_BENCHES := gm tia_stb detect core_startup lo_range chain
JOBS            ?= 4

.PHONY: all env logic cal flow layout test signoff check crossings calibrate $(BENCHES)

all: env logic layout

# Python environment with the measurement package, made on first use
env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -e ".[test]"
	touch $@

# sequencer for the whole-circuit benches
logic: build/logic/seq.vvp

build/logic/seq.vvp: logic/seq.sv logic/seq_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# trim logic: self-checking bench and reset test in Icarus
CAL_RTL := logic/cal.sv logic/seq.sv logic/cal_top.sv

cal: build/logic/cal_tb.vvp build/logic/cal_reset_tb.vvp
	bash logic/bench.sh

build/logic/cal_tb.vvp: $(CAL_RTL) logic/cal_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/cal_reset_tb.vvp: $(CAL_RTL) logic/cal_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# trim logic through the stock OpenROAD flow, on one core unless NUM_CORES is set
flow: env
	bash flow/run.sh

# drawn core from the kit's device generators
layout: build/layout/mixgm.gds

build/layout/mixgm.gds: layout/mixgm.tcl
	mkdir -p build/layout
	MIXGM_GDS=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $< > build/layout/mixgm.log 2>&1 || { tail -20 build/layout/mixgm.log; exit 1; }
	test -s $@

test: env
	python3 -m pytest -q

# one bench at one corner while designing
$(BENCHES): env logic layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every configuration, whole
signoff: env logic layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; done; exit $$status

check: logic test signoff

# each block's shortest bench, and the chain, at the crossing corners; outside
# CI, about 2 CPU-hours; every row's line, met or missed, goes to summary.txt
crossings: env logic layout
	mkdir -p build/crossings
	rm -f build/crossings/exits.txt
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo $$corner $$bench; done; done | xargs -P $(JOBS) -n 2 sh -c \
	  'signoff sim crossings/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
	     --out build/crossings/$$0/$$1 > build/crossings/$$0-$$1.log 2>&1; \
	   echo "$$0 $$1 exit $$?" >> build/crossings/exits.txt'
	for log in build/crossings/*.log; do grep -H "^row " $$log; done > build/crossings/summary.txt
	cat build/crossings/exits.txt build/crossings/summary.txt

# trim logic for the search on transistors, through d_cosim
build/calibrate/cal_cosim.vvp: $(CAL_RTL) logic/cal_cosim.sv
	mkdir -p build/calibrate
	iverilog -g2012 -o $@ $^

# whole start-up search on the drawn cell's extraction, two mismatch draws at
# each corner, against model_trim's codes with nominal devices; outside CI,
# about 3.5 CPU-hours a draw; a failed draw is a row of table.md, and fails
CALIBRATE_CORNERS := tt,ss_cold
CALIBRATE_DRAWS   := 2

calibrate: env layout build/calibrate/cal_cosim.vvp
	mkdir -p build/calibrate
	for corner in $$(echo $(CALIBRATE_CORNERS) | tr , ' '); do \
	  signoff sim signoff/harmix.toml model_trim --corner $$corner --samples 0 -j 1 \
	    --out build/calibrate/models/$$corner > build/calibrate/model_$$corner.log 2>&1; done; true
	-signoff sim calibrate/calibrate.toml calibrate --corner $(CALIBRATE_CORNERS) --samples $(CALIBRATE_DRAWS) \
	  -j $(JOBS) --out build/calibrate/runs > build/calibrate/runs.log 2>&1
	python3 benches/calibrate.py table --runs build/calibrate/runs --models build/calibrate/models \
	  --corners $(CALIBRATE_CORNERS) --draws $(CALIBRATE_DRAWS) --out build/calibrate/table.md
