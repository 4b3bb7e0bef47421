CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom seq flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
COSIM := build/cosim/lingm_seq_cosim
# drawn cells: their GDS for make rules, their pictures for make plots
RULE_GDS := build/gds/gm_core.gds
PLOT_CELLS := gm_core
COSIM_HEADERS := $(COSIM)_obj_dir

# DATASHEET RUNS
SIM := signoff sim -j 2 $(CONFIG)
CURVES := build/curves
VCM_SWEEP := 0.20,0.22,0.24,0.26,0.28,0.30,0.32,0.34,0.36,0.38,0.40,0.42,0.44,0.46,0.48,0.50,0.52,0.54,0.56,0.58,0.60,0.62,0.64,0.66,0.68,0.70,0.72,0.74,0.76
# vamp on each input, 50 to 500 mVpp differential
AMPLITUDES := 0.0125,0.025,0.05,0.075,0.1,0.125
# optional table of the model's THD against amplitude, drawn beside the transistors'
THD_MODEL :=

.PHONY: all test unit model-check seq flow gds cosim rules plots signoff offset-sweep model-params spectra duty-cycle curves vcm-window rejection pd-split clean
.DELETE_ON_ERROR:

all: gds cosim
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit model-check gds rules cosim signoff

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

# The project's own layout rules on every drawn GDS: LU.b, the wide-metal spacing and the cover of
# matched groups (from CELL.groups.json beside each GDS). Every check runs even when one fails.
rules:
	@status=0; \
	for gds in $(RULE_GDS); do \
	  for rule in lu_b wide_metal cover; do \
	    echo "$$rule on $$gds"; \
	    python3 rules/$$rule.py $$gds || status=1; \
	  done; \
	done; \
	exit $$status

# doc/CELL_layout.png for every cell in PLOT_CELLS, with its pin names and a scale bar
plots: gds
	@for cell in $(PLOT_CELLS); do $(KLAYOUT) -rd cell=$$cell -r layout/plot_layout.py || exit 1; done

signoff: cosim
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 300 seeded mismatch runs of the offset bench, longer than CI; its result is kept in the design note
offset-sweep:
	signoff sim $(CONFIG) offset --corner tt --samples 300

# The datasheet's curves at tt into doc/, which needs matplotlib (CI does not install it).
# sim exits 1 on the noise bench while its row misses the budget; the exit is ignored
# there, and a broken run leaves no data, so the plot stops.
curves: gds
	$(SIM) ac --corner tt --out $(CURVES)/ac
	$(SIM) wake --corner tt --out $(CURVES)/wake
	-$(SIM) noise --corner tt --out $(CURVES)/noise
	$(SIM) thd_sweep --corner tt --at vamp=$(AMPLITUDES) --out $(CURVES)/thd
	python3 benches/sweep_figures.py $(CURVES)/thd/spec/thd_sweep vamp thd_db --corner tt --scale 4000 --label amplitude_mvpp > $(CURVES)/thd_amplitude.txt
	python3 doc/plot_curves.py --out doc \
	  --ac $(CURVES)/ac/spec/ac/tt/ac_response.txt \
	  --thd $(CURVES)/thd_amplitude.txt $(if $(THD_MODEL),--thd-model $(THD_MODEL)) \
	  --wake-pos $(CURVES)/wake/spec/wake/tt/wake_pos.txt --wake-neg $(CURVES)/wake/spec/wake/tt/wake_neg.txt \
	  --noise $(CURVES)/noise/spec/noise/tt/noise_density.txt

# THD at 200 mVpp over vcm at tt, slow and fast, and the window around 0.50 V that meets -36 dB
vcm-window: gds
	$(SIM) thd_sweep --corner tt,slow,fast --at vcm=$(VCM_SWEEP) --out $(CURVES)/vcm_window
	python3 benches/vcm_window.py $(CURVES)/vcm_window/spec/thd_sweep > $(CURVES)/vcm_window.md
	@cat $(CURVES)/vcm_window.md

# PSRR and common-mode rejection, without mismatch and over 30 mismatch samples
rejection: gds
	$(SIM) rejection --corner tt,slow,fast --out $(CURVES)/rejection
	$(SIM) rejection --corner tt,slow,fast --samples 30 --out $(CURVES)/rejection_mismatch

# disabled current of each block at the fast corner
pd-split: gds
	$(SIM) pd_split --corner fast --out $(CURVES)/pd_split

# LONG RUNS ON THE MODEL
# Each takes the model's parameters from the model bench at tt; results are kept in the datasheet.
MODEL_PARAMS := build/signoff/lingm.sim.model/spec/model/tt

model-params: gds
	signoff sim $(CONFIG) model --corner tt

spectra: model-params
	python3 model/spectra.py --params $(MODEL_PARAMS) --vdd 0.85 --out build/spectra

duty-cycle: model-params
	rm -rf build/duty
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style -I$(MODEL_PARAMS) --top-module duty_tb \
	    -Mdir build/duty -o duty_tb rtl/lingm_seq.sv model/lingm_model.sv model/duty_tb.sv >/dev/null
	@for wake in 10 7 6; do echo "wake count $$wake us:"; build/duty/duty_tb +vdd=0.85 +wake_us=$$wake | grep ' = '; done

clean:
	rm -rf build spec
