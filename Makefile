CONFIG := signoff/lingm.toml
BENCHES := func thd thd300 ac wake power pd offset loop bias headroom seq flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The kit's PCell library writes each preprocessed module to the temp folder under a fixed name
# and deletes it after loading, so two builds that share /tmp can lose each other's via_stack:
# each checkout keeps its own.
PCELL_TMP := $(CURDIR)/build/tmp
KLAYOUT := mkdir -p $(PCELL_TMP) && TMPDIR=$(PCELL_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COSIM := build/cosim/lingm_seq_cosim
# drawn cells: their GDS for make rules, their pictures for make plots
RULE_GDS := build/gds/gm_core.gds build/gds/bias_tree.gds build/gds/batt_bias.gds build/gds/wake_assist.gds build/gds/trim_dac.gds build/gds/lingm.gds
PLOT_CELLS := gm_core lingm
COSIM_HEADERS := $(COSIM)_obj_dir

# signoff takes every core unless given -j: `make JOBS=2` spares a shared machine
JOBS :=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

# DATASHEET RUNS
SIM := signoff sim $(JOBS_FLAG) $(CONFIG)
ALL_CORNERS := tt,slow,fast,slow_lowr,fast_lowv
CURVES := build/curves
# inputs' common mode above the vcm pin, which stays at 0.50 V
VICM_SWEEP := -0.20,-0.15,-0.10,-0.08,-0.06,-0.04,-0.03,-0.02,-0.01,0,0.005,0.01,0.015,0.02,0.03,0.04,0.05,0.06
# vamp on each input, 50 to 500 mVpp differential
AMPLITUDES := 0.0125,0.025,0.05,0.075,0.1,0.125
# optional table of the model's THD against amplitude, drawn beside the transistors'
THD_MODEL :=

.PHONY: all test unit model-check seq flow gds cosim rules plots signoff offset-sweep model-params spectra duty-cycle curves cm-window rejection input pd-split trim-datasheet wake-codes clean
.DELETE_ON_ERROR:

# every bench runs even when one fails, and the last line sums up the rows at tt
all: gds cosim
	@rm -f build/all.log; status=0; \
	for bench in $(BENCHES); do \
	  signoff sim $(JOBS_FLAG) $(CONFIG) $$bench --corner tt > build/bench.log 2>&1 || status=1; \
	  cat build/bench.log; cat build/bench.log >> build/all.log; \
	done; \
	echo "make: $(words $(BENCHES)) benches at tt, $$(grep -c '^row .*, met' build/all.log) rows met, $$(grep -c '^row .*, missed' build/all.log) missed$$([ $$status = 0 ] || echo ', and a bench failed')"; \
	exit $$status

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

# the sequencer through the stock OpenROAD flow at 8 MHz, timed at the slow and fast corners,
# with its bench on the routed netlist and the check of what drives en and ready
flow:
	rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run_flow.sh

# the leaves first, since the macro's top places their GDS
DRAWN := gm_core bias_tree batt_bias wake_assist trim_dac lingm

# the macro's LEF abstract, written by Magic from the drawn GDS
gds:
	@for cell in $(DRAWN); do echo "layout/$$cell.py"; $(KLAYOUT) -r layout/$$cell.py || exit 1; done
	@echo "layout/lingm_lef.tcl"
	@mkdir -p build/lef && rm -f build/lef/lingm.lef
	@$(MAGIC) layout/lingm_lef.tcl > build/lef/lingm_lef.log 2>&1 < /dev/null || { cat build/lef/lingm_lef.log; exit 1; }

# the sequencer for the wake bench's d_cosim, built by ngspice's vlnggen script
cosim: $(COSIM).so

# vlnggen takes only .v names and exits 0 when Verilator fails, so the library and the
# port lists that it generated are checked here: one 12-bit input and one 2-bit output vector
$(COSIM).so: rtl/lingm_seq.sv benches/lingm_seq_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/lingm_seq.sv build/cosim/lingm_seq.v
	cp benches/lingm_seq_cosim.sv build/cosim/lingm_seq_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module lingm_seq_cosim lingm_seq_cosim.v lingm_seq.v \
		> vlnggen.log 2>&1 < /dev/null || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@" >&2; exit 1; }
	test "$$(grep VL_DATA $(COSIM_HEADERS)/inputs.h)" = "VL_DATA(16,pins_in,11,0)"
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
	@for config in $(CONFIGS); do signoff run $(JOBS_FLAG) $$config || exit 1; done

# 300 seeded mismatch runs of the offset bench, longer than CI; its result is kept in the design note
offset-sweep:
	signoff sim $(JOBS_FLAG) $(CONFIG) offset --corner tt --samples 300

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

# THD at 200 mVpp and 10 kHz over the inputs' common mode with the vcm pin held, at the five
# corners, and the windows for THD <= -36 dB and for THD within 3 dB of its value at the pin
cm-window: gds
	$(SIM) thd_sweep --corner $(ALL_CORNERS) --at vicm=$(VICM_SWEEP) --out $(CURVES)/cm_window
	python3 benches/cm_window.py $(CURVES)/cm_window/spec/thd_sweep --corners $(ALL_CORNERS) > $(CURVES)/cm_window.md
	@cat $(CURVES)/cm_window.md

# PSRR and common-mode rejection, without mismatch and over 30 mismatch samples
rejection: gds
	$(SIM) rejection --corner tt,slow,fast --out $(CURVES)/rejection
	$(SIM) rejection --corner tt,slow,fast --samples 30 --out $(CURVES)/rejection_mismatch

# current and admittance at inp, at tt, slow and fast
input: gds
	$(SIM) input --corner tt,slow,fast --out $(CURVES)/input

# The wake with both DACs at codes of +15 and -15, at the five corners. Code 15 puts 15 of the 17
# base devices' gates on gpq, nearly the whole array; a full-scale code on a part without the offset
# it cancels would move outp 18 mV, outside the window in which the wake bench takes a step as valid.
wake-codes: gds cosim
	$(SIM) wake --corner $(ALL_CORNERS) --samples 0 --at code_p=-15,15 --at code_n=-15,15 --out $(CURVES)/wake_codes

# disabled current of each block at the fast corner
pd-split: gds
	$(SIM) pd_split --corner fast --out $(CURVES)/pd_split

# OFFSET TRIM
# The search at tt over 30 seeds, each seed's codes held at slow and fast, THD and gain with both
# outputs at code zero and at +31 and -31, and THD and gain at full scale against code zero at the
# input offset that full scale cancels; the summary is build/trim/summary.md.
TRIM := build/trim
TRIM_CODES := 0,31,-31

trim-datasheet: gds
	$(SIM) trim --corner tt --samples 30 --out $(TRIM)/search
	python3 benches/trim_hold.py collect $(TRIM)/search/spec/trim > $(TRIM)/codes.csv
	$(SIM) trim_hold --corner slow,fast --samples 30 --out $(TRIM)/hold
	$(SIM) thd --corner tt,slow,fast --at code_p=$(TRIM_CODES) --at code_n=$(TRIM_CODES) --out $(TRIM)/thd
	$(SIM) ac --corner tt,slow,fast --at code_p=$(TRIM_CODES) --at code_n=$(TRIM_CODES) --out $(TRIM)/ac
	$(SIM) thd_trim --corner tt,slow,fast --out $(TRIM)/thd_trim
	python3 benches/trim_hold.py report $(TRIM) > $(TRIM)/summary.md
	@cat $(TRIM)/summary.md

# LONG RUNS ON THE MODEL
# Each takes the model's parameters from the model bench at tt; results are kept in the datasheet.
MODEL_PARAMS := build/signoff/lingm.sim.model/spec/model/tt

model-params: gds
	$(SIM) model --corner tt

spectra: model-params
	python3 model/spectra.py --params $(MODEL_PARAMS) --vdd 0.85 --out build/spectra

duty-cycle: model-params
	rm -rf build/duty
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style -I$(MODEL_PARAMS) --top-module duty_tb \
	    -Mdir build/duty -o duty_tb rtl/lingm_seq.sv model/lingm_model.sv model/duty_tb.sv >/dev/null
	@for wake in 10 7 6; do echo "wake count $$wake us:"; build/duty/duty_tb +vdd=0.85 +wake_us=$$wake | grep ' = '; done

clean:
	rm -rf build spec
