CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all test unit model-check gds rules plots signoff offset-sweep model-params spectra duty-cycle clean

all: gds
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit model-check gds rules signoff

unit:
	python3 -m pytest -q tests

# the model's testbench in Icarus Verilog and Verilator
model-check:
	model/check_model.sh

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

# LONG RUNS ON THE MODEL
# Each takes the model's parameters from the model bench at tt; results are kept in the datasheet.
MODEL_PARAMS := build/signoff/lingm.sim.model/spec/model/tt

model-params: gds
	signoff sim $(CONFIG) model --corner tt

spectra: model-params
	python3 model/spectra.py --params $(MODEL_PARAMS) --vdd 0.85 --out build/spectra

duty-cycle: model-params
	rm -rf build/duty
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -I$(MODEL_PARAMS) --top-module duty_tb \
	    -Mdir build/duty -o duty_tb rtl/lingm_seq.sv model/lingm_model.sv model/duty_tb.sv >/dev/null
	@for wake in 10 7 6; do echo "wake count $$wake us:"; build/duty/duty_tb +vdd=0.85 +wake_us=$$wake | grep ' = '; done

clean:
	rm -rf build spec
