CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom seq flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all test unit model-check seq flow gds rules plots signoff offset-sweep clean

all: gds
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit model-check gds rules signoff

unit:
	python3 -m pytest -q tests

# the model's testbench in Icarus Verilog and Verilator
model-check:
	model/check_model.sh

# the sequencer's bench in Icarus Verilog and Verilator, and its reset test, outside signoff
seq:
	rm -rf build/seq && mkdir -p build/seq
	SIGNOFF_DIR=$(CURDIR)/build/seq bash benches/seq/run_seq.sh

# the sequencer through the stock OpenROAD flow at 50 MHz, timed at the slow and fast corners
flow:
	rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run_flow.sh

gds:
	$(KLAYOUT) -r layout/gm_core.py

# the project's own measurements of LU.b and the wide-metal spacing; both run even when the first fails
rules:
	@status=0; \
	python3 rules/lu_b.py build/gds/gm_core.gds || status=1; \
	python3 rules/wide_metal.py build/gds/gm_core.gds || status=1; \
	exit $$status

plots: gds
	$(KLAYOUT) -r layout/plot_gm_core.py

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 300 seeded mismatch runs of the offset bench, longer than CI; its result is kept in the design note
offset-sweep:
	signoff sim $(CONFIG) offset --corner tt --samples 300

clean:
	rm -rf build spec
