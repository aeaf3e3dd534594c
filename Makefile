SIGNOFF ?= signoff
CONFIG := signoff/erdoc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := decide noise offset step supply idd cmfb threshold
WINDOW_CONFIG := benches/window/window.toml
SEQUENCER := build/rtl/erdoc_seq.vvp
DRAWN := erdoc_core integrator latch bias dac
LAYOUT := $(DRAWN:%=build/gds/%.gds)
CORE_BLOCKS := chopper_in chopper_aux preamp gm demod
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl layout picture test unit sequencer signoff crossings core_noise $(BENCHES) clean datasheet-runs plots datasheet-table flow transfer codes window-transfer window window-rows

all: $(SEQUENCER) $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) decide --corner $(CORNER)
	@grep -h "^rec window" build/signoff/erdoc.sim.decide/spec/decide/*/run.log

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/erdoc_seq.sv benches/cosim/erdoc_seq_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/tb_erdoc_seq.vvp: rtl/erdoc_seq.sv tests/seq/tb_erdoc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/tb_erdoc_seq_model.vvp: rtl/erdoc_seq.sv model/erdoc_model.sv tests/seq/tb_erdoc_seq_model.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

layout: $(LAYOUT)

build/gds/erdoc_core.gds: $(CORE_BLOCKS:%=layout/%.py)

# the kit's PCell library writes fixed file names into the temporary folder as it loads, so each
# run gets its own, because the fault check draws copies of the project side by side
build/gds/%.gds: layout/%.py layout/conventions.py
	mkdir -p $(dir $@) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd out=$@

# the committed pictures of the drawn blocks are made from their GDS by this rule
picture: $(LAYOUT)
	for block in $(DRAWN); do $(KLAYOUT) -r scripts/layout_png.py -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; done

unit:
	python3 -m pytest -q tests

sequencer: build/rtl/tb_erdoc_seq.vvp build/rtl/tb_erdoc_seq_model.vvp
	vvp -n build/rtl/tb_erdoc_seq.vvp
	vvp -n build/rtl/tb_erdoc_seq_model.vvp

$(BENCHES): $(SEQUENCER) $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the window mode's rows, outside CI (signoff/pending, window_rows): one corner, or all three side by side
window: $(SEQUENCER) $(LAYOUT)
	$(SIGNOFF) sim $(WINDOW_CONFIG) window --corner $(CORNER)

window-rows: $(SEQUENCER) $(LAYOUT)
	$(SIGNOFF) sim $(WINDOW_CONFIG) window -j 3 --out build/window

core_noise: $(LAYOUT)
	$(SIGNOFF) sim signoff/core.toml $@ --corner $(CORNER)

# signoff/erdoc.toml, by far the longest, starts first and runs beside the block configurations, which
# would otherwise run alone with cores idle in their DRC, LVS and last runs; its output follows theirs
signoff: $(SEQUENCER) $(LAYOUT)
	mkdir -p build; status=0; \
	$(SIGNOFF) run $(CONFIG) > build/signoff-erdoc.log 2>&1 & erdoc=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do $(SIGNOFF) run $$config || status=1; done; \
	wait $$erdoc || status=1; cat build/signoff-erdoc.log; exit $$status

# block benches and the decide bench at the crossings, outside CI, recorded in doc/crossings.rst
crossings: $(SEQUENCER) $(LAYOUT)
	$(SIGNOFF) run benches/blocks/crossings.toml --only spec -v

test: unit sequencer signoff
	@echo "open items, from signoff/pending:"
	@grep -v '^#' signoff/pending

# sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	flow/run.sh

clean:
	rm -rf build

# datasheet curves, outside CI. The runs take about 15 minutes on two cores, and the plots are
# generated files, committed in doc/ with scripts/datasheet_plots.py.
DATASHEET := benches/datasheet/datasheet.toml
DATASHEET_BENCHES := wave noise_density idd source code threshold_source

datasheet-runs: $(SEQUENCER) $(LAYOUT)
	status=0; for bench in $(DATASHEET_BENCHES); do \
	  $(SIGNOFF) sim $(DATASHEET) $$bench -j 2 --out build/datasheet/$$bench || status=1; done; \
	$(SIGNOFF) sim signoff/dac.toml dac --corner tt --samples 5 -j 2 --out build/datasheet/dac || status=1; exit $$status

# the model's transfer curve, outside CI: the model bench at tt without mismatch writes the block
# parameters (about 3 minutes), then the model decides 1,000 noisy windows at each of 41 input levels
# 1 uV apart around its trip point, in the testbench that the bench built in its run folder
MODEL_RUN := build/model/sim
MODEL_FOLDER := $(MODEL_RUN)/spec/model/tt
TRANSFER ?= build/model/transfer.csv

transfer: $(SEQUENCER) $(LAYOUT)
	rm -rf $(MODEL_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	python3 scripts/model_transfer.py --vvp $(MODEL_FOLDER)/model_trip.vvp --plusargs $(MODEL_FOLDER)/model.plusargs \
	  --windows 1000 --levels 41 --step 1e-6 --seed 1 --out $(TRANSFER) > build/model/transfer.log
	cat build/model/transfer.log

# the model's trip point at every threshold code, outside CI, in the folder of make transfer's model run
CODES ?= build/model/codes.csv

codes:
	test -f $(MODEL_FOLDER)/model.plusargs || $(MAKE) transfer
	python3 scripts/model_codes.py --vvp $(MODEL_FOLDER)/model_trip.vvp --plusargs $(MODEL_FOLDER)/model.plusargs --out $(CODES)

# the window mode's transfer of both outputs, outside CI, in the folder of make transfer's model run:
# 1,000 noisy periods at each of 41 input levels 1 uV apart around each of the thresholds -200 uV
# and +200 uV, at debounce count 1
WINDOW_TRANSFER ?= build/model/window.csv

window-transfer:
	test -f $(MODEL_FOLDER)/model.plusargs || $(MAKE) transfer
	python3 scripts/model_window.py --vvp $(MODEL_FOLDER)/model_trip.vvp --plusargs $(MODEL_FOLDER)/model.plusargs \
	  --high-code 20 --low-code -20 --periods 1000 --levels 41 --step 1e-6 --seed 1 --out $(WINDOW_TRANSFER) > build/model/window.log
	cat build/model/window.log

# the trip-point histogram and the datasheet's table of rows need a full signoff run of both
# configurations (make signoff, or the build/signoff of a CI clone), named by RUN in the table
SIGNOFF_RUN ?= build/signoff
OFFSETS ?= $(SIGNOFF_RUN)/erdoc/spec/values.csv
RUN ?= signoff run in $(SIGNOFF_RUN)

plots:
	python3 scripts/datasheet_plots.py --runs build/datasheet --offsets $(OFFSETS) --transfer $(TRANSFER) --window $(WINDOW_TRANSFER) --codes $(CODES) --out doc

datasheet-table:
	python3 scripts/datasheet_table.py --config signoff/erdoc.toml --values $(SIGNOFF_RUN)/erdoc/spec/values.csv \
	  --config signoff/core.toml --values $(SIGNOFF_RUN)/core/spec/values.csv \
	  --config signoff/integrator.toml --values $(SIGNOFF_RUN)/integrator/spec/values.csv \
	  --config signoff/latch.toml --values $(SIGNOFF_RUN)/latch/spec/values.csv \
	  --config signoff/bias.toml --values $(SIGNOFF_RUN)/bias/spec/values.csv \
	  --config signoff/dac.toml --values $(SIGNOFF_RUN)/dac/spec/values.csv --run "$(RUN)" --datasheet doc/datasheet.rst
