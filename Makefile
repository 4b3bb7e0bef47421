CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
COSIM := build/cosim/lingm_seq_cosim
COSIM_HEADERS := $(COSIM)_obj_dir

.PHONY: all test unit gds cosim rules plots signoff offset-sweep clean
.DELETE_ON_ERROR:

all: gds cosim
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit gds rules cosim signoff

unit:
	python3 -m pytest -q tests

gds:
	$(KLAYOUT) -r layout/gm_core.py

# the sequencer for the wake bench's d_cosim, built by ngspice's vlnggen script
cosim: $(COSIM).so

# vlnggen takes only .v names and exits 0 when Verilator fails, so the library and the
# port lists that it generated are checked here: one 14-bit input and one 2-bit output vector
$(COSIM).so: rtl/lingm_seq.sv benches/lingm_seq_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/lingm_seq.sv build/cosim/lingm_seq.v
	cp benches/lingm_seq_cosim.sv build/cosim/lingm_seq_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module lingm_seq_cosim lingm_seq_cosim.v lingm_seq.v \
		> vlnggen.log 2>&1 < /dev/null || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@" >&2; exit 1; }
	test "$$(grep VL_DATA $(COSIM_HEADERS)/inputs.h)" = "VL_DATA(16,pins_in,13,0)"
	test "$$(grep VL_DATA $(COSIM_HEADERS)/outputs.h)" = "VL_DATA(8,pins_out,1,0)"
	test -z "$$(grep VL_DATA $(COSIM_HEADERS)/inouts.h)"

# the project's own measurements of LU.b and the wide-metal spacing; both run even when the first fails
rules:
	@status=0; \
	python3 rules/lu_b.py build/gds/gm_core.gds || status=1; \
	python3 rules/wide_metal.py build/gds/gm_core.gds || status=1; \
	exit $$status

plots: gds
	$(KLAYOUT) -r layout/plot_gm_core.py

signoff: cosim
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 300 seeded mismatch runs of the offset bench, longer than CI; its result is kept in the design note
offset-sweep:
	signoff sim $(CONFIG) offset --corner tt --samples 300

clean:
	rm -rf build spec
