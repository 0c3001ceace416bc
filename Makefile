SIGNOFF  ?= signoff
CONFIG   := signoff/sevlin.toml
CONFIGS  := signoff/sink_array.toml signoff/sevlin.toml
PYTHON   ?= python3
CORNER   ?= tt

RTL      := rtl/column_ctrl.sv
COSIM    := build/cosim/logic_cosim.vvp

.PHONY: all cosim convert test logic-test unit-test signoff crossings clean layout plots

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL) benches/cosim/logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/tests/column_ctrl_tb.vvp: $(RTL) tests/column_ctrl_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

layout: build/layout/sink_array.gds

build/layout/sink_array.gds: layout/sink_array.py
	@mkdir -p $(dir $@)
	$(or $(PYTHON_EXE),python3) $< $@

# Main job: one conversion of four levels at one corner, on the extracted sink array
convert: $(COSIM) layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

logic-test: build/tests/column_ctrl_tb.vvp
	vvp -n $< | tee build/tests/column_ctrl_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/tests/column_ctrl_tb.log

unit-test:
	$(PYTHON) -m pytest -q tests

# Both configurations whole: the drawn array alone, then the readout on its extraction
signoff: $(COSIM) layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: logic-test unit-test signoff

# Each block's shortest bench once at every crossing of the specification's ranges, and at the locked
# corners for comparison; outside CI. The recipe goes on past a failed run, and the report then fails.
crossings: $(COSIM) layout
	@config=crossings/sevlin_crossings.toml; runs=build/crossings; \
	benches="array_ratio ramp_ratio buffer_loop comparator_az"; \
	corners="tt ss_cold ff_hot ss_hot_3v0 ff_hot_3v0 ff_cold_3v6 ss_cold_passives_low ff_hot_passives_high tt_vlogic_1v62_avdd_3v6 tt_vlogic_1v98_avdd_3v0"; \
	rm -rf $$runs && mkdir -p $$runs && date +%s > $$runs/started && \
	git describe --always --dirty > $$runs/revision && \
	for corner in $$corners; do \
	  for bench in $$benches; do \
	    echo "$(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 -j 1"; \
	    $(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 -j 1 --out $$runs/$$bench.$$corner \
	      > $$runs/$$bench.$$corner.log 2>&1; \
	    echo $$? > $$runs/$$bench.$$corner.status; \
	  done; \
	done; \
	date +%s > $$runs/finished; \
	$(PYTHON) crossings/report.py --config $$config --runs $$runs --benches "$$benches" --corners "$$corners" \
	  --output doc/crossings.md

# The datasheet's curves, from one run of the bench model at tt; outside CI
plots: layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
