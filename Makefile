SIGNOFF  ?= signoff
CONFIG   := signoff/sevlin.toml
CONFIGS  := signoff/sink_array.toml signoff/sevlin.toml
PYTHON   ?= python3
CORNER   ?= tt

RTL      := rtl/column_ctrl.sv
COSIM    := build/cosim/logic_cosim.vvp
MODEL    := build/model/obj/Vmodel_rows
MODEL_SOURCES := model/sevlin_model.sv benches/model/model_rows.sv $(RTL)

.PHONY: all cosim model convert test logic-test unit-test signoff crossings clean layout plots knee gain settling

all: cosim model

cosim: $(COSIM)

model: $(MODEL)

$(COSIM): $(RTL) benches/cosim/logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The model's rows in Verilator, built once for every corner and sample; its benches check the digest of
# the sources it was built from. Unknown delays and the RTL's width extensions are the only warnings let by.
$(MODEL): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wno-ZERODLY -Wno-WIDTHEXPAND --top-module model_rows --Mdir build/model/obj \
	  -j 1 $^ > build/model/build.log 2>&1 || { tail -20 build/model/build.log; exit 1; }
	cat $^ | sha256sum > build/model/sources.sha256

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

unit-test: $(MODEL)
	$(PYTHON) -m pytest -q tests

# Both configurations whole: the drawn array alone, then the readout on its extraction
signoff: $(COSIM) $(MODEL) layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: logic-test unit-test signoff

# Each block's shortest bench once at every crossing of the specification's ranges, and at the locked
# corners for comparison; outside CI. The recipe goes on past a failed run, and the report then fails.
crossings: $(COSIM) $(MODEL) layout
	@config=crossings/sevlin_crossings.toml; runs=build/crossings; \
	benches="array_ratio ramp_ratio buffer_loop comparator_az"; \
	corners="tt ss_cold ff_hot ss_hot_3v0 ff_hot_3v0 ff_cold_3v6 ss_cold_passives_low ff_hot_passives_high tt_vlogic_1v62_avdd_3v6 tt_vlogic_1v98_avdd_3v0 ss_cold_vlogic_1v62_avdd_3v6"; \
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

# knee_dly and knee_fine from the typical run (tt, nominal sample): every pair's segment-2 offset; outside CI
knee: $(COSIM) $(MODEL) layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1
	$(PYTHON) benches/model/knee.py build/signoff/sevlin.sim.model/spec/model/tt

# The code gain's supply and temperature coefficients at TRIM 3: ramp_ratio at tt, nominal sample, at 3.3 V and
# 27 C, at AVDD 3.0 and 3.6 V and at -40 and 125 C; outside CI. GAIN_DIR=FOLDER puts the runs elsewhere.
gain: layout
	$(SIGNOFF) sim $(CONFIG) ramp_ratio --corner tt --samples 0 -j 1 --out $(or $(GAIN_DIR),build/gain)/tt
	$(SIGNOFF) sim $(CONFIG) ramp_ratio --corner tt --samples 0 -j 1 --at vdd=3.0,3.6 --out $(or $(GAIN_DIR),build/gain)/vdd
	$(SIGNOFF) sim $(CONFIG) ramp_ratio --corner tt --samples 0 -j 1 --at temp=-40,125 --out $(or $(GAIN_DIR),build/gain)/temp
	$(PYTHON) doc/gain.py $(or $(GAIN_DIR),build/gain)

# VBN's settling to 0.05 % after power-up and after a trim write (TRIM 3 to 4), at each locked corner, nominal
# sample; outside CI. SETTLING_DIR=FOLDER puts the runs elsewhere.
settling: layout
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) vbn_settling --corner $$corner --samples 0 -j 1 --out $(or $(SETTLING_DIR),build/settling)/$$corner || exit 1; \
	done

# The datasheet's curves, from one run of the bench model at tt; outside CI
plots: $(MODEL) layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
