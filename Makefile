SIGNOFF  ?= signoff
CONFIG   := signoff/sevlin.toml
CONFIGS  := signoff/sink_array.toml signoff/sevlin.toml
PYTHON   ?= python3
CORNER   ?= tt

RTL      := rtl/column_ctrl.sv
COSIM    := build/cosim/logic_cosim.vvp

.PHONY: all cosim convert test logic-test unit-test signoff clean layout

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

clean:
	rm -rf build
