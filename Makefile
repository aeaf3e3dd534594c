SIGNOFF ?= signoff
CONFIG := signoff/erdoc.toml
CORNER ?= tt
BENCHES := decide noise offset step supply idd cmfb
SEQUENCER := build/rtl/erdoc_seq.vvp

.PHONY: all rtl test unit sequencer signoff $(BENCHES) clean

all: $(SEQUENCER)
	$(SIGNOFF) sim $(CONFIG) decide --corner $(CORNER)
	@grep -h "^rec window" build/signoff/erdoc.sim.decide/spec/decide/*/run.log

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/erdoc_seq.sv benches/cosim/erdoc_seq_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/tb_erdoc_seq.vvp: rtl/erdoc_seq.sv tests/seq/tb_erdoc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

unit:
	python3 -m pytest -q tests

sequencer: build/rtl/tb_erdoc_seq.vvp
	vvp -n $<

$(BENCHES): $(SEQUENCER)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

signoff: $(SEQUENCER)
	$(SIGNOFF) run $(CONFIG)

test: unit sequencer signoff
	@echo "open items, from signoff/pending:"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
